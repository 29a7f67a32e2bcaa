* ready logic, gate bias and primary capacitance of the core
.subckt core vdd vss vtank vref itail en steer precharge ready drainp drainn vgate

* bias started
* a copy of itail outruns a 1 uA pull-up once the reference leaves its zero-current state
xbiassense biasoff itail vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1:21 copy, about 5 uA
xbiaspull biasoff vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 1 uA

* vtank window
* vtank is compared with windowref, 0.966 of vref, so ready rises about 40 mV below the regulated level
xwindowtail windowtail itail vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 5 uA
xwindowp windowmirror vtank windowtail vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ l 1 for a few mV of offset
xwindown windowout windowref windowtail vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xwindowloadm windowmirror windowmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt keeps the pair in saturation at 1.62 V and -40 C
xwindowloado windowout windowmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwindowleak windowout biasoff vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the output low while the comparator is unbiased

* ready = bias started and vtank in its window
xwindowinvn windowlow windowout vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwindowinvp windowlow windowout vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xreadynorn1 readyraw windowlow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreadynorn2 readyraw biasoff vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreadynorp1 readystack windowlow vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.26 ps=3.26
xreadynorp2 readyraw biasoff readystack vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.26 ps=3.26

* ready delay, about 200 ns
* the bias may still be charging the filter when vtank enters its window, so the bypass opens a little later
xdelay readyraw readyslow vss sky130_fd_pr__res_high_po w=0.35 l=320
xdelayc readyslow vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xprechargen precharge readyslow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprechargep precharge readyslow vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xreadyn ready precharge vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreadyp ready precharge vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* steer = en and ready, on vtank
* the nand's pmos gates at vdd are off above vtank, so vdd-level inputs need no level shifter
xsteernandn1 steerb en steerstack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsteernandn2 steerstack ready vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsteernandp1 steerb en vtank vtank sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsteernandp2 steerb ready vtank vtank sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsteerbufn steer steerb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the 200 um steering gate in well under 1 ns
xsteerbufp steer steerb vtank vtank sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsteerhold steer precharge vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds steer at vss until ready, while vtank is still too low for the nand and buffer to drive it

* window reference, 0.966 of vref
* its foot opens while the bias is stopped, so vref carries no current in power-down
xwindowtop vref windowref vss sky130_fd_pr__res_high_po w=0.35 l=4.4
xwindowbottom windowref windowfoot vss sky130_fd_pr__res_high_po w=0.35 l=122.9
xwindowfoot windowfoot biasrun vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 300 ohm against 112 kohm, so the ratio moves by 0.3%
xbiasrunn biasrun biasoff vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbiasrunp biasrun biasoff vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* gate bias, 0.966 of vtank, 1.15 V at about 10 uA, for tail headroom at ss_cold
* the divider and its decaps hang from vtank so that the secondary tap follows the primary tap,
* because a vtank step alone would move the drains against the gates and the pair's triode depth with them
xbiastop vtank vgate vss sky130_fd_pr__res_high_po w=0.35 l=4.4
xbiasbottom vgate vss vss sky130_fd_pr__res_high_po w=0.35 l=122.9
xgatedecap1 vgate vtank sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xgatedecap2 vgate vtank sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* primary capacitance, sets the second peak near three times the carrier
xprimaryp drainp vss sky130_fd_pr__cap_mim_m3_1 w=25.3 l=25.3
xprimaryn drainn vss sky130_fd_pr__cap_mim_m3_1 w=25.3 l=25.3
.ends core
