* nmos cross-coupled core, drains on the primary, gates from the secondary
.subckt core vss vref itail en drainp drainn gatep gaten vgate

* cross-coupled pair, each gate from the secondary end in phase with the other drain
* 40/0.15 gives gm about 15 mS at 1.55 mA, loop gain above 3 at code 31
xpairp drainp gaten source vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xpairn drainn gatep source vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* enable in series with the tail, so the filter stays charged while disabled
* 200/0.15 drops about 30 mV at 3.1 mA at ss_cold, gate at 0.8 of vdd
xenable source enable_gate tail vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2

* enable gate at 0.8 of en, rising in about 20 ns
* the divider keeps the gate below vdd, because the pair's common source couples ripple into it
* and a gate at vdd would leave nothing of the 1.98 V limit at the fast corner
* the slow edge lets the regulator carry the tail step
xenable_top en enable_gate vss sky130_fd_pr__res_high_po w=0.35 l=20.6
xenable_bottom enable_gate vss vss sky130_fd_pr__res_high_po w=0.35 l=85.2
xenable_c enable_gate vss sky130_fd_pr__cap_mim_m3_1 w=24 l=24

* tail mirror, 1:31 from itail in 3 um fingers
* wide at l 0.4 so that its vdsat stays below the 0.2 V tail node at ss_cold
xdiode itail itail vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.4 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16
xtail tail filtered vss vss sky130_fd_pr__nfet_01v8 w=279 l=0.4 nf=93 ad=40.89 as=40.89 pd=309.3 ps=309.3

* tail gate filter, 220 kohm and 7.4 pF put the corner near 100 kHz
xfilter itail filtered vss sky130_fd_pr__res_high_po w=0.35 l=236
xhold1 filtered vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold2 filtered vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold3 filtered vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold4 filtered vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* gate bias from vref, 1.15 V at about 10 uA, for tail headroom at ss_cold
xbiastop vref vgate vss sky130_fd_pr__res_high_po w=0.35 l=4.4
xbiasbottom vgate vss vss sky130_fd_pr__res_high_po w=0.35 l=122.9
xgatedecap1 vgate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xgatedecap2 vgate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* primary capacitance, sets the second peak near three times the carrier
xprimaryp drainp vss sky130_fd_pr__cap_mim_m3_1 w=25.3 l=25.3
xprimaryn drainn vss sky130_fd_pr__cap_mim_m3_1 w=25.3 l=25.3
.ends core
