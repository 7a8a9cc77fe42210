# dc_block: one cap_rfcmim in series with an RF pin, a on the left, b on the right

# 0.60 pF, series resonant near 60 GHz with its own feeds
set cap_w 20
set cap_l 20
set feed 5.0

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x y number} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make $number
}

load dc_block -silent
box values 0 0 0 0
magic::gencell sg13g2::cap_rfcmim block w $cap_w l $cap_l tconnect 0 bconnect 0
set capacitor [instance list celldef block]
select cell block
delete
box values 0 0 0 0
getcell $capacitor child 0 0 parent 0um 0um

# Offsets of the kit's cell about its centre: TopMetal1 plate 0.2 um inside
# the MIM, Metal5 plate 0.6 um outside, guard ring out to 5.63 um.
set top_plate [expr {$cap_w / 2.0 - 0.2}]
set bottom_plate [expr {$cap_w / 2.0 + 0.6}]
set ring [expr {$cap_w / 2.0 + 5.63}]
set half [expr {$feed / 2.0}]
set pad 6.0

# Both plates leave the guard ring on feeds of the model's wfeed, as the
# kit's PCell draws them, and end in TopMetal2 pads for the lines.

# a: top plate feed and its TopMetal2 pad
set a_inner [expr {-$ring - 0.4}]
set a_outer [expr {$a_inner - $pad}]
rect m6 $a_outer -$half [expr {-$top_plate + 1.0}] $half
rect m7 $a_outer -$half $a_inner $half
rect via6 $a_outer -$half $a_inner $half

# b: bottom plate feed, TopVia1 and TopVia2 stacked onto its pad
# TopMetal1 must enclose TopVia1 by 0.42 um, more than Magic's via5 gives.
set b_inner [expr {$ring + 0.4}]
set b_outer [expr {$b_inner + $pad}]
rect m5 [expr {$bottom_plate - 1.0}] -$half $b_outer $half
rect m6 $b_inner -$half $b_outer $half
rect via5 [expr {$b_inner + 0.5}] [expr {-$half + 0.5}] [expr {$b_outer - 0.5}] [expr {$half - 0.5}]
rect m7 $b_inner -$half $b_outer $half
rect via6 $b_inner -$half $b_outer $half

# guard ring strip in the top cell, for the vss label
rect m1 [expr {-$cap_w / 2.0}] [expr {-$ring + 0.1}] [expr {$cap_w / 2.0}] [expr {-$ring + 1.96}]

# ports
pin a m7 [expr {($a_inner + $a_outer) / 2.0}] 0 1
pin b m7 [expr {($b_inner + $b_outer) / 2.0}] 0 2
pin vss m1 0 [expr {-$ring + 1.0}] 3

select top cell
puts "dc_block bounding box (um): [box values]"
gds write build/layout/dc_block.gds
lef write build/layout/dc_block.lef -hide
quit -noprompt
