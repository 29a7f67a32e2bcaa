proc device {name type params} {
    load $name
    box values 0 0 0 0
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] $params]
}

proc place {name x y {flip 0}} {
    box values 0 0 0 0
    if {$flip} {
        getcell $name h child 0 0 parent ${x}um ${y}um
    } else {
        getcell $name child 0 0 parent ${x}um ${y}um
    }
}

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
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

proc track {x1 x2 y {width 0.3}} {rect metal2 $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]}
proc rail {x y1 y2 {width 0.6}} {rect metal3 [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2}

proc pin {name layer x y index} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    if {$index > 0} {port make $index}
}

# each half is drawn for x > 0 and mirrored by side
set side 1
proc at {x} {expr {$::side * $x}}
proc half_place {name x y {flip 0}} {place $name [at $x] $y [expr {$flip ^ ($::side < 0)}]}
proc half_rect {layer x1 y1 x2 y2} {rect $layer [at $x1] $y1 [at $x2] $y2}
proc half_via1 {x y} {via1 [at $x] $y}
proc half_via2 {x y} {via2 [at $x] $y}
proc half_track {x1 x2 y {width 0.3}} {
    half_rect metal2 [expr {min($x1, $x2) - 0.2}] [expr {$y - $width / 2}] [expr {max($x1, $x2) + 0.2}] [expr {$y + $width / 2}]
}
proc half_rail {x y1 y2 {width 0.6}} {rail [at $x] $y1 $y2 $width}

# nfets: one finger and a dummy, pfets: two fingers between two dummies
# drain columns carry metal1 only under their via, to keep the inverter outputs light
device buffer_n1 sky130_fd_pr__nfet_01v8_lvt {w 3 l 0.15 nf 2 guard 1 viagl 100 viagr 100 viadrn +10}
device buffer_p1 sky130_fd_pr__pfet_01v8_lvt {w 6 l 0.35 nf 4 guard 1 botc 0 viagl 100 viagr 100 viadrn +10}
device buffer_n2 sky130_fd_pr__nfet_01v8_lvt {w 4 l 0.15 nf 2 guard 1 viagl 100 viagr 100 viadrn +10}
device buffer_p2 sky130_fd_pr__pfet_01v8_lvt {w 8 l 0.35 nf 4 guard 1 botc 0 viagl 100 viagr 100 viadrn 10}
device buffer_resistor sky130_fd_pr__res_high_po_0p35 {w 0.35 l 20 guard 1 viagl 100}
device buffer_cap sky130_fd_pr__cap_mim_m3_1 {w 10 l 10}

cellname create buffer
load buffer

# columns, from the centre line out: vss rail, feedback resistor, nfets, pfets, vtank rail
set x_resistor 1.8
set x_n [expr {$x_resistor + 2.51}]
set x_p [expr {$x_n + 3.675}]
set x_vtank [expr {$x_p + 2.615}]
set x_gap [expr {$x_n + 1.44}]
set x_cap 6.93

# rows, first stage drains at the foot and second stage gates at the head
set y_first 0.0
set y_second -9.23
set y_drain_first [expr {$y_first - 2.4}]
set y_gate_first [expr {$y_first + 3.32}]
set y_drain_second [expr {$y_second + 0.25}]
set y_gate_second [expr {$y_second + 4.32}]
set y_resistor [expr {$y_gate_second + 10.3}]
set y_cap [expr {$y_first + 10.6}]
set y_top [expr {$y_resistor + 12.855}]
set y_bar [expr {$y_second - 5.6}]
set y_bottom [expr {$y_bar - 0.5}]

# nfet: dummy finger on the centre side, drain column toward the pfet
# the dummy's gate, its outer column and the source are tied to the guard ring
proc nfet {name x y height y_drain} {
    half_place $name $x $y
    half_rect metal1 [expr {$x - 1.165}] [expr {$y - $height - 0.39}] [expr {$x + 0.115}] [expr {$y - $height + 0.2}]
    half_via1 [expr {$x + 0.48}] $y_drain
    half_via1 [expr {$x - 1.05}] $y
    half_track 0 [expr {$x - 1.05}] $y
    half_via2 0 $y
}

# pfet: dummy fingers at both ends, gate contacts at the top only
# the dummies' gates go to the ring there, and their outer columns to the ring beside the drain via
proc pfet {name x y height y_drain y_bridge} {
    global x_vtank
    half_place $name $x $y
    set pad [expr {$y + $height + 0.32}]
    foreach sign {-1 1} {
        half_rect metal1 [expr {$x + $sign * 1.965}] [expr {$pad - 0.115}] [expr {$x + $sign * 0.805}] [expr {$pad + 0.115}]
        half_rect metal1 [expr {$x + $sign * 1.965}] [expr {$y_bridge - 0.15}] [expr {$x + $sign * 0.525}] [expr {$y_bridge + 0.15}]
    }
    half_rect metal1 [expr {$x - 0.475}] [expr {$pad - 0.115}] [expr {$x + 0.475}] [expr {$pad + 0.115}]
    half_via1 [expr {$x - 0.345}] $pad
    half_via1 $x $y_drain
    half_via1 [expr {$x + 1.85}] $y
    half_track [expr {$x + 1.85}] $x_vtank $y
    half_via2 $x_vtank $y
}

