proc device {name type params} {
    load $name
    box values 0 0 0 0
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] $params]
}

proc place {name x y} {
    box values 0 0 0 0
    getcell $name child 0 0 parent ${x}um ${y}um
}

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.165}] [expr {$x + 0.13}] [expr {$y + 0.165}]
    rect metal2 [expr {$x - 0.165}] [expr {$y - 0.13}] [expr {$x + 0.165}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
proc track {x1 x2 y {width 0.5}} {rect metal2 $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]}
proc rail {x y1 y2 {width 0.6}} {rect metal3 [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2}
proc pin {name layer x y index} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    if {$index > 0} {port make $index}
}

# finger and column centres of a 5 um row of nf fingers at x = 0
proc finger {nf i} {expr {($i - ($nf - 1) / 2.0) * 0.48}}
proc column {nf j} {expr {($j - $nf / 2.0) * 0.48}}

# gate strap over the fingers of a row, reached by a via at the last top pad
proc gate_strap {nf y x_rail} {
    rect poly [expr {[finger $nf 0] - 0.075}] [expr {$y + 2.61}] [expr {[finger $nf [expr {$nf - 1}]] + 0.075}] [expr {$y + 2.94}]
    rect poly [expr {[finger $nf 0] - 0.075}] [expr {$y - 2.94}] [expr {[finger $nf [expr {$nf - 1}]] + 0.075}] [expr {$y - 2.61}]
    rect metal1 [expr {[finger $nf 1] - 0.145}] [expr {$y + 2.66}] [expr {[finger $nf [expr {$nf - 1}]] + 0.145}] [expr {$y + 2.89}]
    rect metal1 [expr {[finger $nf 0] - 0.145}] [expr {$y - 2.89}] [expr {[finger $nf [expr {$nf - 2}]] + 0.145}] [expr {$y - 2.66}]
    set x [finger $nf 1]
    if {$x_rail > 0} {set x [finger $nf [expr {$nf - 1}]]}
    rect metal1 [expr {$x - 0.2}] [expr {$y + 2.66}] [expr {$x + 0.2}] [expr {$y + 3.15}]
    via1 $x [expr {$y + 2.9}]
    track [expr {min($x, $x_rail) - 0.3}] [expr {max($x, $x_rail) + 0.3}] [expr {$y + 2.9}] 0.4
    via2 $x_rail [expr {$y + 2.9}]
}

# source and drain columns of a row onto two tracks, even columns below
proc columns {nf y} {
    for {set j 0} {$j <= $nf} {incr j} {
        via1 [column $nf $j] [expr {$y + ($j % 2 ? 1.2 : -1.2)}]
    }
    track [expr {[column $nf 1] - 0.25}] [expr {[column $nf [expr {$nf - 1}]] + 0.25}] [expr {$y + 1.2}]
    track [expr {[column $nf 0] - 0.25}] [expr {[column $nf $nf] + 0.25}] [expr {$y - 1.2}]
}

# guard ring sides to the vss rails
proc ring_to_vss {half y} {
    foreach side {-1 1} {
        via1 [expr {$side * $half}] [expr {$y - 2.5}]
        track [expr {min($side * $half, $side * 11.5) - 0.3}] [expr {max($side * $half, $side * 11.5) + 0.3}] [expr {$y - 2.5}] 0.4
        via2 [expr {$side * 11.5}] [expr {$y - 2.5}]
    }
}

device pair_core sky130_fd_pr__nfet_01v8 {w 5 l 0.15 nf 20 guard 1 viagl 100 viagr 100}
device pair_replica sky130_fd_pr__nfet_01v8 {w 5 l 0.15 nf 16 guard 1 viagl 100 viagr 100}
device pair_steer sky130_fd_pr__nfet_01v8 {w 5 l 0.15 nf 40 guard 1 viagl 100 viagr 100}
device pair_inverter_n sky130_fd_pr__nfet_01v8 {w 2 l 0.15 nf 1 guard 1 viagl 100 viagr 100}
device pair_inverter_p sky130_fd_pr__pfet_01v8 {w 4 l 0.15 nf 1 guard 1 viagl 100 viagr 100}

load pair
place pair_core 0 0
place pair_replica 0 -8
place pair_steer 0 -16
place pair_steer 0 -24
place pair_inverter_n -4 -31.5
place pair_inverter_p 4 -31.5

# pair row, units of two fingers around a shared drain
# a is xpairp (drainp, gaten) and b is xpairn (drainn, gatep), mirrored about x = 0
set pattern {a b b a b a a b}
set nf 20
for {set u 0} {$u < 8} {incr u} {
    set even [finger $nf [expr {2 + 2 * $u}]]
    set odd [finger $nf [expr {3 + 2 * $u}]]
    set drain [column $nf [expr {3 + 2 * $u}]]
    set y_gate [expr {[lindex $pattern $u] eq "a" ? 4.1 : 4.9}]
    set y_drain [expr {[lindex $pattern $u] eq "a" ? 1.5 : 0.0}]
    # at l 0.15 the generator puts the gate contacts of alternate fingers on opposite sides,
    # so a poly bridge over the drain joins the two fingers of a unit at the top contact
    rect poly [expr {$even - 0.075}] 2.61 $odd 2.94
    rect metal1 [expr {$odd - 0.115}] 2.66 [expr {$odd + 0.115}] [expr {$y_gate + 0.2}]
    via1 $odd $y_gate
    rect metal1 [expr {$even - 0.145}] -3.0 [expr {$even + 0.145}] -2.66
    via1 $drain $y_drain
}
foreach j {0 1 2 4 6 8 10 12 14 16 18 19 20} {
    via1 [column $nf $j] -1.5
}

