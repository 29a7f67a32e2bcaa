* regulator: 1.2 V tank supply from vref, pmos pass device on the dirty rail

.subckt regulator vdd vss vref ireg vtank

* bias from ireg (20 uA)
xbias ireg ireg vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ long l for mirror accuracy
xbiasn pbias ireg vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xbiasp pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtail tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 160 uA tail sets the gain ahead of the zero

* feedback and reference thirds, so a pmos pair can sense them at 0.4 V
* both dividers are strings of equal units, because head resistance would skew a 2:1 length ratio
xfbtop1 vtank fbmid vss sky130_fd_pr__res_high_po_1p41 l=8.35 $ three 2 kohm units, 200 uA bleeder
xfbtop2 fbmid fb vss sky130_fd_pr__res_high_po_1p41 l=8.35
xfbbottom fb vss vss sky130_fd_pr__res_high_po_1p41 l=8.35
xreftop1 vref refmid vss sky130_fd_pr__res_high_po_0p35 l=130 $ three 130 kohm units, light load on vref
xreftop2 refmid refint vss sky130_fd_pr__res_high_po_0p35 l=130
xrefbottom refint vss vss sky130_fd_pr__res_high_po_0p35 l=130

* reference soft start
* refint is held at vss until ireg flows and then rises with the 87 kohm and 1.8 pF of the divider (0.16 us)
* the hold is powered from vref, not vdd, because vref is present before the supply ramps
xsoftc refint vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xsoftsw refint softhold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsoftsense softhold ireg vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=2 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ 5 uA beats the pull-up
xsoftpull softhold vss vref vref sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 1 uA, own well on vref

* error amplifier
* the fb device drives the output side, so first falls as vtank rises
xinr mirror refint tail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ lvt keeps the tail 0.4 V below vdd at ss and -40 C
xinf first fb tail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xloadm mirror mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ lvt matches the driver gate level
xloadf first mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* type ii compensation
* the rail capacitor is the dominant pole, and the zero at about 4 MHz sets the recovery after a load step
xzero first comp vss sky130_fd_pr__res_high_po_0p35 l=14 $ about 14 kohm
xcomp comp vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38 $ 2.9 pF keeps 50 degrees with low passives at ss and -40 C

* driver and pass mirror
* the pass device mirrors a diode at 1:10, so the gate node stays low impedance and the drive follows the load
xdrive gate first vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ weak inversion at light load
xmirror gate gate vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.25 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 $ pass fingers, 1:10
xpass vtank gate vdd vdd sky130_fd_pr__pfet_01v8 w=1000 l=0.25 nf=100 ad=145.0 as=147.9 pd=1029.0 ps=1049.58 $ saturated at 6 mA and 1.62 V

* rail capacitor, 23 units of 12.8 pF
xrail0 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80
xrail1 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80
xrail2 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80
xrail3 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80
xrail4 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80
xrail5 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80
xrail6 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80
xrail7 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80
xrail8 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80
xrail9 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80
xrail10 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80
xrail11 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80
xrail12 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80
xrail13 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80
xrail14 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80
xrail15 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80
xrail16 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80
xrail17 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80
xrail18 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80
xrail19 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80
xrail20 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80
xrail21 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80
xrail22 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80

* pass gate held at vdd until ireg flows
* sense is pulled high by a weak always-on pmos and pulled low by a copy of ireg
xsense sense ireg vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=2 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ 5 uA beats the pull-up
xpullup sense vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 1 uA
xinvn hold sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp hold sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclamp gate hold vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds the gate against the diode's leakage
xdrvoff first sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeps the driver off with the ota unbiased

.ends regulator
