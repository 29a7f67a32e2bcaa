* regulator: 1.2 V tank supply from vref, pmos pass device on the dirty rail

.subckt regulator vdd vss vref ireg vtank

* bias from ireg
xbias ireg ireg vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ long l for mirror accuracy
xtail tail ireg vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 20 uA, 1:1
xsink gate ireg vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 80 uA, 1:4

* reference soft start
* the reference is held at vss until ireg flows, then charged by a constant current up to vref
* a linear ramp lets the loop catch up with it well below 1.2 V, where an exponential one overshot by about 90 mV with the bleeder alone
* the hold is powered from vref, not vdd, because vref is present before the supply ramps
xrampsense rampbias ireg vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 1 uA, 1:20
xrampd rampbias rampbias vref vref sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak inversion, so the ramp ends within a few vt of vref
xrampo reference rampbias vref vref sky130_fd_pr__pfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2.5x the diode, about 1.1 V/us at tt
xsoftc reference vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ about 1.5 pF
xsoftsw reference softhold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, outpulls the precharge
xsoftsense softhold ireg vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=2 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ 5 uA beats the pull-up
xsoftpull softhold vss vref vref sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 1 uA, own well on vref

* precharge
* the follower lifts the reference to about vref less one threshold as soon as the hold ends, so little of the ramp is spent below the pair's input range
* its drain is on vdd because the hold current would otherwise pull vref down by about 18 mV
xprecharge vdd vref reference vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, off once the ramp passes vref less vth

* first stage
* vtank drives the output side, so first falls and the pass gate rises as vtank rises
* the source resistors set the pair's gm, and they run high at ss_cold and low at ff_hot, so the crossover spread over corners halves
xinr mirror reference sourcer vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ long l for matching, wide to keep the tail out of triode at ss_cold
xinf first vtank sourcef vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ matches xinr
xdegr sourcer tail vss sky130_fd_pr__res_high_po_0p35 l=12 $ about 12 kohm, gm times r near 1, 0.12 V of tail headroom
xdegf sourcef tail vss sky130_fd_pr__res_high_po_0p35 l=12 $ matches xdegr
xloadm mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ lvt keeps first well above the pair's gate less vth at 1.62 V
xloadf first mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ matches xloadm

* second stage and miller capacitor
xdrive gate first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=1 nf=16 ad=18.56 as=20.88 pd=132.6 ps=149.2 $ 8x the load at 8x its current, no systematic offset, near weak inversion for gm
xzero first comp vss sky130_fd_pr__res_high_po_0p35 l=1 $ about 1 kohm, near 1/gm of xdrive, so the zero adds phase without lifting the crossover
xmiller comp gate sky130_fd_pr__cap_mim_m3_1 w=65 l=65 $ about 8.6 pF, crossover 6 to 11 MHz over the corners

* pass device
xpass vtank gate vdd vdd sky130_fd_pr__pfet_01v8 w=1000 l=0.25 nf=100 ad=145 as=147.9 pd=1029 ps=1050 $ saturated at 6 mA and 1.62 V

* rail capacitor and bleeder
xrail0 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF, small so the vtank pole stays above crossover with the lightest load
xbleed vtank vss vss sky130_fd_pr__res_high_po_1p41 l=40 $ about 9.6 kohm, 125 uA damps the start-up with no other load

* pass gate held at vdd until ireg flows
* sense is pulled high by a weak always-on pmos and pulled low by a copy of ireg
xsense sense ireg vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=2 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ 5 uA beats the pull-up
xpullup sense vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 1 uA
xinvn hold sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static logic
xinvp hold sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x the nfet for a mid-rail trip
xclamp gate hold vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ outpulls the sink while it starts

.ends regulator
