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

proc via4 {x y} {
    rect metal5 [expr {$x - 0.71}] [expr {$y - 0.71}] [expr {$x + 0.71}] [expr {$y + 0.71}]
    rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
}

proc track {x1 x2 y {width 0.4}} {
    rect metal2 [expr {min($x1, $x2) - 0.2}] [expr {$y - $width / 2}] [expr {max($x1, $x2) + 0.2}] [expr {$y + $width / 2}]
}
proc rail {x y1 y2 {width 0.4}} {rect metal3 [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2}

proc pin {name layer x y index} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    if {$index > 0} {port make $index}
}

# switch fingers of 6 um at l 0.15, centred on x = 0
proc finger {nf i} {expr {($i - ($nf - 1) / 2.0) * 0.48}}
proc column {nf j} {expr {($j - $nf / 2.0) * 0.48}}

set unit 5.5
set half [expr {$unit / 2}]
device bank_unit sky130_fd_pr__cap_mim_m3_1 [list w $unit l $unit]
device bank_plate sky130_fd_pr__cap_mim_m3_1 {w 24.8 l 27}
foreach bit {0 1 2 3 4} {
    device bank_switch$bit sky130_fd_pr__nfet_01v8 [list w 6 l 0.15 nf [expr {2 << $bit}] guard 1 viagl 100 viagr 100]
}
device bank_resistor sky130_fd_pr__res_high_po_0p35 {w 0.35 l 53 guard 1 viagl 100}
# a lone bottom gate contact is under the metal1 minimum area, so the drivers have none
device bank_driver_n sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15 nf 1 guard 1 botc 0 viagl 100 viagr 100}
device bank_driver_p sky130_fd_pr__pfet_01v8 {w 0.84 l 0.15 nf 1 guard 1 botc 0 viagl 100 viagr 100}

# the kit's SRAM library has a cell named bank on magic's search path,
# so the cell is created in memory first and load never reads that one
cellname create bank
load bank

# unit arrays
# rows 1 to 8 and columns 1 to 4 hold the units, the rest is the dummy ring
# bits 1 to 4 are point-symmetric about the array centre, and d is the dummy paired with bit 0
# the pitches hold 1.34 um from each MIM to the next unit's bottom plate (capm.11), which is
# exact across, so they follow the unit size and must not shrink
set pitch_x [expr {$unit + 3.0}]
set pitch_y [expr {$unit + 1.6}]
set x_first [expr {$half + 10.0}]
set pattern {
    {}
    {4 3 4 3}
    {3 4 2 4}
    {4 2 4 d}
    {3 4 1 4}
    {4 1 4 3}
    {0 4 2 4}
    {4 2 4 3}
    {3 4 3 4}
}
proc unit_x {column} {expr {$::x_first + $column * $::pitch_x}}
# bit 4 takes the centre pair and bit 0 the outer one, because the long coupling between
# the centre p and n buses is slight against sixteen units but took 5% off the lsb step
proc bus_x {bit} {lindex {7.4 2.6 4.2 5.8 1.0} $bit}
proc track_y {row bit} {expr {-$row * $::pitch_y + [lindex {0 -1 1 -2 2} $bit]}}

