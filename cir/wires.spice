* estimated wire loads of the routes between cells
* the pair and the bank are drawn, so their own wiring comes from the extraction
.subckt wires vss drainp drainn gatep gaten vtank outp outn

* secondary to the buffer inputs, 100 um a side beyond the bank
cgatep gatep vss 12f
cgaten gaten vss 12f

* tank supply from the regulator to the centre tap, the bank drivers and the buffer
cvtank vtank vss 150f

* buffer to the divider input, 100 um a side
coutp outp vss 12f
coutn outn vss 12f
.ends wires
