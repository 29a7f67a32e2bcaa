* estimated wire loads of the blocks that are not drawn yet
* each drawn block drops its own nets from this list
.subckt wires vss drainp drainn gatep gaten vtank outp outn

* drains to the primary, 150 um of metal 4 a side
cdrainp drainp vss 20f
cdrainn drainn vss 20f

* secondary to the pair gates, the bank and the buffer, 250 um a side
cgatep gatep vss 30f
cgaten gaten vss 30f

* tank supply from the regulator to the centre tap, the bank drivers and the buffer
cvtank vtank vss 150f

* buffer to the divider input, 100 um a side
coutp outp vss 12f
coutn outn vss 12f
.ends wires
