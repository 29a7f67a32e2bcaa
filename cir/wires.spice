* estimated wire loads of the routes between cells
* the mirror, the pair, the bank and the buffer are drawn, so their own wiring comes from the extraction
.subckt wires vss drainp drainn gatep gaten vtank

* secondary to the buffer inputs, 100 um a side beyond the bank
cgatep gatep vss 12f
cgaten gaten vss 12f

* tank supply from the regulator to the centre tap, the bank drivers and the buffer
cvtank vtank vss 150f
.ends wires
