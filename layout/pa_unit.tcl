# pa_unit: four npn13G2 Nx 4 in a row, each with its rppd ballast and cap_rfcmim bypass
#
# Collector strap above the row, base manifold below it, both fed from the
# centre, where the line ends land on TopMetal1 pads. Extraction gives
# capacitance only, so the feeds are lumped in pa60_core, as layout/feeds.py
# computes them over the test cell of layout/feed_cell.tcl. They assume what
# is drawn here, each emitter strap dropping through Via1 into the Metal1
# plane right beside its device, and the macro's Metal1 ground sheet abutting
# the plane's top and side edges.

# ballast and bypass
set ballast_w 4
set ballast_l 0.5
set bypass_w 13
set bypass_l 13
set bypass_feed 5

# landing pads of the line ends, 1 um narrower than their TopMetal2 strips
set collector_pad_w 27
set base_pad_w 60

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x y number} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make $number
}

# A label with an area becomes a LEF pin of that area.
proc edge_pin {name layer x1 y1 x2 y2 number} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $number
}

# devices
gds readonly true
gds read build/layout/npn13g2_nx4.gds
load pa_unit -silent
box values 0 0 0 0
magic::gencell sg13g2::rppd ballast w $ballast_w l $ballast_l bar 0 guard 0
magic::gencell sg13g2::cap_rfcmim bypass w $bypass_w l $bypass_l tconnect 0 bconnect 0
set resistor [instance list celldef ballast]
set capacitor [instance list celldef bypass]
foreach instance {ballast bypass} {
    select cell $instance
    delete
}

# Offsets below are those of the kit's cells. The npn13G2 Nx 4 has its
# emitter centre at (2.775, 0) and its pSD 6.125 um either side. The rppd
# has its terminals 0.095 um past the body, and the rfcmim its Metal5 plate
# 0.6 um and its guard ring 5.63 um past the MIM, and its TopMetal1 0.2 um
# inside it.
set guard_x [expr {$bypass_w / 2.0 + 5.63}]
set guard_y [expr {$bypass_l / 2.0 + 5.63}]
set plate_top [expr {$bypass_l / 2.0 + 0.6}]
set pitch [expr {2 * $guard_x + 0.74}]
set edge [expr {2 * $pitch}]

set near_end -4.655
set resistor_y [expr {$near_end - $ballast_l / 2.0 - 0.095}]
set far_end [expr {$resistor_y - $ballast_l / 2.0 - 0.055}]
set stack_top [expr {$far_end - 0.7}]
set stack_bottom [expr {$stack_top - 2.0}]
set cap_y [expr {$far_end - 1.7 - $guard_y}]
set ring_bottom [expr {$cap_y - $guard_y}]
set manifold_y [expr {$ring_bottom - 1.0}]

set stack_half [expr {$ballast_w / 2.0 - 0.1}]
set feed_half [expr {max($bypass_feed / 2.0, $stack_half + 0.42)}]
set leg_inner [expr {$ballast_w / 2.0 + 0.4}]
set plate_half [expr {$bypass_w / 2.0 - 0.2}]

# The base legs and the collector stacks stop 0.3 um short of the emitter
# plane's columns, 6.4 um from the device centre. The legs reach down to
# 0.3 um above the guard ring's Metal1. The collector Metal1 stays 0.6 um
# below the plane's band, because the band becomes wide metal (M1.f) once
# the macro's sheet abuts it.
set leg_outer 6.1
set leg_bottom [expr {$cap_y + $guard_y - 0.1 + 0.3}]
set collector_half 6.0
set collector_top 3.55

for {set i 0} {$i < 4} {incr i} {
    set x [expr {($i - 1.5) * $pitch}]

    box values 0 0 0 0
    getcell npn13g2_nx4 child 0 0 parent [expr {$x - 2.775}]um 0um
    getcell $resistor child 0 0 parent ${x}um ${resistor_y}um
    getcell $capacitor child 0 0 parent ${x}um ${cap_y}um

    # collector up to TopMetal1
    rect m1 [expr {$x - $collector_half - 0.1}] 1.02 [expr {$x + $collector_half + 0.1}] [expr {$collector_top + 0.05}]
    foreach via {via1 via2 via3 via4 via5} {
        rect $via [expr {$x - $collector_half}] 1.1 [expr {$x + $collector_half}] $collector_top
    }

    # emitter strap down to the Metal1 plane on both sides
    rect m2 [expr {$x - 6.5}] -0.785 [expr {$x + 6.5}] 0.77
    rect via1 [expr {$x - 9.5}] -3.0 [expr {$x - 6.5}] 3.0
    rect via1 [expr {$x + 6.5}] -3.0 [expr {$x + 9.5}] 3.0

    # Past the outer emitters each half of the strap carries 3.75 mA at 30 mA
    # a unit, about 2.4 mA/um if Metal2 takes it alone (9 ohm a cut shares
    # little with Metal3 to Metal5), so Metal2 is widened there down to the
    # base legs.
    rect m2 [expr {$x - 6.5}] -2.75 [expr {$x - 2.4}] -0.785
    rect m2 [expr {$x + 2.4}] -2.75 [expr {$x + 6.5}] -0.785

    # base to the ballast's near end, as wide as the device's base contacts,
    # and two legs down to the bypass bottom plate
    # The label gives the device its schematic name in the extracted netlist,
    # so that benches can reach its thermal node.
    rect m1 [expr {$x - 3.75}] $near_end [expr {$x + 3.75}] -1.02
    box values ${x}um -2.0um ${x}um -2.0um
    label bq[expr {$i + 1}] c m1
    foreach side {-1 1} {
        set inner [expr {$x + $side * $leg_inner}]
        set outer [expr {$x + $side * $leg_outer}]
        set left [expr {min($inner, $outer)}]
        set right [expr {max($inner, $outer)}]
        foreach via {via1 via2 via3 via4} {
            rect $via $left $leg_bottom $right -3.0
        }
        rect m5 $left [expr {$cap_y + $plate_top}] $right -3.0
    }

    # ballast far end up to the bypass top plate, between the legs
    rect m2 [expr {$x - $stack_half - 0.03}] $stack_bottom [expr {$x + $stack_half + 0.03}] $far_end
    foreach via {via2 via3 via4 via5} {
        rect $via [expr {$x - $stack_half}] $stack_bottom [expr {$x + $stack_half}] $stack_top
    }
    rect m6 [expr {$x - $feed_half}] $manifold_y \
        [expr {$x + $feed_half}] [expr {$stack_top + 0.42}]

    # bypass top plate down to the manifold, as wide as the plate
    rect m6 [expr {$x - $plate_half}] $manifold_y [expr {$x + $plate_half}] [expr {$cap_y - $bypass_l / 2.0 + 0.2}]
}

