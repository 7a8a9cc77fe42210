# bias_filter: C_F in rows of NMOS gate capacitance, R_F and the stub's rfcmim at the side

set cell bias_filter

# devices
# C_F 148 pF at 0.87 V, with long channels for about 4 ohm in all
set gate_w 10
set gate_l 10
set fingers 20
set rows 6
# R_F 500 ohm, the most the base may see at DC
set filter_w 2
set filter_l 3.6
# 0.5 pF, the stub's cold end at 60 GHz
set ground 18.2

# rows: tap rail, gap, device, gate strap
# The generator puts the diffusion from -5.095 to 4.905 um about its origin,
# the stripes 10.38 um apart and its Metal1 gate strap from 5.045 um up.
set rail 1.0
set row_pitch 13.2
set device_y [expr {$rail + 0.8 + 5.095}]
set side 1.0
set array_x 106.0
set array_right [expr {2 * $array_x}]
set array_top [expr {$rows * $row_pitch + $rail}]

# rfcmim at the upper right, the Metal2 to TopMetal1 stack of out beside it
set ring 14.7
set cap_x [expr {$array_right + 4.0 + $ring}]
set cap_y [expr {$array_top - $ring}]
set stack_x [expr {$array_right + 2.0}]

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc generate {args} {
    box values 0 0 0 0
    magic::gencell {*}[lindex $args 0] probe {*}[lrange $args 1 end]
    set name [instance list celldef probe]
    select cell probe
    delete
    return $name
}

load $cell -silent

set mos [generate sg13g2::sg13_lv_nmos w $gate_w l $gate_l nf $fingers guard 0 conn_gates 1 \
    topc 1 botc 0 viagate 0 viasrc 0 viadrn 0]
set resistor [generate sg13g2::rppd w $filter_w l $filter_l bar 0 guard 0]
set capacitor [generate sg13g2::cap_rfcmim w $ground l $ground tconnect 0 bconnect 0]

# C_F rows, each source/drain stripe dropped onto the rail below
set stripe_first [expr {$array_x - 103.8}]
set pitch [expr {$gate_l + 0.38}]
set bars {}
foreach finger {2 7 12 17} {
    lappend bars [expr {$stripe_first + $pitch * ($finger + 0.5)}]
}
for {set row 0} {$row <= $rows} {incr row} {
    set base [expr {$row * $row_pitch}]
    rect psubdiff 0 $base $array_right [expr {$base + $rail}]
    rect psubdiffcont 0.3 [expr {$base + 0.3}] [expr {$array_right - 0.3}] [expr {$base + 0.7}]
    rect m1 0.1 [expr {$base + 0.1}] [expr {$array_right - 0.1}] [expr {$base + 0.9}]
    if {$row == $rows} break

    set y [expr {$base + $device_y}]
    box values 0 0 0 0
    getcell $mos child 0 0 parent ${array_x}um ${y}um
    for {set stripe 0} {$stripe <= $fingers} {incr stripe} {
        set x [expr {$stripe_first + $stripe * $pitch}]
        rect m1 [expr {$x - 0.13}] [expr {$base + 0.5}] [expr {$x + 0.13}] [expr {$y - 4.9}]
    }
    rect m1 [expr {$stripe_first}] [expr {$y + 5.045}] [expr {$array_right - $stripe_first}] [expr {$y + 5.6}]
    foreach x $bars {
        foreach offset {-0.3 0.3} {
            square via1 [expr {$x + $offset}] [expr {$y + 5.35}] 0.1
        }
    }
}

# tap strips down both sides
foreach x [list 0 [expr {$array_right - $side}]] {
    rect psubdiff $x 0 [expr {$x + $side}] $array_top
    rect psubdiffcont [expr {$x + 0.3}] 0.3 [expr {$x + $side - 0.3}] [expr {$array_top - 0.3}]
    rect m1 [expr {$x + 0.1}] 0.1 [expr {$x + $side - 0.1}] [expr {$array_top - 0.1}]
}