# end dummies, gate, source and drain all on the source net
foreach {i top} {1 1 19 1 0 0 18 0} {
    set x [finger $nf $i]
    if {$top} {
        rect metal1 [expr {$x - 0.355}] 2.4 [expr {$x + 0.355}] 2.89
    } else {
        rect metal1 [expr {$x - 0.355}] -2.89 [expr {$x + 0.355}] -2.4
    }
}

track -6.8 [expr {[column $nf 17] + 0.25}] 1.5
track [expr {[column $nf 5] - 0.25}] 6.8 0.0
track [expr {[column $nf 0] - 0.25}] [expr {[column $nf 20] + 0.25}] -1.5
track -7.8 [expr {[finger $nf 15] + 0.2}] 4.1 0.4
track [expr {[finger $nf 3] - 0.2}] 7.8 4.9 0.4

# transformer pins on the top edge
foreach {net x y} {drainp -6.5 1.5 gaten -7.5 4.1 drainn 6.5 0.0 gatep 7.5 4.9} {
    rail $x [expr {$y - 0.3}] 6.0 0.5
    via2 $x $y
}
ring_to_vss 5.37 0

# replica row, drains on vtank, gates on vgate
columns 16 -8
gate_strap 16 -8 12.5
track [expr {[column 16 15] - 0.25}] 13.8 -6.8
via2 13.5 -6.8
ring_to_vss 4.41 -8

# steering rows, pair side above the replica side
columns 40 -16
gate_strap 40 -16 -12.5
ring_to_vss 10.17 -16
columns 40 -24
gate_strap 40 -24 -13.5
ring_to_vss 10.17 -24

# source, replica source and tail straps
rect metal3 -0.5 -14.8 0.5 -1.5
via2 0 -1.5
via2 0 -14.8
rect metal3 1.2 -22.8 2.2 -9.2
via2 1.7 -9.2
via2 1.7 -22.8
rect metal3 -2.2 -36.0 -1.2 -17.2
via2 -1.7 -17.2
via2 -1.7 -25.2

# steering inverter
set y -31.5
rect metal1 -4.145 [expr {$y - 1.5}] -3.855 [expr {$y - 1.16}]
rect metal1 3.855 [expr {$y - 2.5}] 4.145 [expr {$y - 2.205}]
foreach {x pad} {-4 1.16 4 2.205} {
    rect metal1 [expr {$x - 0.115}] [expr {$y + $pad}] [expr {$x + 0.115}] [expr {$y + 3.7}]
    via1 $x [expr {$y + 3.5}]
}
track -12.8 4.2 [expr {$y + 3.5}] 0.4
via2 -12.5 [expr {$y + 3.5}]
via1 -3.78 [expr {$y + 0.5}]
via1 4.22 [expr {$y + 0.5}]
track -13.8 4.45 [expr {$y + 0.5}] 0.4
via2 -13.5 [expr {$y + 0.5}]
via1 -4.22 [expr {$y - 0.5}]
via1 -4.79 [expr {$y - 0.5}]
track -11.8 -3.95 [expr {$y - 0.5}] 0.4
via2 -11.5 [expr {$y - 0.5}]
via1 3.78 [expr {$y - 1.0}]
via1 4.79 [expr {$y - 1.0}]
track 3.5 13.8 [expr {$y - 1.0}] 0.4
via2 13.5 [expr {$y - 1.0}]

# rails
rail -11.5 -36.0 -2.2
rail 11.5 -36.0 -2.2
track -11.8 11.8 -35.5 0.5
via2 -11.5 -35.5
via2 11.5 -35.5
rail 12.5 -36.0 -4.8
rail 13.5 -36.0 -6.5
rail -12.5 -36.0 -12.8
rail -13.5 [expr {$y + 0.2}] -20.8

# ports in schematic order, then probed nets
pin vss metal3 -11.5 -35.8 1
pin vtank metal3 13.5 -35.8 2
pin vgate metal3 12.5 -35.8 3
pin tail metal3 -1.7 -35.8 4
pin steer metal3 -12.5 -35.8 5
pin drainp metal3 -6.5 5.8 6
pin drainn metal3 6.5 5.8 7
pin gatep metal3 7.5 5.8 8
pin gaten metal3 -7.5 5.8 9
pin source metal3 0 -8.0 0
pin dummy metal3 1.7 -16.0 0
pin steerb metal3 -13.5 -25.0 0

gds write pair
quit -noprompt
