regulator supply rejection, line regulation and pass device headroom

.include cir/regulator.spice

* supply with the ripple source, reference through its source impedance
vdd vdd 0 dc {vdd} ac 1
vsrc vsrc 0 {vref}
rsrc vsrc vref 1k

* ireg from a pmos mirror, as the bias block feeds it
ibias pbias 0 20u
xbiasd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbiaso ireg pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

xreg vdd 0 vref ireg vtank 0 regulator

* core tail as a current source, running buffer as 600 ohm and 2 pF
* 3.9 mA here with the buffer and the bleeder makes the 6 mA largest load
itail vtank 0 dc 3.9m
rbuf vtank 0 600
cbuf vtank 0 2p

.control
set num_threads=1
save vtank vdd vsrc xreg.tail xreg.first xreg.gate i(vdd) @m.xreg.xpass.msky130_fd_pr__pfet_01v8[vds] @m.xreg.xpass.msky130_fd_pr__pfet_01v8[vdsat]

* pass device headroom at 6 mA and the corner supply
op
let vsd = abs(@m.xreg.xpass.msky130_fd_pr__pfet_01v8[vds])
let vsat = abs(@m.xreg.xpass.msky130_fd_pr__pfet_01v8[vdsat])
let margin = 1000 * (vsd - vsat)
let vout = v(vtank)
let vtail = v(xreg.tail)
let vfirst = v(xreg.first)
let vgate = v(xreg.gate)
echo "vtank at 6 mA (V): $&vout"
echo "ota tail, first stage and pass gate (V): $&vtail $&vfirst $&vgate"
echo "pass vsd and vdsat (V): $&vsd $&vsat"
echo "dropout_margin_mv = $&margin"

* line regulation at 6 mA and at 3 mA
dc vdd 1.62 1.98 0.36
let line6 = 1000 * abs(v(vtank)[1] - v(vtank)[0])
echo "line_mv = $&line6"
alter itail dc = 0.9m
dc vdd 1.62 1.98 0.36
let line3 = 1000 * abs(v(vtank)[1] - v(vtank)[0])
echo "line_3ma_mv = $&line3"

* settled level and own current with the core on, 5.2 mA
* the regulator's current is the supply current less the load, the bleeder included and the bench mirror's diode left out
alter itail dc = 3.1m
op
let error = 1000 * (v(vtank) - v(vsrc))
let quiescent = 1e6 * (-i(vdd) - 3.1m - v(vtank) / 600 - 20u)
let vtail = v(xreg.tail)
echo "vtank_error_mv = $&error"
echo "ota_tail_v = $&vtail"
echo "quiescent_ua = $&quiescent"

* rejection with the core on
ac dec 20 10 100meg
let rej = -db(v(vtank) / v(vdd))
let rejdc = rej[0]
let freq = real(frequency)
let n = length(freq)
let rej1m = -1
let k = 0
while k < n - 1
  if freq[k + 1] >= 1meg
    let x = (ln(1meg) - ln(freq[k])) / (ln(freq[k + 1]) - ln(freq[k]))
    let rej1m = rej[k] + x * (rej[k + 1] - rej[k])
    break
  end
  let k = k + 1
end
echo "psrr_dc_db = $&rejdc"
echo "psrr_1mhz_db = $&rej1m"
.endc

.end
