regulator start-up with late and early bias

.include cir/regulator.spice

* reference present from the start, one source impedance for each regulator
vsrc vsrc 0 {vref}
rsrc vsrc vref 1k
rsrcbare vsrc vrefbare 1k
rsrcslow vsrc vrefslow 1k
rsrcfast vsrc vreffast 1k
rsrcslowload vsrc vrefslowload 1k
rsrcfastload vsrc vreffastload 1k

* late bias: supply ramps in 1 us, ireg arrives 2 us after the ramp through a pmos mirror
vdd vdd 0 pwl(0 0 1u {vdd})
ibias pbias 0 pwl(0 0 3u 0 3.1u 40u)
xbiasd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xbiaso ireg pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbiasobare iregbare pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* loaded as in the macro, buffer as 600 ohm and the core tail arriving with the bias
* the tail is a 1:100 nmos mirror of a 31 uA copy of the bias
xreg vdd 0 vref ireg vtank 0 regulator
rbuf vtank 0 600
cbuf vtank 0 2p
itailref vdd ntail pwl(0 0 3u 0 3.1u 31u)
xtaild ntail ntail 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtailo vtank ntail 0 0 sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=20 ad=29 as=31.9 pd=221 ps=243

* bleeder only, the lightest load
xregbare vdd 0 vrefbare iregbare vtankbare 0 regulator

* early bias, slow ramp: ireg flows as soon as the mirror has headroom during a 1 us ramp
vddslow vddslow 0 pwl(0 0 1u {vdd})
ibiasslow pbiasslow 0 20u
xbiasdslow pbiasslow pbiasslow vddslow vddslow sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbiasoslow iregslow pbiasslow vddslow vddslow sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xregslow vddslow 0 vrefslow iregslow vtankslow 0 regulator

* early bias, fast ramp of 200 ns
vddfast vddfast 0 pwl(0 0 200n {vdd})
ibiasfast pbiasfast 0 20u
xbiasdfast pbiasfast pbiasfast vddfast vddfast sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbiasofast iregfast pbiasfast vddfast vddfast sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xregfast vddfast 0 vreffast iregfast vtankfast 0 regulator

* early bias on both ramps with the macro loads
* the tail reference is a 31 uA output of the same bias mirror, so the tail arrives together with ireg
xbiasoslowload iregslowload pbiasslow vddslow vddslow sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtailrefslow ntailslow pbiasslow vddslow vddslow sky130_fd_pr__pfet_01v8 w=6.2 l=2 nf=1 ad=1.798 as=1.798 pd=12.98 ps=12.98
xregslowload vddslow 0 vrefslowload iregslowload vtankslowload 0 regulator
rbufslow vtankslowload 0 600
cbufslow vtankslowload 0 2p
xtaildslow ntailslow ntailslow 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtailoslow vtankslowload ntailslow 0 0 sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=20 ad=29 as=31.9 pd=221 ps=243

xbiasofastload iregfastload pbiasfast vddfast vddfast sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtailreffast ntailfast pbiasfast vddfast vddfast sky130_fd_pr__pfet_01v8 w=6.2 l=2 nf=1 ad=1.798 as=1.798 pd=12.98 ps=12.98
xregfastload vddfast 0 vreffastload iregfastload vtankfastload 0 regulator
rbuffast vtankfastload 0 600
cbuffast vtankfastload 0 2p
xtaildfast ntailfast ntailfast 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtailofast vtankfastload ntailfast 0 0 sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=20 ad=29 as=31.9 pd=221 ps=243

.control
set num_threads=1
save vtank vtankbare vtankslow vtankfast vtankslowload vtankfastload
tran 2n 8u 0 2n

* peak over the ramps and the start-ups
let peaklate = vecmax(v(vtank))
let peakbare = vecmax(v(vtankbare))
let peakslow = vecmax(v(vtankslow))
let peakfast = vecmax(v(vtankfast))
let peakslowload = vecmax(v(vtankslowload))
let peakfastload = vecmax(v(vtankfastload))
echo "peak, bleeder only, with late, early slow and early fast bias (V): $&peakbare $&peakslow $&peakfast"
echo "peak, loaded, same order (V): $&peaklate $&peakslowload $&peakfastload"
let vpeakloaded = peaklate
if peakslowload > vpeakloaded
  let vpeakloaded = peakslowload
end
if peakfastload > vpeakloaded
  let vpeakloaded = peakfastload
end
let vpeak = vpeakloaded
if peakbare > vpeak
  let vpeak = peakbare
end
if peakslow > vpeak
  let vpeak = peakslow
end
if peakfast > vpeak
  let vpeak = peakfast
end
echo "vtank_peak_v = $&vpeak"
echo "vtank_peak_loaded_v = $&vpeakloaded"

* settling to 1 mV of the level at 8 us, from ireg arrival (3 us late, 0 early) to the last excursion
let window = (time gt 7.8u) * (time lt 8u)
let inside = time gt 3u
let vlate = mean(v(vtank) * window) / mean(window)
let excursion = inside * (abs(v(vtank) - vlate) gt 1m)
let settlelate = (vecmax(time * excursion) - 3u) * 1e6
let vbare = mean(v(vtankbare) * window) / mean(window)
let excursion = inside * (abs(v(vtankbare) - vbare) gt 1m)
let settlebare = (vecmax(time * excursion) - 3u) * 1e6
let vslow = mean(v(vtankslow) * window) / mean(window)
let excursion = abs(v(vtankslow) - vslow) gt 1m
let settleslow = vecmax(time * excursion) * 1e6
let vfast = mean(v(vtankfast) * window) / mean(window)
let excursion = abs(v(vtankfast) - vfast) gt 1m
let settlefast = vecmax(time * excursion) * 1e6
let vslowload = mean(v(vtankslowload) * window) / mean(window)
let excursion = abs(v(vtankslowload) - vslowload) gt 1m
let settleslowload = vecmax(time * excursion) * 1e6
let vfastload = mean(v(vtankfastload) * window) / mean(window)
let excursion = abs(v(vtankfastload) - vfastload) gt 1m
let settlefastload = vecmax(time * excursion) * 1e6
echo "settled vtank, bleeder only, late, slow and fast (V): $&vbare $&vslow $&vfast"
echo "settled vtank, loaded, same order (V): $&vlate $&vslowload $&vfastload"
echo "settling, bleeder only, same order (us): $&settlebare $&settleslow $&settlefast"
echo "settling, loaded, same order (us): $&settlelate $&settleslowload $&settlefastload"
let settle = settlelate
if settlebare > settle
  let settle = settlebare
end
if settleslow > settle
  let settle = settleslow
end
if settlefast > settle
  let settle = settlefast
end
if settleslowload > settle
  let settle = settleslowload
end
if settlefastload > settle
  let settle = settlefastload
end
echo "settle_us = $&settle"
.endc

.end
