* regulator: 1.2 V tank supply from vref, pmos pass device on the dirty rail

.subckt regulator vdd vss vref ireg vtank pd

* the loop crosses over on the 1.69 nF rail, so crossover and margin do not depend on the load conductance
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
xprechargeon prechargesupply pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=4 ad=3.48 as=4.64 pd=26.32 ps=37.16 $ opens in power-down, where the follower would feed the held reference; lvt, or a slow supply ramp delays the precharge by 0.1 us, and long, because it leaks with the whole supply across it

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
* a tile stacks cap_mim_m3_2 (met4 to met5) over cap_mim_m3_1 (met3 to met4) over an lvt gate, 64.8 um x 62.6 um
* at tt and 1.2 V the gate gives 27.7 pF and each mim 7.2 pF, 42.2 pF in 4056 um2 (10.4 fF/um2)
* 40 tiles hold 1.69 nF in 0.162 mm2, where cap_mim_m3_1 alone would take 0.84 mm2
* the gate does not follow the mim corner, so the count is set at ss_cold with res and cap high, where the gain margin is least
xrailgate0 vss vtank vss vss sky130_fd_pr__nfet_01v8_lvt w=786.5 l=4.56 nf=13 ad=122.815 as=122.815 pd=851.06 ps=851.06 $ 13 fingers of 60.5 um fill the tile, l short for the channel rc
xraillower0 vtank vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60 $ 7.2 pF, top plate on met4
xrailupper0 vss vtank sky130_fd_pr__cap_mim_m3_2 w=60 l=60 $ 7.2 pF, shares met4 with the lower plate
xrailgate1 vss vtank vss vss sky130_fd_pr__nfet_01v8_lvt w=786.5 l=4.56 nf=13 ad=122.815 as=122.815 pd=851.06 ps=851.06 $ 13 fingers of 60.5 um fill the tile, l short for the channel rc
xraillower1 vtank vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60 $ 7.2 pF, top plate on met4
xrailupper1 vss vtank sky130_fd_pr__cap_mim_m3_2 w=60 l=60 $ 7.2 pF, shares met4 with the lower plate
xrailgate2 vss vtank vss vss sky130_fd_pr__nfet_01v8_lvt w=786.5 l=4.56 nf=13 ad=122.815 as=122.815 pd=851.06 ps=851.06 $ 13 fingers of 60.5 um fill the tile, l short for the channel rc
xraillower2 vtank vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60 $ 7.2 pF, top plate on met4
xrailupper2 vss vtank sky130_fd_pr__cap_mim_m3_2 w=60 l=60 $ 7.2 pF, shares met4 with the lower plate
xrailgate3 vss vtank vss vss sky130_fd_pr__nfet_01v8_lvt w=786.5 l=4.56 nf=13 ad=122.815 as=122.815 pd=851.06 ps=851.06 $ 13 fingers of 60.5 um fill the tile, l short for the channel rc
xraillower3 vtank vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60 $ 7.2 pF, top plate on met4
xrailupper3 vss vtank sky130_fd_pr__cap_mim_m3_2 w=60 l=60 $ 7.2 pF, shares met4 with the lower plate
xrailgate4 vss vtank vss vss sky130_fd_pr__nfet_01v8_lvt w=786.5 l=4.56 nf=13 ad=122.815 as=122.815 pd=851.06 ps=851.06 $ 13 fingers of 60.5 um fill the tile, l short for the channel rc
xraillower4 vtank vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60 $ 7.2 pF, top plate on met4
xrailupper4 vss vtank sky130_fd_pr__cap_mim_m3_2 w=60 l=60 $ 7.2 pF, shares met4 with the lower plate
xrailgate5 vss vtank vss vss sky130_fd_pr__nfet_01v8_lvt w=786.5 l=4.56 nf=13 ad=122.815 as=122.815 pd=851.06 ps=851.06 $ 13 fingers of 60.5 um fill the tile, l short for the channel rc
xraillower5 vtank vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60 $ 7.2 pF, top plate on met4
xrailupper5 vss vtank sky130_fd_pr__cap_mim_m3_2 w=60 l=60 $ 7.2 pF, shares met4 with the lower plate
xrailgate6 vss vtank vss vss sky130_fd_pr__nfet_01v8_lvt w=786.5 l=4.56 nf=13 ad=122.815 as=122.815 pd=851.06 ps=851.06 $ 13 fingers of 60.5 um fill the tile, l short for the channel rc
xraillower6 vtank vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60 $ 7.2 pF, top plate on met4
xrailupper6 vss vtank sky130_fd_pr__cap_mim_m3_2 w=60 l=60 $ 7.2 pF, shares met4 with the lower plate
xrailgate7 vss vtank vss vss sky130_fd_pr__nfet_01v8_lvt w=786.5 l=4.56 nf=13 ad=122.815 as=122.815 pd=851.06 ps=851.06 $ 13 fingers of 60.5 um fill the tile, l short for the channel rc
xraillower7 vtank vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60 $ 7.2 pF, top plate on met4
xrailupper7 vss vtank sky130_fd_pr__cap_mim_m3_2 w=60 l=60 $ 7.2 pF, shares met4 with the lower plate
xrailgate8 vss vtank vss vss sky130_fd_pr__nfet_01v8_lvt w=786.5 l=4.56 nf=13 ad=122.815 as=122.815 pd=851.06 ps=851.06 $ 13 fingers of 60.5 um fill the tile, l short for the channel rc
xraillower8 vtank vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60 $ 7.2 pF, top plate on met4
xrailupper8 vss vtank sky130_fd_pr__cap_mim_m3_2 w=60 l=60 $ 7.2 pF, shares met4 with the lower plate
xrailgate9 vss vtank vss vss sky130_fd_pr__nfet_01v8_lvt w=786.5 l=4.56 nf=13 ad=122.815 as=122.815 pd=851.06 ps=851.06 $ 13 fingers of 60.5 um fill the tile, l short for the channel rc
xraillower9 vtank vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60 $ 7.2 pF, top plate on met4
xrailupper9 vss vtank sky130_fd_pr__cap_mim_m3_2 w=60 l=60 $ 7.2 pF, shares met4 with the lower plate
xrailgate10 vss vtank vss vss sky130_fd_pr__nfet_01v8_lvt w=786.5 l=4.56 nf=13 ad=122.815 as=122.815 pd=851.06 ps=851.06 $ 13 fingers of 60.5 um fill the tile, l short for the channel rc
xraillower10 vtank vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60 $ 7.2 pF, top plate on met4
xrailupper10 vss vtank sky130_fd_pr__cap_mim_m3_2 w=60 l=60 $ 7.2 pF, shares met4 with the lower plate
xrailgate11 vss vtank vss vss sky130_fd_pr__nfet_01v8_lvt w=786.5 l=4.56 nf=13 ad=122.815 as=122.815 pd=851.06 ps=851.06 $ 13 fingers of 60.5 um fill the tile, l short for the channel rc
xraillower11 vtank vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60 $ 7.2 pF, top plate on met4
xrailupper11 vss vtank sky130_fd_pr__cap_mim_m3_2 w=60 l=60 $ 7.2 pF, shares met4 with the lower plate
xrailgate12 vss vtank vss vss sky130_fd_pr__nfet_01v8_lvt w=786.5 l=4.56 nf=13 ad=122.815 as=122.815 pd=851.06 ps=851.06 $ 13 fingers of 60.5 um fill the tile, l short for the channel rc
xraillower12 vtank vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60 $ 7.2 pF, top plate on met4
xrailupper12 vss vtank sky130_fd_pr__cap_mim_m3_2 w=60 l=60 $ 7.2 pF, shares met4 with the lower plate
xrailgate13 vss vtank vss vss sky130_fd_pr__nfet_01v8_lvt w=786.5 l=4.56 nf=13 ad=122.815 as=122.815 pd=851.06 ps=851.06 $ 13 fingers of 60.5 um fill the tile, l short for the channel rc
xraillower13 vtank vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60 $ 7.2 pF, top plate on met4
xrailupper13 vss vtank sky130_fd_pr__cap_mim_m3_2 w=60 l=60 $ 7.2 pF, shares met4 with the lower plate
xrailgate14 vss vtank vss vss sky130_fd_pr__nfet_01v8_lvt w=786.5 l=4.56 nf=13 ad=122.815 as=122.815 pd=851.06 ps=851.06 $ 13 fingers of 60.5 um fill the tile, l short for the channel rc
xraillower14 vtank vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60 $ 7.2 pF, top plate on met4
xrailupper14 vss vtank sky130_fd_pr__cap_mim_m3_2 w=60 l=60 $ 7.2 pF, shares met4 with the lower plate
xrailgate15 vss vtank vss vss sky130_fd_pr__nfet_01v8_lvt w=786.5 l=4.56 nf=13 ad=122.815 as=122.815 pd=851.06 ps=851.06 $ 13 fingers of 60.5 um fill the tile, l short for the channel rc
xraillower15 vtank vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60 $ 7.2 pF, top plate on met4
xrailupper15 vss vtank sky130_fd_pr__cap_mim_m3_2 w=60 l=60 $ 7.2 pF, shares met4 with the lower plate
xrailgate16 vss vtank vss vss sky130_fd_pr__nfet_01v8_lvt w=786.5 l=4.56 nf=13 ad=122.815 as=122.815 pd=851.06 ps=851.06 $ 13 fingers of 60.5 um fill the tile, l short for the channel rc
xraillower16 vtank vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60 $ 7.2 pF, top plate on met4
xrailupper16 vss vtank sky130_fd_pr__cap_mim_m3_2 w=60 l=60 $ 7.2 pF, shares met4 with the lower plate
xrailgate17 vss vtank vss vss sky130_fd_pr__nfet_01v8_lvt w=786.5 l=4.56 nf=13 ad=122.815 as=122.815 pd=851.06 ps=851.06 $ 13 fingers of 60.5 um fill the tile, l short for the channel rc
xraillower17 vtank vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60 $ 7.2 pF, top plate on met4
xrailupper17 vss vtank sky130_fd_pr__cap_mim_m3_2 w=60 l=60 $ 7.2 pF, shares met4 with the lower plate
xrailgate18 vss vtank vss vss sky130_fd_pr__nfet_01v8_lvt w=786.5 l=4.56 nf=13 ad=122.815 as=122.815 pd=851.06 ps=851.06 $ 13 fingers of 60.5 um fill the tile, l short for the channel rc
xraillower18 vtank vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60 $ 7.2 pF, top plate on met4
xrailupper18 vss vtank sky130_fd_pr__cap_mim_m3_2 w=60 l=60 $ 7.2 pF, shares met4 with the lower plate
xrailgate19 vss vtank vss vss sky130_fd_pr__nfet_01v8_lvt w=786.5 l=4.56 nf=13 ad=122.815 as=122.815 pd=851.06 ps=851.06 $ 13 fingers of 60.5 um fill the tile, l short for the channel rc
xraillower19 vtank vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60 $ 7.2 pF, top plate on met4
xrailupper19 vss vtank sky130_fd_pr__cap_mim_m3_2 w=60 l=60 $ 7.2 pF, shares met4 with the lower plate
xrailgate20 vss vtank vss vss sky130_fd_pr__nfet_01v8_lvt w=786.5 l=4.56 nf=13 ad=122.815 as=122.815 pd=851.06 ps=851.06 $ 13 fingers of 60.5 um fill the tile, l short for the channel rc
xraillower20 vtank vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60 $ 7.2 pF, top plate on met4
xrailupper20 vss vtank sky130_fd_pr__cap_mim_m3_2 w=60 l=60 $ 7.2 pF, shares met4 with the lower plate
xrailgate21 vss vtank vss vss sky130_fd_pr__nfet_01v8_lvt w=786.5 l=4.56 nf=13 ad=122.815 as=122.815 pd=851.06 ps=851.06 $ 13 fingers of 60.5 um fill the tile, l short for the channel rc
xraillower21 vtank vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60 $ 7.2 pF, top plate on met4
xrailupper21 vss vtank sky130_fd_pr__cap_mim_m3_2 w=60 l=60 $ 7.2 pF, shares met4 with the lower plate
xrailgate22 vss vtank vss vss sky130_fd_pr__nfet_01v8_lvt w=786.5 l=4.56 nf=13 ad=122.815 as=122.815 pd=851.06 ps=851.06 $ 13 fingers of 60.5 um fill the tile, l short for the channel rc
xraillower22 vtank vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60 $ 7.2 pF, top plate on met4
xrailupper22 vss vtank sky130_fd_pr__cap_mim_m3_2 w=60 l=60 $ 7.2 pF, shares met4 with the lower plate
xrailgate23 vss vtank vss vss sky130_fd_pr__nfet_01v8_lvt w=786.5 l=4.56 nf=13 ad=122.815 as=122.815 pd=851.06 ps=851.06 $ 13 fingers of 60.5 um fill the tile, l short for the channel rc
xraillower23 vtank vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60 $ 7.2 pF, top plate on met4
xrailupper23 vss vtank sky130_fd_pr__cap_mim_m3_2 w=60 l=60 $ 7.2 pF, shares met4 with the lower plate
xrailgate24 vss vtank vss vss sky130_fd_pr__nfet_01v8_lvt w=786.5 l=4.56 nf=13 ad=122.815 as=122.815 pd=851.06 ps=851.06 $ 13 fingers of 60.5 um fill the tile, l short for the channel rc
xraillower24 vtank vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60 $ 7.2 pF, top plate on met4
xrailupper24 vss vtank sky130_fd_pr__cap_mim_m3_2 w=60 l=60 $ 7.2 pF, shares met4 with the lower plate
xrailgate25 vss vtank vss vss sky130_fd_pr__nfet_01v8_lvt w=786.5 l=4.56 nf=13 ad=122.815 as=122.815 pd=851.06 ps=851.06 $ 13 fingers of 60.5 um fill the tile, l short for the channel rc
xraillower25 vtank vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60 $ 7.2 pF, top plate on met4
xrailupper25 vss vtank sky130_fd_pr__cap_mim_m3_2 w=60 l=60 $ 7.2 pF, shares met4 with the lower plate
xrailgate26 vss vtank vss vss sky130_fd_pr__nfet_01v8_lvt w=786.5 l=4.56 nf=13 ad=122.815 as=122.815 pd=851.06 ps=851.06 $ 13 fingers of 60.5 um fill the tile, l short for the channel rc
xraillower26 vtank vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60 $ 7.2 pF, top plate on met4
xrailupper26 vss vtank sky130_fd_pr__cap_mim_m3_2 w=60 l=60 $ 7.2 pF, shares met4 with the lower plate
xrailgate27 vss vtank vss vss sky130_fd_pr__nfet_01v8_lvt w=786.5 l=4.56 nf=13 ad=122.815 as=122.815 pd=851.06 ps=851.06 $ 13 fingers of 60.5 um fill the tile, l short for the channel rc
xraillower27 vtank vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60 $ 7.2 pF, top plate on met4
xrailupper27 vss vtank sky130_fd_pr__cap_mim_m3_2 w=60 l=60 $ 7.2 pF, shares met4 with the lower plate
xrailgate28 vss vtank vss vss sky130_fd_pr__nfet_01v8_lvt w=786.5 l=4.56 nf=13 ad=122.815 as=122.815 pd=851.06 ps=851.06 $ 13 fingers of 60.5 um fill the tile, l short for the channel rc
xraillower28 vtank vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60 $ 7.2 pF, top plate on met4
xrailupper28 vss vtank sky130_fd_pr__cap_mim_m3_2 w=60 l=60 $ 7.2 pF, shares met4 with the lower plate
xrailgate29 vss vtank vss vss sky130_fd_pr__nfet_01v8_lvt w=786.5 l=4.56 nf=13 ad=122.815 as=122.815 pd=851.06 ps=851.06 $ 13 fingers of 60.5 um fill the tile, l short for the channel rc
xraillower29 vtank vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60 $ 7.2 pF, top plate on met4
xrailupper29 vss vtank sky130_fd_pr__cap_mim_m3_2 w=60 l=60 $ 7.2 pF, shares met4 with the lower plate
xrailgate30 vss vtank vss vss sky130_fd_pr__nfet_01v8_lvt w=786.5 l=4.56 nf=13 ad=122.815 as=122.815 pd=851.06 ps=851.06 $ 13 fingers of 60.5 um fill the tile, l short for the channel rc
xraillower30 vtank vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60 $ 7.2 pF, top plate on met4
xrailupper30 vss vtank sky130_fd_pr__cap_mim_m3_2 w=60 l=60 $ 7.2 pF, shares met4 with the lower plate
xrailgate31 vss vtank vss vss sky130_fd_pr__nfet_01v8_lvt w=786.5 l=4.56 nf=13 ad=122.815 as=122.815 pd=851.06 ps=851.06 $ 13 fingers of 60.5 um fill the tile, l short for the channel rc
xraillower31 vtank vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60 $ 7.2 pF, top plate on met4
xrailupper31 vss vtank sky130_fd_pr__cap_mim_m3_2 w=60 l=60 $ 7.2 pF, shares met4 with the lower plate
xrailgate32 vss vtank vss vss sky130_fd_pr__nfet_01v8_lvt w=786.5 l=4.56 nf=13 ad=122.815 as=122.815 pd=851.06 ps=851.06 $ 13 fingers of 60.5 um fill the tile, l short for the channel rc
xraillower32 vtank vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60 $ 7.2 pF, top plate on met4
xrailupper32 vss vtank sky130_fd_pr__cap_mim_m3_2 w=60 l=60 $ 7.2 pF, shares met4 with the lower plate
xrailgate33 vss vtank vss vss sky130_fd_pr__nfet_01v8_lvt w=786.5 l=4.56 nf=13 ad=122.815 as=122.815 pd=851.06 ps=851.06 $ 13 fingers of 60.5 um fill the tile, l short for the channel rc
xraillower33 vtank vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60 $ 7.2 pF, top plate on met4
xrailupper33 vss vtank sky130_fd_pr__cap_mim_m3_2 w=60 l=60 $ 7.2 pF, shares met4 with the lower plate
xrailgate34 vss vtank vss vss sky130_fd_pr__nfet_01v8_lvt w=786.5 l=4.56 nf=13 ad=122.815 as=122.815 pd=851.06 ps=851.06 $ 13 fingers of 60.5 um fill the tile, l short for the channel rc
xraillower34 vtank vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60 $ 7.2 pF, top plate on met4
xrailupper34 vss vtank sky130_fd_pr__cap_mim_m3_2 w=60 l=60 $ 7.2 pF, shares met4 with the lower plate
xrailgate35 vss vtank vss vss sky130_fd_pr__nfet_01v8_lvt w=786.5 l=4.56 nf=13 ad=122.815 as=122.815 pd=851.06 ps=851.06 $ 13 fingers of 60.5 um fill the tile, l short for the channel rc
xraillower35 vtank vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60 $ 7.2 pF, top plate on met4
xrailupper35 vss vtank sky130_fd_pr__cap_mim_m3_2 w=60 l=60 $ 7.2 pF, shares met4 with the lower plate
xrailgate36 vss vtank vss vss sky130_fd_pr__nfet_01v8_lvt w=786.5 l=4.56 nf=13 ad=122.815 as=122.815 pd=851.06 ps=851.06 $ 13 fingers of 60.5 um fill the tile, l short for the channel rc
xraillower36 vtank vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60 $ 7.2 pF, top plate on met4
xrailupper36 vss vtank sky130_fd_pr__cap_mim_m3_2 w=60 l=60 $ 7.2 pF, shares met4 with the lower plate
xrailgate37 vss vtank vss vss sky130_fd_pr__nfet_01v8_lvt w=786.5 l=4.56 nf=13 ad=122.815 as=122.815 pd=851.06 ps=851.06 $ 13 fingers of 60.5 um fill the tile, l short for the channel rc
xraillower37 vtank vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60 $ 7.2 pF, top plate on met4
xrailupper37 vss vtank sky130_fd_pr__cap_mim_m3_2 w=60 l=60 $ 7.2 pF, shares met4 with the lower plate
xrailgate38 vss vtank vss vss sky130_fd_pr__nfet_01v8_lvt w=786.5 l=4.56 nf=13 ad=122.815 as=122.815 pd=851.06 ps=851.06 $ 13 fingers of 60.5 um fill the tile, l short for the channel rc
xraillower38 vtank vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60 $ 7.2 pF, top plate on met4
xrailupper38 vss vtank sky130_fd_pr__cap_mim_m3_2 w=60 l=60 $ 7.2 pF, shares met4 with the lower plate
xrailgate39 vss vtank vss vss sky130_fd_pr__nfet_01v8_lvt w=786.5 l=4.56 nf=13 ad=122.815 as=122.815 pd=851.06 ps=851.06 $ 13 fingers of 60.5 um fill the tile, l short for the channel rc
xraillower39 vtank vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60 $ 7.2 pF, top plate on met4
xrailupper39 vss vtank sky130_fd_pr__cap_mim_m3_2 w=60 l=60 $ 7.2 pF, shares met4 with the lower plate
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