# collector strap and its landing pad
# TopMetal1 must enclose TopVia1 by 0.42 um, more than Magic's via5 gives.
rect m6 [expr {-1.5 * $pitch - $collector_half - 0.42}] 0.68 [expr {1.5 * $pitch + $collector_half + 0.42}] 5.1
set collector_pad [list [expr {-$collector_pad_w / 2.0}] 0.68 [expr {$collector_pad_w / 2.0}] 9.0]
rect m6 {*}$collector_pad

# emitter wall
# The emitter strap is stacked up to Metal5 across the row, so that it
# screens the collector stacks from the base legs.
foreach via {via2 via3 via4} {
    rect $via [expr {-$edge}] -0.785 $edge 0.77
}

# emitter plane in Metal1 around the devices
# The top edge and both side edges stay straight and unbroken, because the
# macro's ground sheet abuts the plane there and the emitter current leaves
# through them. They are pin e in the LEF.
set plane_top 9.0
set plane_bottom -6.4
set band_bottom 4.2
set column_inner [expr {1.5 * $pitch + 6.4}]
rect m1 [expr {-$edge}] $band_bottom $edge $plane_top
for {set i 0} {$i < 5} {incr i} {
    set left [expr {($i - 2.5) * $pitch + 6.4}]
    set right [expr {($i - 1.5) * $pitch - 6.4}]
    rect m1 [expr {max($left, -$edge)}] $plane_bottom [expr {min($right, $edge)}] $band_bottom
}

# base manifold in TopMetal1 and its landing pad
rect m6 [expr {-1.5 * $pitch - $plate_half}] [expr {$manifold_y - 7.0}] \
    [expr {1.5 * $pitch + $plate_half}] $manifold_y
set base_pad [list [expr {-$base_pad_w / 2.0}] [expr {$manifold_y - 7.0}] [expr {$base_pad_w / 2.0}] $manifold_y]
rect m6 {*}$base_pad

# substrate ties: the bypass guard rings, joined along their lower bars
set ring_outer [expr {1.5 * $pitch + $guard_x - 0.1}]
set ring_top [expr {$cap_y + $guard_y - 0.1}]
rect m1 [expr {-$ring_outer}] [expr {$ring_bottom + 0.1}] $ring_outer [expr {$ring_bottom + 1.96}]

# The outer rings are brought out to the side edges, where the ground sheet
# joins them. Left 0.47 um short of the edge, they would sit closer to that
# sheet than the 0.6 um that M1.f asks beside metal over 10 um wide.
set tie_inner [expr {$ring_outer - 0.5}]
rect m1 [expr {-$edge}] [expr {$ring_bottom + 0.1}] [expr {-$tie_inner}] $ring_top
rect m1 $tie_inner [expr {$ring_bottom + 0.1}] $edge $ring_top

# ports
edge_pin c m6 {*}$collector_pad 1
edge_pin b m6 {*}$base_pad 2
edge_pin e m1 [expr {-$edge}] $band_bottom $edge $plane_top 3
edge_pin e m1 [expr {-$edge}] $plane_bottom [expr {-$column_inner}] $band_bottom 3
edge_pin e m1 $column_inner $plane_bottom $edge $band_bottom 3
pin vss m1 0 [expr {$ring_bottom + 1.0}] 4
edge_pin vss m1 [expr {-$edge}] [expr {$ring_bottom + 0.1}] [expr {-$tie_inner}] $ring_top 4
edge_pin vss m1 $tie_inner [expr {$ring_bottom + 0.1}] $edge $ring_top 4

select clear
lef write build/layout/pa_unit.lef -hide

# ground join that the feed figures assume
set side_edge [format %.1f $edge]
set lef [open build/layout/pa_unit.lef a]
puts $lef "# Ground join assumed by the feed inductances: the macro's Metal1 ground sheet"
puts $lef "# abuts pin e along its whole top edge (y = $plane_top, under the output line) and"
puts $lef "# along both side edges (x = -$side_edge and $side_edge), and meets pin vss, the substrate"
puts $lef "# ties, on the same side edges, so that e and vss are joined through that sheet."
puts $lef "# The feeds are computed over layout/feed_cell.tcl, which draws this join, by"
puts $lef "# layout/feeds.py, and spice/pa60_core.spice carries them (xlb, xlc and xle)."
close $lef
gds write build/layout/pa_unit.gds
quit -noprompt
