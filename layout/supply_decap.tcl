# supply_decap: RF return at the chokes and the damped bulk decap, VDD to VSS

# 1.0 pF MIM for the RF return
set cap_w 26

# 41 pF of gate in 32 fingers of 10/10 um, in four rows
set finger_w 10
set gate_l 10
set fingers 8
set rows 4
set row_pitch 14.0

# about 5 ohm, which damps the supply's 1 nH against the 41 pF
set ballast_w 33
set ballast_l 0.5

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x y number} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make $number
}

# pads on Metal(low..high) with the vias between them
proc stack {x1 y1 x2 y2 low high} {
    for {set level $low} {$level <= $high} {incr level} {
        rect m$level $x1 $y1 $x2 $y2
    }
    for {set level $low} {$level < $high} {incr level} {
        rect via$level [expr {$x1 + 0.5}] [expr {$y1 + 0.5}] [expr {$x2 - 0.5}] [expr {$y2 - 0.5}]
    }
}

# substrate tie across the rows
proc tap {x1 x2 y} {
    rect psubdiff $x1 [expr {$y - 0.5}] $x2 [expr {$y + 0.5}]
    rect psubdiffcont [expr {$x1 + 0.1}] [expr {$y - 0.2}] [expr {$x2 - 0.1}] [expr {$y + 0.2}]
}

# devices
load supply_decap -silent
box values 0 0 0 0
magic::gencell sg13g2::cap_rfcmim decap w $cap_w l $cap_w tconnect 0 bconnect 0
magic::gencell sg13g2::sg13_lv_nmos bulk w $finger_w l $gate_l nf $fingers guard 0 conn_gates 1 viagate 0
magic::gencell sg13g2::rppd damping w $ballast_w l $ballast_l bar 0 guard 0
set capacitor [instance list celldef decap]
set transistor [instance list celldef bulk]
set resistor [instance list celldef damping]
foreach instance {decap bulk damping} {
    select cell $instance
    delete
}

# Offsets of the kit's cells about their centres. The rfcmim has its
# TopMetal1 plate 0.2 um inside the MIM, its Metal5 plate 0.6 um outside and
# its guard ring from 3.6 to 5.6 um outside. The NMOS has its source/drain
# stripes on a 10.38 um pitch in Metal2 up to 4.97 um, and its gate bars in
# Metal1 at 5.14 to 5.3 um either side. The rppd has its terminals 0.49 um
# either side of the body.
set top_plate [expr {$cap_w / 2.0 - 0.2}]
set bottom_plate [expr {$cap_w / 2.0 + 0.6}]
set ring [expr {$cap_w / 2.0 + 5.6}]
set pitch [expr {$gate_l + 0.38}]
set half_row [expr {$fingers * $pitch / 2.0}]

set spine_left [expr {$ring - 1.1}]
set spine_right [expr {$spine_left + 2.0}]
set bus_left [expr {$spine_right + 1.0}]
set bus_right [expr {$bus_left + 4.0}]
set row_x [expr {$bus_right + 1.0 + 0.15 + $half_row}]
set row_right [expr {$row_x + $half_row}]
set mid_left [expr {$row_right + 0.6}]
set ballast_x [expr {$mid_left + 2.5}]
set vss_right [expr {$ballast_x + 2.5}]
set bottom_tap [expr {-$row_pitch / 2.0}]
set top_tap [expr {($rows - 0.5) * $row_pitch}]
set centre_y [expr {($rows - 1) * $row_pitch / 2.0}]

# MIM beside the rows
box values 0 0 0 0
getcell $capacitor child 0 0 parent 0um ${centre_y}um

