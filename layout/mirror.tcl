proc device {name type params} {
    load $name
    box values 0 0 0 0
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] $params]
}

proc place {name x y {orientation ""}} {
    box values 0 0 0 0
    if {$orientation eq ""} {
        getcell $name child 0 0 parent ${x}um ${y}um
    } else {
        getcell $name $orientation child 0 0 parent ${x}um ${y}um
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

proc via3 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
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

# finger and column centres of a device of nf fingers at pitch centred on x
proc finger {x nf pitch i} {expr {$x + ($i - ($nf - 1) / 2.0) * $pitch}}
proc column {x nf pitch j} {expr {$x + ($j - $nf / 2.0) * $pitch}}

device mirror_tail_left sky130_fd_pr__nfet_01v8 {w 3 l 0.4 nf 48 guard 1 viagl 100 viagr 100}
device mirror_diode sky130_fd_pr__nfet_01v8 {w 3 l 0.4 nf 5 guard 1 viagl 100 viagr 100}
device mirror_tail_right sky130_fd_pr__nfet_01v8 {w 3 l 0.4 nf 49 guard 1 viagl 100 viagr 100}
device mirror_hold sky130_fd_pr__cap_mim_m3_1 {w 70 l 70}
device mirror_filter sky130_fd_pr__res_high_po_0p35 {w 0.35 l 75 guard 1 viagl 100}
device mirror_bypass_n sky130_fd_pr__nfet_01v8_lvt {w 5 l 0.15 nf 6 guard 1 viagl 100 viagr 100}
device mirror_bypass_p sky130_fd_pr__pfet_01v8_lvt {w 10 l 0.35 nf 6 guard 1 viagl 100 viagr 100}

cellname create mirror
load mirror

# hold capacitors, bottom plates abutted on one vss plate
set pitch_cap 71.86
foreach k {0 1 2} {
    place mirror_hold [expr {$k * $pitch_cap}] 0
}

# top plates joined on metal4 above the caps, clear of each cap's bottom-plate contact strip
foreach k {0 1 2} {
    set x [expr {$k * $pitch_cap}]
    rect metal4 [expr {$x - 35.535}] 34.0 [expr {$x + 34.075}] 37.0
}
rect metal4 -35.535 35.6 [expr {2 * $pitch_cap + 34.075}] 37.0

# mirror row
# a run of an odd number of diode fingers ends on a drain, so the diode cannot share a diffusion
# with the tail, and the row is three diffusions in guard rings that share their sides
set pitch 0.69
set y_row 39.5
proc ring {nf} {expr {$nf * $::pitch / 2 + 0.57}}
set x_diode $pitch_cap
set x_left [expr {$x_diode - [ring 5] - [ring 48]}]
set x_right [expr {$x_diode + [ring 5] + [ring 49]}]
place mirror_tail_left $x_left $y_row
place mirror_diode $x_diode $y_row
place mirror_tail_right $x_right $y_row

# gate pads joined along both ends of the fingers, since a lone pad is under the metal1 minimum area
proc pad_strap {x nf first last} {
    foreach side {-1 1} {
        rect metal1 [expr {[finger $x $nf $::pitch $first] - 0.18}] [expr {$::y_row + $side * 1.66}] \
            [expr {[finger $x $nf $::pitch $last] + 0.18}] [expr {$::y_row + $side * 1.89}]
    }
}

# end dummy's gate to its outer column
proc dummy_tie {x nf i j} {
    set x_finger [finger $x $nf $::pitch $i]
    set x_column [column $x $nf $::pitch $j]
    foreach side {-1 1} {
        rect metal1 [expr {$x_column - 0.115}] [expr {$::y_row + $side * 1.4}] [expr {$x_column + 0.115}] [expr {$::y_row + $side * 1.89}]
        rect metal1 [expr {min($x_finger - 0.18, $x_column - 0.115)}] [expr {$::y_row + $side * 1.66}] \
            [expr {max($x_finger + 0.18, $x_column + 0.115)}] [expr {$::y_row + $side * 1.89}]
    }
}

# tail rows, vss columns to the lower track and tail columns to the upper one
# the right row holds the odd finger, so its outer dummy sits on tail
set y_low [expr {$y_row - 0.5}]
set y_high [expr {$y_row + 0.5}]
foreach {x nf} [list $x_left 48 $x_right 49] {
    for {set j 0} {$j <= $nf} {incr j} {
        set x_column [column $x $nf $pitch $j]
        if {$j == 0 || ($j % 2 && $j < $nf) || ($j == $nf && $nf % 2 == 0)} {
            via1 $x_column $y_low
            via2 $x_column [expr {$y_row - 1.1}]
        } else {
            via1 $x_column $y_high
            via2 $x_column [expr {$y_row + 1.1}]
            set last $j
        }
    }
    track [column $x $nf $pitch 2] [column $x $nf $pitch $last] [expr {$y_row + 0.85}] 1.3
    dummy_tie $x $nf 0 0
    dummy_tie $x $nf [expr {$nf - 1}] $nf
}
pad_strap $x_left 48 1 46
pad_strap $x_right 49 1 47

# diode, drains and the right dummy joined to its gate strap
foreach j {0 1 3} {
    via1 [column $x_diode 5 $pitch $j] $y_low
    via2 [column $x_diode 5 $pitch $j] [expr {$y_row - 1.1}]
}
dummy_tie $x_diode 5 0 0
pad_strap $x_diode 5 1 4
rect metal1 [finger $x_diode 5 $pitch 4] [expr {$y_row + 1.66}] \
    [expr {[column $x_diode 5 $pitch 5] + 0.115}] [expr {$y_row + 1.89}]
foreach j {2 4 5} {
    set x_column [column $x_diode 5 $pitch $j]
    rect metal1 [expr {$x_column - 0.115}] [expr {$y_row + 1.4}] [expr {$x_column + 0.115}] [expr {$y_row + 1.89}]
}

# vss track along the row, tied to every guard ring side
set ring_left [expr {$x_left - [ring 48]}]
set ring_right [expr {$x_right + [ring 49]}]
track $ring_left $ring_right [expr {$y_row - 0.85}] 1.3
foreach x [list $ring_left [expr {$x_diode - [ring 5]}] [expr {$x_diode + [ring 5]}] $ring_right] {
    via1 $x [expr {$y_row - 0.85}]
}

# vss plate under the row, part of the capacitors' bottom plate
rect metal3 [expr {$ring_left - 0.5}] 34.9 [expr {$ring_right + 0.5}] [expr {$y_row - 0.2}]

# tail strap over both tail tracks, out to the right
# 1.3 um of metal3 carries the 3.1 mA at about a third of its current limit, and the metal2 tracks
# below carry half of it each at under half of theirs
set x_tail [expr {$ring_right + 5.0}]
rect metal3 [column $x_left 48 $pitch 2] [expr {$y_row + 0.2}] [expr {$x_tail + 0.5}] [expr {$y_row + 1.5}]

# filter resistor above the row, filtered at the left end and itail at the right
set x_filter 69.5
set y_filter 50.0
set x_junction [expr {$x_filter - 37.8}]
set x_end [expr {$x_filter + 38.5}]
place mirror_filter $x_filter $y_filter 90

# filtered gates on one metal2 track above the row
set y_filtered [expr {$y_row + 1.85}]
foreach {x nf last} [list $x_left 48 46 $x_right 49 47] {
    for {set i 1} {$i <= $last} {incr i 4} {
        via1 [finger $x $nf $pitch $i] $y_filtered
    }
    via1 [finger $x $nf $pitch $last] $y_filtered
}
track $x_junction [finger $x_right 49 $pitch 47] $y_filtered 0.3

# diode gate up to the itail track
set y_itail [expr {$y_row + 4.25}]
rect metal1 [expr {$x_diode - 0.18}] [expr {$y_row + 1.66}] [expr {$x_diode + 0.18}] [expr {$y_itail + 0.2}]
via1 $x_diode $y_itail

# bypass transmission gate, itail on odd columns above and filtered on even columns below
set y_gate [expr {$y_filtered + 1.2}]
set x_bypass_n 14.0
set x_bypass_p 21.0
place mirror_bypass_n $x_bypass_n $y_gate
place mirror_bypass_p $x_bypass_p $y_gate
foreach {x column_pitch} [list $x_bypass_n 0.48 $x_bypass_p 0.64] {
    for {set j 0} {$j <= 6} {incr j} {
        via1 [column $x 6 $column_pitch $j] [expr {$y_gate + ($j % 2 ? 1.2 : -1.2)}]
    }
}
track [column $x_bypass_n 6 0.48 0] $x_junction $y_filtered 0.5
track [column $x_bypass_n 6 0.48 1] $x_end $y_itail 0.5

# nfet gates
# at l 0.15 the contacts alternate sides, so poly straps at both ends join the fingers
set nf 6
set first [finger $x_bypass_n $nf 0.48 0]
set last [finger $x_bypass_n $nf 0.48 5]
rect poly [expr {$first - 0.075}] [expr {$y_gate + 2.61}] [expr {$last + 0.075}] [expr {$y_gate + 2.94}]
rect poly [expr {$first - 0.075}] [expr {$y_gate - 2.94}] [expr {$last + 0.075}] [expr {$y_gate - 2.61}]
rect metal1 [expr {[finger $x_bypass_n $nf 0.48 1] - 0.145}] [expr {$y_gate + 2.66}] [expr {$last + 0.145}] [expr {$y_gate + 2.89}]
rect metal1 [expr {$first - 0.145}] [expr {$y_gate - 2.89}] [expr {[finger $x_bypass_n $nf 0.48 4] + 0.145}] [expr {$y_gate - 2.66}]
set y_precharge [expr {$y_gate + 2.9}]
rect metal1 [expr {$last - 0.2}] [expr {$y_gate + 2.66}] [expr {$last + 0.2}] [expr {$y_gate + 3.15}]
via1 $last $y_precharge
track 3.0 $last $y_precharge

# pfet gates
set first [finger $x_bypass_p $nf 0.64 0]
set last [finger $x_bypass_p $nf 0.64 5]
foreach side {-1 1} {
    rect metal1 [expr {$first - 0.155}] [expr {$y_gate + $side * 5.205}] [expr {$last + 0.155}] [expr {$y_gate + $side * 5.435}]
}
set y_ready [expr {$y_gate + 5.5}]
rect metal1 [expr {$first - 0.2}] [expr {$y_gate + 5.205}] [expr {$first + 0.2}] [expr {$y_gate + 5.75}]
via1 $first $y_ready
track 3.0 $first $y_ready

# guard rings, the nfet's to the vss column and the pfet's well to vdd
set x_vss 8.0
rect metal3 [expr {$x_vss - 0.5}] 34.9 [expr {$x_vss + 0.5}] 51.0
via1 [expr {$x_bypass_n - 2.01}] $y_gate
track $x_vss [expr {$x_bypass_n - 2.01}] $y_gate
via2 $x_vss $y_gate
set x_vdd [expr {$x_bypass_p + 2.49}]
via1 $x_vdd $y_gate
track $x_vdd [expr {$x_vdd + 2.0}] $y_gate

# resistor ends and guard ring
via1 [expr {$x_filter - 38.5}] $y_filter
rect metal2 [expr {$x_filter - 38.665}] [expr {$y_filter - 0.13}] $x_junction [expr {$y_filter + 0.13}]
via2 $x_junction $y_filter
via1 $x_end $y_filter
rect metal2 [expr {$x_end - 0.2}] [expr {$y_itail - 0.25}] [expr {$x_end + 0.2}] [expr {$y_filter + 0.13}]
set y_ring [expr {$y_filter + 0.74}]
via1 [expr {$x_junction - 1.7}] $y_ring
track $x_vss [expr {$x_junction - 1.7}] $y_ring
via2 $x_vss $y_ring

# filtered junction of the resistor, the bypass and the row, down to the top plates on metal4
rail $x_junction [expr {$y_filtered - 0.85}] [expr {$y_filter + 0.2}]
via2 $x_junction $y_filtered
via3 $x_junction [expr {$y_filtered - 0.65}]
rect metal4 [expr {$x_junction - 1.0}] 35.6 [expr {$x_junction + 1.0}] [expr {$y_filtered - 0.45}]

# ports in schematic order, then the probed net
pin vdd metal2 [expr {$x_vdd + 1.8}] $y_gate 1
pin vss metal3 $x_vss 38.0 2
pin itail metal2 60.0 $y_itail 3
pin tail metal3 $x_tail [expr {$y_row + 0.85}] 4
pin precharge metal2 3.2 $y_precharge 5
pin ready metal2 3.2 $y_ready 6
pin filtered metal2 60.0 $y_filtered 0

gds write mirror
quit -noprompt