foreach side {-1 1} {
    set flip [expr {$side < 0}]
    for {set row 0} {$row < 10} {incr row} {
        set y [expr {-$row * $pitch_y}]
        for {set column 0} {$column < 6} {incr column} {
            set x [unit_x $column]
            place bank_unit [expr {$side * $x}] $y $flip
            set bit d
            if {$row > 0 && $row < 9 && $column > 0 && $column < 5} {
                set bit [lindex $pattern $row [expr {$column - 1}]]
            }
            if {$bit eq "d"} {
                # dummy shorted to its own bottom plate
                rect metal4 [expr {$side * ($x + $half - 1.0)}] [expr {$y - 2.0}] [expr {$side * ($x + $half + 0.5)}] [expr {$y + 2.0}]
                continue
            }
            set y_track [track_y $row $bit]
            via2 [expr {$side * ($x + $half - 0.15)}] $y_track
            track [expr {$side * ($x + $half - 0.15)}] [expr {$side * [bus_x $bit]}] $y_track
            via2 [expr {$side * [bus_x $bit]}] $y_track
        }
    }

    # dummy ring and the spare dummy on one bottom-plate net
    foreach row {0 9} {
        for {set column 0} {$column < 5} {incr column} {
            rect metal3 [expr {$side * ([unit_x $column] + $half + 0.8)}] [expr {-$row * $pitch_y - 2.0}] \
                [expr {$side * ([unit_x [expr {$column + 1}]] - $half - 0.8)}] [expr {-$row * $pitch_y + 2.0}]
        }
    }
    foreach column {0 5} {
        for {set row 0} {$row < 9} {incr row} {
            rect metal3 [expr {$side * ([unit_x $column] - 2.0)}] [expr {-$row * $pitch_y - $half - 0.1}] \
                [expr {$side * ([unit_x $column] + 2.0)}] [expr {-($row + 1) * $pitch_y + $half + 0.1}]
        }
    }
    rect metal3 [expr {$side * ([unit_x 4] + $half + 0.8)}] [expr {-3 * $pitch_y - 2.0}] \
        [expr {$side * ([unit_x 5] - $half - 0.8)}] [expr {-3 * $pitch_y + 2.0}]

    # top plates joined down each column on metal4, then up to metal5 between rows
    # a via4 drawn on the top plate itself replaces magic's cap contact there, so the vias sit in the gaps
    for {set column 1} {$column < 5} {incr column} {
        set x [expr {[unit_x $column] - 0.73}]
        for {set row 1} {$row < 8} {incr row} {
            if {"d" in [list [lindex $pattern $row [expr {$column - 1}]] [lindex $pattern [expr {$row + 1}] [expr {$column - 1}]]]} {
                continue
            }
            set y [expr {-$row * $pitch_y}]
            rect metal4 [expr {$side * ($x - 1.75)}] [expr {$y - $half + 0.2}] [expr {$side * ($x + 1.75)}] [expr {$y - $pitch_y + $half - 0.2}]
            via4 [expr {$side * $x}] [expr {$y - $pitch_y / 2}]
        }
        rect metal5 [expr {$side * ($x - 1.5)}] [expr {-7.5 * $pitch_y - 0.8}] [expr {$side * ($x + 1.5)}] 6.0
    }

    # fixed plates beside the array, top plates joined on metal4 across the gaps
    set x_fixed [expr {[unit_x 5] + $half + 16.6}]
    foreach {cell x y} {bank_plate 1.1 -10.9 bank_plate 1.1 -39.44} {
        place $cell [expr {$side * ($x_fixed + $x)}] $y $flip
        via2 [expr {$side * ($x_fixed + 13.35)}] $y
    }
    rect metal4 [expr {$side * ($x_fixed - 13)}] -26.14 [expr {$side * ($x_fixed + 12)}] -24.2
    rect metal4 [expr {$side * ($x_fixed - 13)}] 2.4 [expr {$side * ($x_fixed + 12)}] 4.0
    foreach dx {-10 -5 0 5 10} {
        via4 [expr {$side * ($x_fixed + $dx)}] 3.3
    }
    rect metal5 [expr {$side * ([unit_x 1] - 2.23)}] 4.0 [expr {$side * ($x_fixed - 13.7)}] 6.0
    rect metal5 [expr {$side * ($x_fixed - 13.7)}] 2.5 [expr {$side * ($x_fixed + 12.7)}] 6.0

    # fixed bottom plates to vss on metal2
    rect metal2 [expr {$side * ($x_fixed + 13.1)}] -67.25 [expr {$side * ($x_fixed + 13.6)}] -10.9
    track [expr {$side * ($x_fixed + 13.35)}] [expr {$side * 12}] -67.0 0.5
    via2 [expr {$side * 12}] -67.0

    # vss rails from the dummy ring down to the drivers
    rail [expr {$side * 12}] [expr {-9 * $pitch_y}] -176.25 0.6
    via2 [expr {$side * 12}] -176.0
}

# bit buses in the channel, each from its highest row
# the buses are spread over the channel and stop at their own highest row to keep the coupling between bits low
foreach {bit row} {0 6 1 4 2 2 3 1 4 1} {
    set top [expr {[track_y $row $bit] + 0.3}]
    set bottom [expr {-142.5 + 26.2 + 0.5 * $bit}]
    rail [expr {-[bus_x $bit]}] $bottom $top 0.6
    rail [bus_x $bit] $bottom $top 0.6
}

