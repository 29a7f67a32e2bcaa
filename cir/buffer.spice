.subckt buffer vtank vss inp inn outp outn

* coupling capacitors
* about 200 fF, several times the gate load, so the gate keeps about 90% of the tank swing
xcp inp gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcn inn gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* first stage, self-biased at its trip point
* lvt pfet has no bin below l=0.35, so the pfet is wide to centre the trip point near mid-rail
xn1p ap gp vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58        $ gain near 1 at ss_cold keeps dtau/dv low
xp1p ap gp vtank vtank sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16  $ 4x the nfet, trip point near mid-rail, two fingers around one drain
xrp ap gp vss sky130_fd_pr__res_high_po w=0.35 l=20                                                  $ about 20 kohm, bias corner near 150 MHz
xn1n an gn vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58        $ gain near 1 at ss_cold keeps dtau/dv low
xp1n an gn vtank vtank sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16  $ 4x the nfet, trip point near mid-rail, two fingers around one drain
xrn an gn vss sky130_fd_pr__res_high_po w=0.35 l=20                                                  $ about 20 kohm, bias corner near 150 MHz

* output stage
xn2p outp ap vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ drives the divider clock inputs and 10 fF of wiring
xp2p outp ap vtank vtank sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ same 1:4 ratio as the first stage, so both trip at one level, two fingers around one drain
xn2n outn an vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ drives the divider clock inputs and 10 fF of wiring
xp2n outn an vtank vtank sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ same 1:4 ratio as the first stage, so both trip at one level, two fingers around one drain

.ends buffer