proc half {} {
    global x_resistor x_n x_p x_vtank x_gap x_cap
    global y_first y_second y_drain_first y_gate_first y_drain_second y_gate_second y_resistor y_cap y_top y_bar y_bottom

    # first stage
    nfet buffer_n1 $x_n [expr {$y_first - 1.5}] 1.5 $y_drain_first
    pfet buffer_p1 $x_p $y_first 3.0 $y_drain_first [expr {$y_first - 2.75}]
    half_track [expr {$x_n + 0.48}] $x_p $y_drain_first 0.2
    half_rect metal1 [expr {$x_n + 0.095}] [expr {$y_first + 0.16}] [expr {$x_n + 0.385}] [expr {$y_gate_first + 0.165}]
    half_via1 [expr {$x_n + 0.24}] $y_gate_first
    half_track [expr {$x_n + 0.24}] [expr {$x_p - 0.345}] $y_gate_first 0.2

    # second stage
    nfet buffer_n2 $x_n [expr {$y_second + 2.0}] 2.0 $y_drain_second
    pfet buffer_p2 $x_p $y_second 4.0 $y_drain_second [expr {$y_second - 0.2}]
    half_track [expr {$x_n + 0.48}] $x_p $y_drain_second 0.2
    half_via1 [expr {$x_n + 0.24}] $y_gate_second
    half_track $x_resistor [expr {$x_p - 0.345}] $y_gate_second 0.2

    # one well for both pfets
    half_rect nwell [expr {$x_p - 2.115}] [expr {$y_first - 3.9}] [expr {$x_p + 2.115}] [expr {$y_second + 4.9}]

    # first stage output down to the second stage gates
    half_rect metal2 [expr {$x_n + 0.38}] $y_gate_second [expr {$x_n + 0.58}] $y_drain_first

    # coupling capacitor, bottom plate rim toward the centre, top plate up to the input edge
    half_place buffer_cap $x_cap $y_cap 1
    half_rect metal4 [expr {$x_cap - 1.0}] [expr {$y_cap + 4.5}] [expr {$x_cap + 1.0}] $y_top

    # gate node: capacitor bottom plate down to the first gate track
    half_rail $x_gap [expr {$y_gate_first - 0.2}] [expr {$y_cap - 5.0}] 0.4
    half_via2 $x_gap $y_gate_first

    # feedback resistor, bottom end on the second gate track and top end on the capacitor rim
    half_place buffer_resistor $x_resistor $y_resistor
    half_via1 $x_resistor $y_gate_second
    half_via1 $x_resistor [expr {$y_resistor + 10.3}]
    half_track $x_resistor $x_resistor [expr {$y_resistor + 9.8}] 1.3
    half_via2 $x_resistor [expr {$y_resistor + 9.3}]
    half_via1 [expr {$x_resistor - 0.74}] [expr {$y_first - 1.5}]

    # output down to the divider edge
    half_via2 $x_gap $y_drain_second
    half_rail $x_gap $y_bottom [expr {$y_drain_second + 0.2}] 0.3

    # rails
    half_rail 0 $y_bottom [expr {$y_first - 1.2}] 1.0
    half_rail $x_vtank $y_bottom [expr {$y_first + 0.3}]
    half_via2 $x_vtank $y_bar
}

set side -1
half
set side 1
half
track [expr {-$x_vtank - 0.3}] [expr {$x_vtank + 0.3}] $y_bar 0.5

# ports in schematic order, then probed nets
pin vtank metal3 $x_vtank [expr {$y_bottom + 0.2}] 1
pin vss metal3 0 [expr {$y_bottom + 0.2}] 2
pin inp metal4 [expr {-$x_cap}] [expr {$y_top - 0.2}] 3
pin inn metal4 $x_cap [expr {$y_top - 0.2}] 4
pin outp metal3 [expr {-$x_gap}] [expr {$y_bottom + 0.2}] 5
pin outn metal3 $x_gap [expr {$y_bottom + 0.2}] 6
pin gp metal3 [expr {-$x_gap}] [expr {$y_gate_first + 1.0}] 0
pin gn metal3 $x_gap [expr {$y_gate_first + 1.0}] 0
pin ap metal2 [expr {-$x_n - 0.48}] [expr {$y_gate_second + 1.0}] 0
pin an metal2 [expr {$x_n + 0.48}] [expr {$y_gate_second + 1.0}] 0

gds write buffer
quit -noprompt
