.subckt divider_input vdd vss inp inn

* clock inverters of the master and slave latches
xncp ckp inp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ clock nfet of a tspc latch
xpcp ckp inp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ 2x the nfet for equal edges
xncn ckn inn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ clock nfet of a tspc latch
xpcn ckn inn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ 2x the nfet for equal edges

* local clock lines, one latch's clocked devices each
xnlp dp ckp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ clocked footer of the latch
xplp dp ckp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ clocked header of the latch
xnln dn ckn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ clocked footer of the latch
xpln dn ckn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ clocked header of the latch
xclp dp vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5    $ about 5 fF of latch internal load
xcln dn vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5    $ about 5 fF of latch internal load

* input wiring
xwp inp vss sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1    $ about 10 fF of route from the buffer
xwn inn vss sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1    $ about 10 fF of route from the buffer

.ends divider_input
