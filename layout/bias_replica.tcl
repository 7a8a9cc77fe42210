# bias_replica: two npn13G2 Nx 1 side by side, the beta-compensation rppd beside them
#
# The devices come from the same KLayout PCell as pa_unit's Nx 4 and sit in
# the same orientation, so the replica sees the units' emitter geometry and
# current density. The emitter return, a Metal2 leg and a Via1 field into a
# Metal1 pad, is drawn so that its drop copies that of the unit's emitter
# wiring at the mirror ratio (doc/design_notes.rst, "Emitter wiring of the
# unit and the replica").

set pitch 8.0
set resistor_w 1
set resistor_l 15.3

# emitter return
set return_w 3.0
set return_l 5.1
set field_h 6.2
set pad_w 5.0

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# A label with an area becomes a LEF pin of that area.
proc edge_pin {name layer x1 y1 x2 y2 number} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $number
}

# devices
gds readonly true
gds read build/layout/npn13g2_nx1.gds
load bias_replica -silent
box values 0 0 0 0
magic::gencell sg13g2::rppd probe w $resistor_w l $resistor_l bar 0 guard 0
set resistor [instance list celldef probe]
select cell probe
delete

# Offsets below are those of the kit's cells. The npn13G2 Nx 1 has its
# emitter at its origin, its collector bar at y 1.01 to 1.25 and x -0.925 to
# 0.925, its base bar at -1.26 to -1.02, its emitter Metal2 at -0.785 to 0.77
# and its pSD from -3.33 to 3.78, 3.35 either side. The rppd has its Metal2
# pads centred l/2 + 0.24 from its centre.
set half [expr {$pitch / 2.0}]
set device_y 0.0
set column_left [expr {$half + 3.6}]
set column_right [expr {$column_left + 2.0}]
set base_x [expr {($column_left + $column_right) / 2.0}]
set resistor_x [expr {$column_right + 1.05}]
set resistor_y 0.2
set end [expr {$resistor_l / 2.0 + 0.24}]
set top_y [expr {$resistor_y + $end}]
set bottom_y [expr {$resistor_y - $end}]

foreach x [list -$half $half] {
    box values 0 0 0 0
    getcell npn13g2_nx1 child 0 0 parent ${x}um ${device_y}um
}
box values 0 0 0 0
getcell $resistor child 0 0 parent ${resistor_x}um ${resistor_y}um

# collectors: Metal1 up from each collector bar, a Via1 array over each
# device and a Metal2 strap across both into the column. The strap runs
# 9.85 um beside the emitter Metal2 (top at 0.77) and both are wider than
# 0.39 um, so Mn.e asks 0.24 um between them, not Mn.b's 0.21 um: its foot
# at 1.05 leaves 0.28 um and still encloses the Via1 by 0.05 um.
set strap_top 3.6
set strap_bottom 1.05
rect m1 [expr {-$half - 0.925}] 1.01 [expr {$half + 0.925}] $strap_top
foreach x [list -$half $half] {
    rect via1 [expr {$x - 0.825}] 1.1 [expr {$x + 0.825}] [expr {$strap_top - 0.05}]
}
rect m2 [expr {-$half - 0.925}] $strap_bottom $column_right [expr {$strap_top + 0.05}]

# column up to the resistor's top end
rect m2 $column_left $strap_bottom $column_right [expr {$top_y + 0.185}]
rect m2 $column_left [expr {$top_y - 0.185}] $resistor_x [expr {$top_y + 0.185}]

# bases to the bottom end
rect m1 [expr {-$half - 0.975}] -1.26 [expr {$base_x + 0.25}] -1.02
rect m1 [expr {$base_x - 0.25}] -1.39 [expr {$base_x + 0.25}] -0.89
rect via1 [expr {$base_x - 0.1}] -1.24 [expr {$base_x + 0.1}] -1.04
rect m2 [expr {$base_x - 0.2}] [expr {$bottom_y - 0.185}] [expr {$base_x + 0.2}] -0.89
rect m2 [expr {$base_x - 0.2}] [expr {$bottom_y - 0.185}] $resistor_x [expr {$bottom_y + 0.185}]

# The label names the base net as in the schematic, so the extracted
# devices and nodes keep the names that the benches probe.
box values 0um -1.14um 0um -1.14um
label base c m1

# emitters: the strap between the devices, the return leg and its Via1 field
# The leg's length is a resistance, not slack, and must not be shortened.
set leg_half [expr {$return_w / 2.0}]
set pad_half [expr {$pad_w / 2.0}]
set field_top [expr {-$return_l}]
set field_bottom [expr {$field_top - $field_h}]
set pin_top [expr {$field_bottom - 0.1}]
set pin_bottom [expr {$pin_top - 1.0}]
rect m2 [expr {-$half - 0.925}] -0.785 [expr {$half + 0.925}] 0.77
rect m2 -$leg_half [expr {$field_bottom - 0.05}] $leg_half -0.785
rect via1 [expr {-$leg_half + 0.1}] $field_bottom [expr {$leg_half - 0.1}] $field_top
rect m1 -$pad_half $pin_bottom $pad_half [expr {$field_top + 0.05}]

# substrate tap under the pin
set tap_y [expr {($pin_top + $pin_bottom) / 2.0}]
rect psubdiff [expr {-$pad_half + 0.1}] [expr {$tap_y - 0.4}] [expr {$pad_half - 0.1}] [expr {$tap_y + 0.4}]
rect psubdiffcont [expr {-$pad_half + 0.2}] [expr {$tap_y - 0.2}] [expr {$pad_half - 0.2}] [expr {$tap_y + 0.2}]

# ports
# The DAC's current lands on the column's foot, so the column above it
# carries only the base current.
edge_pin rep m2 $column_left $strap_bottom $column_right [expr {$strap_top + 0.05}] 1
edge_pin vss m1 -$pad_half $pin_bottom $pad_half $pin_top 2

select top cell
gds write build/layout/bias_replica.gds
lef write build/layout/bias_replica.lef -hide
quit -noprompt
