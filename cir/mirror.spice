* tail mirror with its precharged gate filter
.subckt mirror vdd vss itail tail precharge ready

* tail mirror, 1:31 from itail in 3 um fingers
* wide at l 0.4 so that its vdsat stays below the 0.2 V tail node at ss_cold
xdiode itail itail vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.4 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16
xtail tail filtered vss vss sky130_fd_pr__nfet_01v8 w=279 l=0.4 nf=93 ad=40.89 as=41.76 pd=309.3 ps=315.84

* tail gate filter, 70 kohm and 29 pF put the corner near 80 kHz
* 29 pF also keeps the tail's own cgd step at enable below 1 mV on the gate
xfilter itail filtered vss sky130_fd_pr__res_high_po w=0.35 l=75
xhold1 filtered vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xhold2 filtered vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xhold3 filtered vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* filter precharge
* the resistor is shorted until ready, so the gate follows the diode while the bias starts
* a transmission gate of lvt devices, because the gate level of 0.86 V at ss_cold leaves a plain nfet off
* the whole 100 uA start-up charge of the capacitor flows here, so it is wide to keep the lag near 2 mV
xbypassn itail precharge filtered vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=32.9 ps=43.9
xbypassp itail ready filtered vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=6 ad=8.7 as=11.6 pd=65.8 ps=87.8
.ends mirror
