# feed_cell: pa_unit with the ends of its lines and their ground, for the feed inductances

# line widths and how far each reference plane lies beyond the unit
set in_width 61
set out_width 28
set reach 20

# landing pads b and c of pa_unit (build/layout/pa_unit.lef), TopMetal1
set base_pin {-30 -40.265 30 -33.265}
set collector_pin {-13.5 0.68 13.5 9.0}

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x y number} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make $number
}

# unit
gds readonly true
gds read build/layout/pa_unit.gds
load feed_cell -silent
box values 0 0 0 0
getcell pa_unit child 0 0 parent 0um 0um
select top cell
lassign [box values] unit_left unit_bottom unit_right unit_top
select clear

set in_plane [expr {$unit_bottom - $reach}]
set out_plane [expr {$unit_top + $reach}]
set sheet_left [expr {$unit_left - $reach}]
set sheet_right [expr {$unit_right + $reach}]

# input line end, dropped onto the base pad
lassign $base_pin left bottom right top
rect m7 [expr {-$in_width / 2.0}] $in_plane [expr {$in_width / 2.0}] $top
rect via6 $left $bottom $right $top

# output line end, dropped onto the collector pad
lassign $collector_pin left bottom right top
rect m7 [expr {-$out_width / 2.0}] $bottom [expr {$out_width / 2.0}] $out_plane
rect via6 $left $bottom $right $top

# ground sheet
# Metal1 fills the cell outside the unit and abuts it exactly as the macro's
# sheet will: pin e along the top and side edges, pin vss lower on the sides.
# The sheet is 20 um wide, so no part of it is over the 30 um of Slt.c and it
# needs no slits.
rect m1 $sheet_left $in_plane $sheet_right $unit_bottom
rect m1 $sheet_left $unit_top $sheet_right $out_plane
rect m1 $sheet_left $unit_bottom $unit_left $unit_top
rect m1 $unit_right $unit_bottom $sheet_right $unit_top

# ports on the outer end edges, where the sheet ends on the same line
pin in m7 0 $in_plane 1
pin out m7 0 $out_plane 2

select top cell
puts "feed_cell bounding box (um): [box values]"
gds write build/layout/feed_cell.gds
quit -noprompt