# gate bars, joined by one Metal2 run out to the stack beside the rfcmim
set bar_top [expr {($rows - 1) * $row_pitch + $device_y + 5.6}]
foreach x $bars {
    rect m2 [expr {$x - 0.5}] [expr {$device_y + 5.045}] [expr {$x + 0.5}] $bar_top
}
rect m2 [lindex $bars 0] [expr {$cap_y - 0.5}] [expr {$stack_x + 0.5}] [expr {$cap_y + 0.5}]

# RF ground, its guard ring 14.7 um from the centre
box values 0 0 0 0
getcell $capacitor child 0 0 parent ${cap_x}um ${cap_y}um

# Bottom plate out to a Metal5 square over the guard ring, stacked down to the
# ring's Metal1 on all four sides, so that the 60 GHz return is a few um long.
rect m5 [expr {$cap_x - $ring}] [expr {$cap_y - $ring}] [expr {$cap_x + $ring}] [expr {$cap_y + $ring}]
foreach {x1 y1 x2 y2} {-14.6 -14.6 14.6 -12.9  -14.6 12.9 14.6 14.6  -14.6 -12.9 -12.9 12.9  12.9 -12.9 14.6 12.9} {
    foreach via {via1 via2 via3 via4} {
        rect $via [expr {$cap_x + $x1 + 0.2}] [expr {$cap_y + $y1 + 0.2}] [expr {$cap_x + $x2 - 0.2}] [expr {$cap_y + $y2 - 0.2}]
    }
}

# ring to the array's tap strip
rect m1 [expr {$array_right - 0.5}] [expr {$cap_y - $ring + 0.2}] [expr {$cap_x - $ring + 1.0}] [expr {$cap_y - $ring + 1.6}]

# out up to TopMetal1, onto the top plate, and a 5 um feed to the top edge
# TopMetal1 must enclose TopVia1 by 0.42 um, more than Magic's via5 gives.
foreach via {via2 via3 via4} {
    square $via $stack_x $cap_y 0.25
}
square m5 $stack_x $cap_y 1.2
square via5 $stack_x $cap_y 0.6
square m6 $stack_x $cap_y 2.0
rect m6 $stack_x [expr {$cap_y - 2.0}] [expr {$cap_x - 8.0}] [expr {$cap_y + 2.0}]
rect m6 [expr {$cap_x - 2.5}] $cap_y [expr {$cap_x + 2.5}] $array_top

# R_F below the rfcmim: out end to the stack in Metal2, in end up to Metal4
# The generator gives each rppd terminal its own Via1 and Metal2, centred
# 0.24 um past the body.
box values 0 0 0 0
set filter_y 20.0
getcell $resistor child 0 0 parent ${cap_x}um ${filter_y}um
set end [expr {$filter_l / 2.0 + 0.24}]
set out_end [expr {$filter_y + $end}]
set in_end [expr {$filter_y - $end}]
set half [expr {$filter_w / 2.0 - 0.2}]
rect m2 [expr {$cap_x - $half - 0.1}] [expr {$out_end - 0.25}] [expr {$cap_x + 0.5}] 30.5
rect m2 $stack_x 29.5 [expr {$cap_x + 0.5}] 30.5
rect m2 [expr {$stack_x - 0.5}] 29.5 [expr {$stack_x + 0.5}] [expr {$cap_y + 0.5}]
foreach via {via2 via3} {
    rect $via [expr {$cap_x - $half}] [expr {$in_end - 0.1}] [expr {$cap_x + $half}] [expr {$in_end + 0.1}]
}
rect m4 [expr {$cap_x - 1.0}] 0 [expr {$cap_x + 1.0}] [expr {$in_end + 0.25}]

# ports in the schematic's order
set number 1
set tie_y [expr {$cap_y - $ring + 0.9}]
foreach {port layer x y} [list in m4 $cap_x 1.0 out m6 $cap_x $cap_y vss m1 $stack_x $tie_y] {
    box values ${x}um ${y}um ${x}um ${y}um
    label $port c $layer
    port make $number
    incr number
}

select top cell
puts "$cell bounding box (um): [box values]"
gds write build/layout/$cell.gds
lef write build/layout/$cell.lef -hide
quit -noprompt
