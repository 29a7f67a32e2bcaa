regulator load steps with the running and the idle buffer load

.include cir/regulator.spice

* supply, reference through its source impedance
vdd vdd 0 {vdd}
vsrc vsrc 0 {vref}
rsrc vsrc vref 1k
rsrcidle vsrc vrefidle 1k
rsrcstart vsrc vrefstart 1k

* ireg from a pmos mirror, one output a regulator
ibias pbias 0 40u
xbiasd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xbiaso ireg pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbiasoidle iregidle pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbiasostart iregstart pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* running buffer (2 mS), core tail as a current sink
xreg vdd 0 vref ireg vtank 0 regulator
rbuf vtank 0 500
cbuf vtank 0 2p
itail vtank 0 3.1m
istep vtank 0 pulse(0 100u 1u 10n 10n 4u 1)

* idle buffer at its trip point (10 mS)
xregidle vdd 0 vrefidle iregidle vtankidle 0 regulator
rbufidle vtankidle 0 100
cbufidle vtankidle 0 2p
itailidle vtankidle 0 3.1m
istepidle vtankidle 0 pulse(0 100u 1u 10n 10n 4u 1)

* buffer starting to switch, 0.4 mA in 10 ns on top of the running load, and back
xregstart vdd 0 vrefstart iregstart vtankstart 0 regulator
rbufstart vtankstart 0 500
cbufstart vtankstart 0 2p
itailstart vtankstart 0 3.1m
istepstart vtankstart 0 pulse(0 400u 1u 10n 10n 4u 1)

.control
set num_threads=1
save vtank vtankidle vtankstart
tran 0.2n 9u 0 0.2n

* overshoot is the second extremum of the deviation from the final value over the first
* both edges of both loads, the worst is printed
let worst = 0
let settlerun = 0
let settleidle = 0
let side = 0
while side < 2
  if side = 0
    let vout = v(vtank)
  else
    let vout = v(vtankidle)
  end
  let edge = 0
  while edge < 2
    let start = 1u + 4u * edge
    let window = (time gt start) * (time lt start + 4u)
    let tail = (time gt start + 3.8u) * (time lt start + 4u)
    let final = mean(vout * tail) / mean(tail)
    let deviation = (vout - final) * window
    let first = vecmin(deviation)
    if abs(vecmax(deviation)) > abs(first)
      let first = vecmax(deviation)
    end
    let direction = 1
    if first < 0
      let direction = -1
    end
    let tfirst = vecmax(time * window * (abs(deviation - first) lt 1e-9))
    let later = window * (time gt tfirst)
    let second = -vecmin(deviation * later * direction)
    let ratio = 100 * second / abs(first)
    if ratio < 0
      let ratio = 0
    end
    let excursion = window * (abs(deviation) gt 1m)
    let settle = (vecmax(time * excursion) - start) * 1e9
    if settle < 0
      let settle = 0
    end
    let deviationmv = 1000 * first
    echo "load $&side edge $&edge: first deviation (mV) $&deviationmv, overshoot (%) $&ratio, settling to 1 mV (ns) $&settle"
    if ratio > worst
      let worst = ratio
    end
    if side = 0
      if settle > settlerun
        let settlerun = settle
      end
    else
      if settle > settleidle
        let settleidle = settle
      end
    end
    let edge = edge + 1
  end
  let side = side + 1
end
* largest move of vtank on either edge of the buffer step, and its settling to 1 mV
let vout = v(vtankstart)
let before = (time gt 0.8u) * (time lt 1u)
let level = mean(vout * before) / mean(before)
let window = (time gt 1u) * (time lt 9u)
let buffermv = 1000 * vecmax(abs(vout - level) * window)
let bufferon = 0
let edge = 0
while edge < 2
  let start = 1u + 4u * edge
  let span = (time gt start) * (time lt start + 4u)
  let tail = (time gt start + 3.8u) * (time lt start + 4u)
  let final = mean(vout * tail) / mean(tail)
  let excursion = span * (abs(vout - final) gt 1m)
  let settle = (vecmax(time * excursion) - start) * 1e9
  if settle > bufferon
    let bufferon = settle
  end
  let edge = edge + 1
end
echo "buffer_step_mv = $&buffermv"
echo "buffer_settle_ns = $&bufferon"
echo "overshoot_pct = $&worst"
echo "settle_running_ns = $&settlerun"
echo "settle_idle_ns = $&settleidle"
.endc

.end
