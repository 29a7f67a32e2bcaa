* cross-coupled pair with the tail steering and its dummy
.subckt pair vss vtank vgate tail steer drainp drainn gatep gaten

* cross-coupled pair, each gate from the secondary end in phase with the other drain
* 40/0.15 gives gm about 15 mS at 1.55 mA, loop gain above 3 at code 31
xpairp drainp gaten source vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xpairn drainn gatep source vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* dummy, a copy of the pair at balance
* the tail node then moves only by the common-source lift of the running pair
xdummyp vtank vgate dummy vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xdummyn vtank vgate dummy vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* steering switches, about 20 mV at 3.1 mA with the gate at vtank at ss_cold
xsteerpair source steer tail vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2
xsteerdummy dummy steerb tail vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2

* steering inverter on vtank
* the dummy side turns off one gate delay after the pair side turns on, so the tail never opens at enable
xsteerinvp steerb steer vtank vtank sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsteerinvn steerb steer vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends pair
