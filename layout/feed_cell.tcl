# feed_cell: pa_unit with the ends of its lines and their ground, for the feed inductances

# line widths, how far each reference plane lies beyond the unit, and how
# wide the ground sheet is beside it
set in_width 62
set out_width 19.1
set reach 20
set side 40

# landing pads of pa_unit in TopMetal1, within its pins b and c (build/layout/pa_unit.lef)
set base_pin {-30 -39.265 30 -32.265}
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
set sheet_left [expr {$unit_left - $side}]
set sheet_right [expr {$unit_right + $side}]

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
rect m1 $sheet_left $in_plane $sheet_right $unit_bottom
rect m1 $sheet_left $unit_top $sheet_right $out_plane
rect m1 $sheet_left $unit_bottom $unit_left $unit_top
rect m1 $unit_right $unit_bottom $sheet_right $unit_top

# slits
# Each side is wider than the 30 um that Slt.c allows without slits, so a row
# of slits runs down its middle, with less than 30 um of metal between them.
# They are openings in Metal1 rather than shapes on the slit layer, so that
# layout/feeds.py sees them, and they keep to Slt.a, b and f (2.8 to 20 um
# wide, 1 um of metal around).
set slit_width 2.8
set slit_length 5.6
set slit_span [expr {$out_plane - $in_plane - 2.0}]
set slit_count [expr {int(ceil(($slit_span - $slit_length) / ($slit_length + 25.0))) + 1}]
set slit_pitch [expr {($slit_span - $slit_length) / ($slit_count - 1)}]
foreach middle [list [expr {$sheet_left + $side / 2.0}] [expr {$sheet_right - $side / 2.0}]] {
    for {set k 0} {$k < $slit_count} {incr k} {
        set bottom [expr {$in_plane + 1.0 + $k * $slit_pitch}]
        box values [expr {$middle - $slit_width / 2.0}]um ${bottom}um \
            [expr {$middle + $slit_width / 2.0}]um [expr {$bottom + $slit_length}]um
        erase m1
    }
}

# ports on the outer end edges, where the sheet ends on the same line
pin in m7 0 $in_plane 1
pin out m7 0 $out_plane 2

select top cell
puts "feed_cell bounding box (um): [box values]"
gds write build/layout/feed_cell.gds
quit -noprompt