# switches, bit 4 nearest the array
# at l 0.15 the generator puts alternate fingers' gate contacts on opposite sides,
# so poly and metal1 straps along both ends join every finger
proc gate_x {bit} {expr {-13.5 - 0.9 * $bit}}
foreach bit {4 3 2 1 0} {
    set y [expr {-72.0 - (4 - $bit) * 9.0}]
    set nf [expr {2 << $bit}]
    place bank_switch$bit 0 $y
    rect poly [expr {[finger $nf 0] - 0.075}] [expr {$y + 3.11}] [expr {[finger $nf [expr {$nf - 1}]] + 0.075}] [expr {$y + 3.44}]
    rect poly [expr {[finger $nf 0] - 0.075}] [expr {$y - 3.44}] [expr {[finger $nf [expr {$nf - 1}]] + 0.075}] [expr {$y - 3.11}]
    rect metal1 [expr {[finger $nf 0] - 0.145}] [expr {$y + 3.16}] [expr {[finger $nf [expr {$nf - 1}]] + 0.145}] [expr {$y + 3.39}]
    rect metal1 [expr {[finger $nf 0] - 0.145}] [expr {$y - 3.39}] [expr {[finger $nf [expr {$nf - 1}]] + 0.145}] [expr {$y - 3.16}]
    set x [finger $nf 1]
    rect metal1 [expr {$x - 0.2}] [expr {$y + 3.16}] [expr {$x + 0.2}] [expr {$y + 3.65}]
    via1 $x [expr {$y + 3.4}]
    track $x [gate_x $bit] [expr {$y + 3.4}]
    via2 [gate_x $bit] [expr {$y + 3.4}]

    # odd columns to bitp, even columns to bitn
    for {set j 0} {$j <= $nf} {incr j} {
        via1 [column $nf $j] [expr {$y + ($j % 2 ? 1.2 : -1.2)}]
    }
    track [expr {min([column $nf 1], -[bus_x $bit])}] [column $nf [expr {$nf - 1}]] [expr {$y + 1.2}] 0.5
    track [column $nf 0] [expr {max([column $nf $nf], [bus_x $bit])}] [expr {$y - 1.2}] 0.5
    via2 [expr {-[bus_x $bit]}] [expr {$y + 1.2}]
    via2 [bus_x $bit] [expr {$y - 1.2}]

    set ring [expr {$nf * 0.24 + 0.57}]
    foreach side {-1 1} {
        via1 [expr {$side * $ring}] [expr {$y - 2.5}]
        track [expr {$side * $ring}] [expr {$side * 12}] [expr {$y - 2.5}]
        via2 [expr {$side * 12}] [expr {$y - 2.5}]
    }
}

# off-state bias resistors, bitp and bitn at the top ends and offbias at the bottom ends
set y_resistor -142.5
proc resistor_x {bit} {expr {1.6 + 3.0 * $bit}}
proc driver_x {bit} {expr {-20.8 + 9.0 * $bit}}
foreach bit {0 1 2 3 4} {
    set y_top [expr {$y_resistor + 26.5 + 0.5 * $bit}]
    set y_bottom [expr {$y_resistor - 26.5 - 0.5 * $bit}]
    foreach side {-1 1} {
        set x [expr {$side * [resistor_x $bit]}]
        place bank_resistor $x $y_resistor
        via1 $x $y_top
        rect metal1 [expr {$x - 0.13}] [expr {$y_resistor + 26.3}] [expr {$x + 0.13}] [expr {$y_resistor + 28.7}]
        track $x [expr {$side * [bus_x $bit]}] $y_top 0.26
        via2 [expr {$side * [bus_x $bit]}] $y_top
        via1 $x $y_bottom
        rect metal1 [expr {$x - 0.13}] [expr {$y_resistor - 28.7}] [expr {$x + 0.13}] [expr {$y_resistor - 26.3}]
        via1 [expr {$x - 0.74}] $y_resistor
    }
    set x_offbias [expr {[driver_x $bit] + 0.8}]
    track [expr {min(-[resistor_x $bit], $x_offbias)}] [expr {max([resistor_x $bit], $x_offbias)}] $y_bottom 0.26
    via2 $x_offbias $y_bottom
    rail $x_offbias [expr {$y_bottom + 0.2}] [expr {-189.3 - 0.36}]
}
track -15.0 15.0 $y_resistor 0.26
via2 -12 $y_resistor
via2 12 $y_resistor

# gate buses down to the driver columns
foreach bit {0 1 2 3 4} {
    set y_jog [expr {-172.5 - 0.6 * $bit}]
    set x_gate [expr {[driver_x $bit] + 2.4}]
    rail [gate_x $bit] [expr {$y_jog - 0.2}] [expr {-72.0 - (4 - $bit) * 9.0 + 3.6}] 0.6
    via2 [gate_x $bit] $y_jog
    track [gate_x $bit] $x_gate $y_jog
    via2 $x_gate $y_jog
    rail $x_gate [expr {$y_jog + 0.2}] [expr {-180.5 - 0.36}]
}
track [expr {[driver_x 0] - 2.0}] [expr {[driver_x 4] - 2.0}] -176.0 0.5