# bulk rows
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$row * $row_pitch}]
    box values 0 0 0 0
    getcell $transistor child 0 0 parent ${row_x}um ${y}um

    # gates to the VDD stack
    # The kit's gate bar is 0.16 um of Metal1 along 83 um, about 60 ohm end
    # to end against a 5 ohm damping resistor, so we widen it and double it
    # in Metal2. Extraction gives capacitance only and would not show it.
    set left [expr {$row_x - $half_row + 0.15}]
    set right [expr {$row_x + $half_row - 0.15}]
    rect m1 $left [expr {$y - 6.1}] $right [expr {$y - 5.14}]
    rect m2 $left [expr {$y - 6.1}] $right [expr {$y - 5.25}]
    rect via1 [expr {$left + 0.3}] [expr {$y - 5.9}] [expr {$right - 0.3}] [expr {$y - 5.45}]
    stack [expr {$bus_left + 0.5}] [expr {$y - 6.1}] [expr {$bus_right - 0.5}] [expr {$y - 3.1}] 1 6
    rect m1 [expr {$bus_right - 0.5}] [expr {$y - 6.1}] $left [expr {$y - 5.14}]
    rect m2 [expr {$bus_right - 0.5}] [expr {$y - 6.1}] $left [expr {$y - 5.25}]

    # channel stripes to the mid bar
    for {set stripe 0} {$stripe <= $fingers} {incr stripe} {
        set x [expr {$row_x - $half_row + $stripe * $pitch}]
        rect m2 [expr {$x - 0.1}] [expr {$y + 4.9}] [expr {$x + 0.1}] [expr {$y + 5.5}]
    }
    rect m2 [expr {$row_x - $half_row - 0.1}] [expr {$y + 5.4}] $mid_left [expr {$y + 7.2}]

    tap [expr {$bus_left - 0.5}] [expr {$row_right + 0.2}] [expr {$y - $row_pitch / 2.0}]
}
tap [expr {$bus_left - 0.5}] [expr {$row_right + 0.2}] $top_tap

# tie rails and spine, the outer rails on to the resistor
for {set row 0} {$row <= $rows} {incr row} {
    set y [expr {$bottom_tap + $row * $row_pitch}]
    set end [expr {$row == 0 || $row == $rows ? $vss_right : $row_right + 0.3}]
    rect m1 $spine_left [expr {$y - 0.4}] $end [expr {$y + 0.4}]
}
rect m1 $spine_left [expr {$bottom_tap - 0.4}] $spine_right [expr {$top_tap + 0.4}]

# VDD bus and top plate feed
set feed [expr {$centre_y - 2.5}]
rect m6 $bus_left [expr {$bottom_tap + 0.4}] $bus_right [expr {$top_tap - 3.5}]
rect m6 [expr {$top_plate - 1.0}] $feed $bus_right [expr {$feed + 5.0}]

# bottom plate down to the guard ring
set drop [expr {-$ring - 5.0}]
rect m5 $drop $feed [expr {-$bottom_plate + 1.0}] [expr {$feed + 5.0}]
stack $drop $feed [expr {$drop + 3.0}] [expr {$feed + 5.0}] 1 5
rect m1 $drop $feed [expr {-$ring + 1.0}] [expr {$feed + 5.0}]

# damping resistor, upright, mid on its left terminal
# The kit's cell brings both terminals up to Metal2 itself.
box values 0 0 0 0
getcell $resistor 90 child 0 0 parent ${ballast_x}um ${centre_y}um
set reach [expr {$ballast_w / 2.0}]
rect m2 $mid_left [expr {$centre_y - $reach - 0.3}] [expr {$ballast_x - 0.345}] [expr {($rows - 1) * $row_pitch + 7.2}]
rect m1 [expr {$ballast_x + 0.345}] [expr {$bottom_tap - 0.4}] $vss_right [expr {$top_tap + 0.4}]

# ports
pin vdd m6 [expr {($bus_left + $bus_right) / 2.0}] [expr {$centre_y + 0.5}] 1
pin vss m1 [expr {($spine_left + $spine_right) / 2.0}] $centre_y 2

select top cell
puts "supply_decap bounding box (um): [box values]"
gds write build/layout/supply_decap.gds
lef write build/layout/supply_decap.lef -hide
quit -noprompt
