* regulator: 1.2 V tank supply from vref, pmos pass device on the dirty rail

.subckt regulator vdd vss vref ireg vtank pd

* the loop crosses over on the 1.54 nF rail, so crossover and margin do not depend on the load conductance
* gm1 times rz sets the output impedance up to crossover, which holds the buffer's start-up step within 5 mV

* bias from ireg
xbias ireg ireg vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ long l for mirror accuracy
xtail tail ireg vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 80 uA, 1:4, sets gm1
xsink gate ireg vss vss sky130_fd_pr__nfet_01v8 w=25 l=2 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74 $ 100 uA, 1:5, long l so the gate follows vdd

* reference soft start
* the reference is held at vss until ireg flows, then charged by a constant current up to vref
* a linear ramp lets the loop catch up with it well below 1.2 V, where an exponential one overshot with the bleeder alone
* the hold is powered from vref, not vdd, because vref is present before the supply ramps
xrampsense rampbias ireg vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 1 uA, 1:20
xrampd rampbias rampbias vref vref sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak inversion, so the ramp ends within a few vt of vref
xrampo reference rampbias vref vref sky130_fd_pr__pfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2.5x the diode, about 1.1 V/us at tt
xsoftc reference vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ about 1.5 pF
xsoftsw reference softhold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, outpulls the precharge
xsoftsense softhold ireg vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=2 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ 5 uA beats the pull-up
xsoftpull softhold vss vref vref sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 1 uA, own well on vref

* precharge
* the follower lifts the reference to about vref less one threshold as soon as the hold ends
* its drain is on vdd because the hold current would otherwise pull vref down by about 18 mV
xprecharge prechargesupply vref reference vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, off once the ramp passes vref less vth
xprechargeon prechargesupply pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 $ opens in power-down, where the follower would feed the held reference; lvt, or a slow supply ramp delays the precharge by 0.1 us

* first stage
* vtank drives the output side, so first falls and the pass gate rises as vtank rises
xinr mirror reference tail vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ near weak inversion for gm1, l 1 for offset
xinf first vtank tail vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ matches xinr
xloadm mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ same current density and l as xdrive
xloadf first mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ matches xloadm

* second stage and miller compensation
* keep xdrive at the loads' current density, because a mismatch unbalances the pair and costs about 15 dB of rejection at ss_cold
xdrive gate first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ 2.5x a load at 2.5x its current, short l keeps the first node light
xzero first comp vss sky130_fd_pr__res_high_po_0p35 l=12.5 $ about 13.6 kohm, gm1 times rz sets the output impedance, and the rail grows with it to hold the crossover
xmiller comp gate sky130_fd_pr__cap_mim_m3_1 w=55 l=55 $ about 6 pF, zero near 2 MHz, vtank settles within 1 mV in about 50 ns

* pass device
xpass vtank gate vdd vdd sky130_fd_pr__pfet_01v8 w=800 l=0.25 nf=80 ad=116 as=118.9 pd=823.2 ps=843.78 $ 160 mV of headroom at 6 mA, 1.62 V and 85 C, gate light enough for the second pole

* rail capacitor and bleeder
* every unit is its own instance so that layout can spread them around the macro
xrail0 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail1 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail2 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail3 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail4 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail5 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail6 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail7 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail8 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail9 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail10 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail11 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail12 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail13 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail14 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail15 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail16 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail17 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail18 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail19 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail20 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail21 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail22 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail23 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail24 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail25 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail26 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail27 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail28 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail29 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail30 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail31 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail32 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail33 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail34 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail35 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail36 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail37 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail38 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail39 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail40 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail41 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail42 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail43 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail44 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail45 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail46 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail47 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail48 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail49 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail50 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail51 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail52 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail53 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail54 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail55 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail56 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail57 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail58 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail59 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail60 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail61 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail62 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail63 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail64 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail65 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail66 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail67 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail68 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail69 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail70 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail71 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail72 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail73 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail74 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail75 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail76 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail77 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail78 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail79 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail80 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail81 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail82 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail83 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail84 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail85 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail86 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail87 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail88 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail89 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail90 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail91 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail92 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail93 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail94 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail95 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail96 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail97 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail98 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail99 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail100 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail101 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail102 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail103 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail104 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail105 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail106 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail107 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail108 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail109 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail110 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail111 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail112 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail113 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail114 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail115 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail116 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail117 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail118 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xrail119 vtank vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF unit
xbleed vtank vss vss sky130_fd_pr__res_high_po_1p41 l=50 $ about 11.8 kohm, 100 uA with no other load

* pass gate held at vdd until ireg flows
* sense is pulled high by a weak always-on pmos and pulled low by a copy of ireg
xsense sense ireg vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=2 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ 5 uA beats the pull-up
xpullup sense vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 1 uA
xinvn hold sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static logic
xinvp hold sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x the nfet for a mid-rail trip
xclamp gate hold vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ outpulls the 100 uA sink while it starts

* power-down discharge
* ireg stops with the bias, which holds the pass gate at vdd and the reference at vss, so only vtank needs a switch
xdischarge vtank pd vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32 $ empties the rail in well under a microsecond

.ends regulator
