regulator start-up with late and early bias, then the core load step

.include cir/regulator.spice

* reference present from the start, one source impedance for each regulator
vsrc vsrc 0 {vref}
rsrc vsrc vref 1k
rsrcslow vsrc vrefslow 1k
rsrcfast vsrc vreffast 1k

* late bias: supply ramps in 1 us, ireg arrives 2 us after the ramp through a pmos mirror
vdd vdd 0 pwl(0 0 1u {vdd})
ibias pbias 0 pwl(0 0 3u 0 3.1u 20u)
xbiasd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbiaso ireg pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreg vdd 0 vref ireg vtank regulator

* early bias, slow ramp: ireg flows as soon as the mirror has headroom during a 1 us ramp
vddslow vddslow 0 pwl(0 0 1u {vdd})
ibiasslow pbiasslow 0 20u
xbiasdslow pbiasslow pbiasslow vddslow vddslow sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbiasoslow iregslow pbiasslow vddslow vddslow sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xregslow vddslow 0 vrefslow iregslow vtankslow regulator

* early bias, fast ramp of 200 ns
vddfast vddfast 0 pwl(0 0 200n {vdd})
ibiasfast pbiasfast 0 20u
xbiasdfast pbiasfast pbiasfast vddfast vddfast sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbiasofast iregfast pbiasfast vddfast vddfast sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xregfast vddfast 0 vreffast iregfast vtankfast regulator

* core tail stand-in on the late-bias regulator, a 1:100 nmos mirror for 3.1 mA, enabled from 8 us to 16 us
* like the core, the tail gate is filtered (100 kHz) and the enable acts ahead of the filter
itail vdd ntail 31u
xtaild ntail ntail 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
rfilt ntail ngate 16k
cfilt ngate 0 100p
vdis dis 0 pwl(0 {vdd} 8u {vdd} 8.01u 0 16u 0 16.01u {vdd})
xdis ntail dis 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailo vtank ngate 0 0 sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=20 ad=29 as=31.9 pd=221 ps=243

.control
set num_threads=1
save vtank vtankslow vtankfast
tran 2n 24u 0 2n

* peak over the ramps, the start-ups and both load steps
let peaklate = vecmax(v(vtank))
let peakslow = vecmax(v(vtankslow))
let peakfast = vecmax(v(vtankfast))
echo "peak with late, early slow and early fast bias (V): $&peaklate $&peakslow $&peakfast"
let vpeak = peaklate
if peakslow > vpeak
  let vpeak = peakslow
end
if peakfast > vpeak
  let vpeak = peakfast
end
echo "vtank_peak_v = $&vpeak"

* start-up settling to 1 mV, from ireg arrival (3 us late, 0 early) to the last excursion before 8 us
let window = (time gt 7.8u) * (time lt 8u)
let vstart = mean(v(vtank) * window) / mean(window)
let inside = (time gt 3u) * (time lt 8u)
let excursion = inside * (abs(v(vtank) - vstart) gt 1m)
let settlelate = (vecmax(time * excursion) - 3u) * 1e6
let vslow = mean(v(vtankslow) * window) / mean(window)
let inside = time lt 8u
let excursion = inside * (abs(v(vtankslow) - vslow) gt 1m)
let settleslow = vecmax(time * excursion) * 1e6
let vfast = mean(v(vtankfast) * window) / mean(window)
let excursion = inside * (abs(v(vtankfast) - vfast) gt 1m)
let settlefast = vecmax(time * excursion) * 1e6
echo "settled vtank with late, early slow and early fast bias (V): $&vstart $&vslow $&vfast"
echo "settling with late, early slow and early fast bias (us): $&settlelate $&settleslow $&settlefast"
let settle = settlelate
if settleslow > settle
  let settle = settleslow
end
if settlefast > settle
  let settle = settlefast
end
echo "settle_us = $&settle"

* load step settling to 1 mV, from the core enable at 8 us
let window = (time gt 15.8u) * (time lt 16u)
let vloaded = mean(v(vtank) * window) / mean(window)
let inside = (time gt 8u) * (time lt 16u)
let excursion = inside * (abs(v(vtank) - vloaded) gt 1m)
let settleload = (vecmax(time * excursion) - 8u) * 1e6
let droop = 1000 * (vstart - vecmin(v(vtank) * inside + 2 * (1 - inside)))
echo "load_settle_us = $&settleload"
echo "load_droop_mv = $&droop"
.endc

.end
