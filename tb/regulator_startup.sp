regulator start-up with late bias, then the core load step

.include cir/regulator.spice

* supply ramps in 1 us, reference present from the start
vdd vdd 0 pwl(0 0 1u {vdd})
vsrc vsrc 0 {vref}
rsrc vsrc vref 1k

* ireg arrives 2 us after the ramp, through a pmos mirror as from the bias block
ibias pbias 0 pwl(0 0 3u 0 3.1u 20u)
xbiasd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbiaso ireg pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

xreg vdd 0 vref ireg vtank regulator

* core tail stand-in, a 1:100 nmos mirror for 3.1 mA, enabled from 8 us to 16 us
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
save vtank
tran 2n 24u 0 2n

* peak over the ramp, the start-up and both load steps
let vpeak = vecmax(v(vtank))
let early = time lt 8u
let vearly = vecmax(v(vtank) * early)
echo "peak before the core step (V): $&vearly"
echo "vtank_peak_v = $&vpeak"

* start-up settling to 1 mV, from ireg arrival at 3 us to the last excursion before 8 us
let window = (time gt 7.8u) * (time lt 8u)
let vstart = mean(v(vtank) * window) / mean(window)
let inside = (time gt 3u) * (time lt 8u)
let excursion = inside * (abs(v(vtank) - vstart) gt 1m)
let settle = (vecmax(time * excursion) - 3u) * 1e6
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
