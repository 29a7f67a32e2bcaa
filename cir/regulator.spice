* regulator: 1.2 V tank supply from vref, pmos pass device on the dirty rail

.subckt regulator vdd vss vref ireg vtank

* bias mirror from ireg (20 uA)
xbias ireg ireg vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ long l for mirror accuracy
xtail tail ireg vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=2 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ 5 uA tail sets the ota gm
xsink gate ireg vss vss sky130_fd_pr__nfet_01v8 w=25 l=2 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74 $ 100 uA second stage

* input pair and mirror load
* vtank drives the device on the output side, so the loop is negative through the two inverting stages after it
xinm mirror refint tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ near weak inversion keeps the tail node high
xinp first vtank tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadm mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt leaves the pair drain headroom at 1.62 V and -40 C
xloadp first mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* second stage
xdrive gate first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 40 times the load at the sink current, no systematic offset

* compensation
* the miller capacitor spans the second stage and the outer one spans the pass device, both inverting
xzero first comp vss sky130_fd_pr__res_high_po_1p41 l=63 $ about 15 kohm, moves the miller zero into the left half plane
xmiller comp gate sky130_fd_pr__cap_mim_m3_1 w=48 l=48 $ 4.6 pF
xouter gate vtank sky130_fd_pr__cap_mim_m3_1 w=37 l=37 $ 2.7 pF, splits the gate and output poles at light load

* pass device
xpass vtank gate vdd vdd sky130_fd_pr__pfet_01v8 w=1000 l=0.25 nf=100 ad=145 as=147.9 pd=1029 ps=1049.58 $ saturated at 6 mA and 1.62 V, l=0.25 for output resistance

* rail capacitor, 19 pF
xrail0 vtank vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xrail1 vtank vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xrail2 vtank vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xrail3 vtank vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xrail4 vtank vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xrail5 vtank vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* bleeder
xbleed vtank vss vss sky130_fd_pr__res_high_po_1p41 l=50 $ 12 kohm, 100 uA at 1.2 V

* reference soft start
* refint is held at vss until ireg flows and then follows vref with a 0.2 us time constant, so vtank rises without overshoot
xsoftr vref refint vss sky130_fd_pr__res_high_po_0p35 l=80 $ 80 kohm
xsoftc refint vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ 2.5 pF
xsoftsw refint sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pass gate held at vdd until ireg flows
* sense is pulled high by a weak always-on pmos and pulled low by a copy of ireg
xsense sense ireg vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=2 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ 5 uA beats the pull-up
xpullup sense vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 1 uA
xinvn hold sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp hold sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclamp gate hold vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong enough to hold the gate against a floating second stage

.ends regulator
