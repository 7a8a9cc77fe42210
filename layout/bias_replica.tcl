# bias_replica: two npn13G2 Nx 1 side by side, the beta-compensation rppd beside them
#
# The devices come from the same KLayout PCell as pa_unit's Nx 4 and sit in
# the same orientation, so the replica sees the units' emitter geometry and
# current density. Collectors, bases and emitters are strapped along the
# PCell's own bars, and the resistor is reached by two Metal2 columns in the
# gap on the right.

set pitch 8.0
set resistor_w 1
set resistor_l 15.3

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x y number} {
    box values ${x}um ${y}um ${x}um ${y}um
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
# emitter at its origin, its collector bar at y 1.01 to 1.25, its base bar
# at -1.26 to -1.02, its emitter Metal2 at -0.785 to 0.77 and its pSD from
# -3.33 to 3.78, 3.35 either side. The rppd has its Metal2 pads centred
# l/2 + 0.24 from its centre.
set half [expr {$pitch / 2.0}]
set device_y 0.0
set resistor_x [expr {$half + 3.35 + 1.0 + 0.7}]
set resistor_y 0.2
set end [expr {$resistor_l / 2.0 + 0.24}]
set top_y [expr {$resistor_y + $end}]
set bottom_y [expr {$resistor_y - $end}]
set column_x [expr {$half + 3.8}]

foreach x [list -$half $half] {
    box values 0 0 0 0
    getcell npn13g2_nx1 child 0 0 parent ${x}um ${device_y}um
}
box values 0 0 0 0
getcell $resistor child 0 0 parent ${resistor_x}um ${resistor_y}um

# collectors to the resistor's top end
rect m1 [expr {-$half - 0.925}] 1.01 [expr {$column_x + 0.25}] 1.25
rect m1 [expr {$column_x - 0.25}] 0.88 [expr {$column_x + 0.25}] 1.38
rect via1 [expr {$column_x - 0.1}] 1.03 [expr {$column_x + 0.1}] 1.23
rect m2 [expr {$column_x - 0.2}] 0.88 [expr {$column_x + 0.2}] [expr {$top_y + 0.185}]
rect m2 [expr {$column_x - 0.2}] [expr {$top_y - 0.185}] $resistor_x [expr {$top_y + 0.185}]

# bases to the bottom end
rect m1 [expr {-$half - 0.975}] -1.26 [expr {$column_x + 0.25}] -1.02
rect m1 [expr {$column_x - 0.25}] -1.39 [expr {$column_x + 0.25}] -0.89
rect via1 [expr {$column_x - 0.1}] -1.24 [expr {$column_x + 0.1}] -1.04
rect m2 [expr {$column_x - 0.2}] [expr {$bottom_y - 0.185}] [expr {$column_x + 0.2}] -0.89
rect m2 [expr {$column_x - 0.2}] [expr {$bottom_y - 0.185}] $resistor_x [expr {$bottom_y + 0.185}]

# The label names the base net as in the schematic, so the extracted
# devices and nodes keep the names that the benches probe.
box values 0um -1.14um 0um -1.14um
label base c m1

# emitters and the substrate tap below the devices
set tap_y -4.4
rect m2 [expr {-$half - 0.925}] -0.785 [expr {$half + 0.925}] 0.77
rect psubdiff [expr {-$half - 2.0}] [expr {$tap_y - 0.4}] [expr {$half + 2.0}] [expr {$tap_y + 0.4}]
rect psubdiffcont [expr {-$half - 1.9}] [expr {$tap_y - 0.2}] [expr {$half + 1.9}] [expr {$tap_y + 0.2}]
rect m1 [expr {-$half - 2.0}] [expr {$tap_y - 0.3}] [expr {$half + 2.0}] [expr {$tap_y + 0.3}]
rect m2 -0.5 [expr {$tap_y - 0.3}] 0.5 -0.785
rect via1 -0.3 [expr {$tap_y - 0.15}] 0.3 [expr {$tap_y + 0.15}]

# ports
pin rep m2 $column_x 4.0 1
pin vss m2 0 -2.5 2

select top cell
gds write build/layout/bias_replica.gds
lef write build/layout/bias_replica.lef -hide
quit -noprompt
