.subckt bank vss vtank vref tankp tankn code0 code1 code2 code3 code4

* fixed capacitance
xfixedp1 tankp vss sky130_fd_pr__cap_mim_m3_1 w=24.8 l=27  $ two 1.4 pF plates centre the bank over the corners with the drawn tank lines
xfixedn1 tankn vss sky130_fd_pr__cap_mim_m3_1 w=24.8 l=27
xfixedp2 tankp vss sky130_fd_pr__cap_mim_m3_1 w=24.8 l=27
xfixedn2 tankn vss sky130_fd_pr__cap_mim_m3_1 w=24.8 l=27

* bit 0, 1 unit a side
xunitp0_0 tankp bitp0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5  $ 64 fF, about 9 MHz a step at 2.44 GHz with its switch
xunitn0_0 tankn bitn0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xswitch0 bitp0 gate0 bitn0 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16  $ 12 um a unit, about 65 ohm on, q near 35 at the lsb
xoffp0 bitp0 offbias0 vss sky130_fd_pr__res_high_po w=0.35 l=53  $ 50 kohm, far above the unit's 1.1 kohm reactance
xoffn0 bitn0 offbias0 vss sky130_fd_pr__res_high_po w=0.35 l=53

* bit 1, 2 units a side
xunitp1_0 tankp bitp1 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xunitp1_1 tankp bitp1 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xunitn1_0 tankn bitn1 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xunitn1_1 tankn bitn1 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xswitch1 bitp1 gate1 bitn1 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xoffp1 bitp1 offbias1 vss sky130_fd_pr__res_high_po w=0.35 l=53
xoffn1 bitn1 offbias1 vss sky130_fd_pr__res_high_po w=0.35 l=53

* bit 2, 4 units a side
xunitp2_0 tankp bitp2 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xunitp2_1 tankp bitp2 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xunitp2_2 tankp bitp2 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xunitp2_3 tankp bitp2 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xunitn2_0 tankn bitn2 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xunitn2_1 tankn bitn2 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xunitn2_2 tankn bitn2 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xunitn2_3 tankn bitn2 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xswitch2 bitp2 gate2 bitn2 vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xoffp2 bitp2 offbias2 vss sky130_fd_pr__res_high_po w=0.35 l=53
xoffn2 bitn2 offbias2 vss sky130_fd_pr__res_high_po w=0.35 l=53

* bit 3, 8 units a side
xunitp3_0 tankp bitp3 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xunitp3_1 tankp bitp3 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xunitp3_2 tankp bitp3 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xunitp3_3 tankp bitp3 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xunitp3_4 tankp bitp3 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xunitp3_5 tankp bitp3 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xunitp3_6 tankp bitp3 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xunitp3_7 tankp bitp3 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xunitn3_0 tankn bitn3 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xunitn3_1 tankn bitn3 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xunitn3_2 tankn bitn3 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xunitn3_3 tankn bitn3 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xunitn3_4 tankn bitn3 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xunitn3_5 tankn bitn3 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xunitn3_6 tankn bitn3 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xunitn3_7 tankn bitn3 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xswitch3 bitp3 gate3 bitn3 vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=16 ad=13.92 as=15.66 pd=100.6 ps=113.2
xoffp3 bitp3 offbias3 vss sky130_fd_pr__res_high_po w=0.35 l=53
xoffn3 bitn3 offbias3 vss sky130_fd_pr__res_high_po w=0.35 l=53

* bit 4, 16 units a side
xunitp4_0 tankp bitp4 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xunitp4_1 tankp bitp4 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xunitp4_2 tankp bitp4 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xunitp4_3 tankp bitp4 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xunitp4_4 tankp bitp4 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xunitp4_5 tankp bitp4 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xunitp4_6 tankp bitp4 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xunitp4_7 tankp bitp4 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xunitp4_8 tankp bitp4 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xunitp4_9 tankp bitp4 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xunitp4_10 tankp bitp4 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xunitp4_11 tankp bitp4 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xunitp4_12 tankp bitp4 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xunitp4_13 tankp bitp4 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xunitp4_14 tankp bitp4 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xunitp4_15 tankp bitp4 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xunitn4_0 tankn bitn4 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xunitn4_1 tankn bitn4 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xunitn4_2 tankn bitn4 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xunitn4_3 tankn bitn4 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xunitn4_4 tankn bitn4 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xunitn4_5 tankn bitn4 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xunitn4_6 tankn bitn4 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xunitn4_7 tankn bitn4 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xunitn4_8 tankn bitn4 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xunitn4_9 tankn bitn4 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xunitn4_10 tankn bitn4 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xunitn4_11 tankn bitn4 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xunitn4_12 tankn bitn4 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xunitn4_13 tankn bitn4 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xunitn4_14 tankn bitn4 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xunitn4_15 tankn bitn4 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xswitch4 bitp4 gate4 bitn4 vss sky130_fd_pr__nfet_01v8 w=192 l=0.15 nf=32 ad=27.84 as=29.58 pd=201.3 ps=213.9
xoffp4 bitp4 offbias4 vss sky130_fd_pr__res_high_po w=0.35 l=53
xoffn4 bitn4 offbias4 vss sky130_fd_pr__res_high_po w=0.35 l=53

* switch gate drivers on vtank
* the off-state bias drivers run from vref, so the junctions of an open switch never see vtank ripple
xgaten0a codeb0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, the gates only hold a static level
xgatep0a codeb0 code0 vtank vtank sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgaten0b gate0 codeb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgatep0b gate0 codeb0 vtank vtank sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbiasn0 offbias0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbiasp0 offbias0 code0 vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgaten1a codeb1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgatep1a codeb1 code1 vtank vtank sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgaten1b gate1 codeb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgatep1b gate1 codeb1 vtank vtank sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbiasn1 offbias1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbiasp1 offbias1 code1 vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgaten2a codeb2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgatep2a codeb2 code2 vtank vtank sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgaten2b gate2 codeb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgatep2b gate2 codeb2 vtank vtank sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbiasn2 offbias2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbiasp2 offbias2 code2 vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgaten3a codeb3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgatep3a codeb3 code3 vtank vtank sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgaten3b gate3 codeb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgatep3b gate3 codeb3 vtank vtank sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbiasn3 offbias3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbiasp3 offbias3 code3 vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgaten4a codeb4 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgatep4a codeb4 code4 vtank vtank sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgaten4b gate4 codeb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgatep4b gate4 codeb4 vtank vtank sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbiasn4 offbias4 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbiasp4 offbias4 code4 vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends bank