# drivers, one column a bit: gate inverter, code inverter, off-state bias inverter
# input track at y + 0.52 and output track at y - 0.16, sources tied to the guard rings
proc inverter {x y supply input output} {
    place bank_driver_n $x $y
    place bank_driver_p [expr {$x + 3.2}] $y
    rect metal1 [expr {$x - 0.8}] [expr {$y - 0.225}] [expr {$x - 0.2}] [expr {$y - 0.085}]
    rect metal1 [expr {$x + 3.4}] [expr {$y - 0.25}] [expr {$x + 4.0}] [expr {$y - 0.11}]
    via1 $x [expr {$y + 0.4}]
    via1 [expr {$x + 3.2}] [expr {$y + 0.62}]
    track [expr {min($x, $input)}] [expr {max($x + 3.2, $input)}] [expr {$y + 0.52}] 0.5
    via2 $input [expr {$y + 0.52}]
    via1 [expr {$x + 0.22}] [expr {$y - 0.155}]
    via1 [expr {$x + 2.98}] [expr {$y - 0.18}]
    track [expr {$x + 0.22}] [expr {$x + 2.98}] [expr {$y - 0.16}] 0.3
    via2 $output [expr {$y - 0.16}]
    via1 [expr {$x - 0.79}] [expr {$y - 0.65}]
    track [expr {$x - 2.0}] [expr {$x - 0.79}] [expr {$y - 0.65}] 0.3
    via2 [expr {$x - 2.0}] [expr {$y - 0.65}]
    via1 [expr {$x + 3.99}] [expr {$y - 0.8}]
    track [expr {$x + 3.99}] $supply [expr {$y - 0.8}] 0.3
    via2 $supply [expr {$y - 0.8}]
}

set y_gate -180.5
set y_code -184.9
set y_bias -189.3
foreach bit {0 1 2 3 4} {
    set x [driver_x $bit]
    inverter $x $y_gate [expr {$x + 5.0}] [expr {$x + 1.6}] [expr {$x + 2.4}]
    inverter $x $y_code [expr {$x + 5.0}] [expr {$x - 1.2}] [expr {$x + 1.6}]
    inverter $x $y_bias [expr {$x + 5.8}] [expr {$x - 1.2}] [expr {$x + 0.8}]
    via2 [expr {$x - 2.0}] -176.0
    rail [expr {$x - 2.0}] -176.2 [expr {$y_bias - 0.85}]
    rail [expr {$x + 1.6}] [expr {$y_code - 0.36}] [expr {$y_gate + 0.72}]
    rail [expr {$x - 1.2}] -195.2 [expr {$y_code + 0.72}]
    rail [expr {$x + 5.0}] -192.7 [expr {$y_gate - 0.6}]
    rail [expr {$x + 5.8}] -193.7 [expr {$y_bias - 0.6}]
    via2 [expr {$x + 5.0}] -192.5
    via2 [expr {$x + 5.8}] -193.5
}
track [expr {[driver_x 0] + 5.0}] [expr {[driver_x 4] + 5.0}] -192.5 0.5
track [expr {[driver_x 0] + 5.8}] [expr {[driver_x 4] + 5.8}] -193.5 0.5

# ports in schematic order, then probed nets
pin vss metal3 -12 -100.0 1
pin vtank metal3 [expr {[driver_x 0] + 5.0}] -192.5 2
pin vref metal3 [expr {[driver_x 0] + 5.8}] -193.5 3
pin tankp metal5 [expr {-$x_fixed - 5.5}] 5.0 4
pin tankn metal5 [expr {$x_fixed + 5.5}] 5.0 5
foreach bit {0 1 2 3 4} {
    pin code$bit metal3 [expr {[driver_x $bit] - 1.2}] -195.0 [expr {6 + $bit}]
}
foreach bit {0 1 2 3 4} {
    pin bitp$bit metal3 [expr {-[bus_x $bit]}] -66.0 0
    pin bitn$bit metal3 [bus_x $bit] -66.0 0
    pin gate$bit metal3 [gate_x $bit] [expr {-172.5 - 0.6 * $bit + 1.0}] 0
}

gds write bank
quit -noprompt
