# replica_filter: 20 kohm rppd into a 5 pF cap_cmim, the resistor upright beside the capacitor

set resistor_w 0.5
set resistor_l 39.1
set mim 57.7

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc pin {name layer x y number} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make $number
}

# devices
load replica_filter -silent
box values 0 0 0 0
magic::gencell sg13g2::rppd probe w $resistor_w l $resistor_l bar 0 guard 0
set resistor [instance list celldef probe]
select cell probe
delete
box values 0 0 0 0
magic::gencell sg13g2::cap_cmim probe w $mim l $mim wmax 60 lmax 60
set capacitor [instance list celldef probe]
select cell probe
delete

# Offsets below are those of the kit's cells. The cap_cmim has its Metal5
# plate 0.6 um past the MIM, and the rppd its Metal2 pads (0.36 um wide)
# centred l/2 + 0.24 from its centre.
set plate [expr {$mim / 2.0 + 0.6}]
set resistor_x [expr {$plate + 2.0 + 0.45}]
set end [expr {$resistor_l / 2.0 + 0.24}]
set stack_y [expr {$end + 3.2}]

box values 0 0 0 0
getcell $capacitor child 0 0 parent 0um 0um
box values 0 0 0 0
getcell $resistor child 0 0 parent ${resistor_x}um 0um

# out: top end up to a via stack, TopMetal1 across to the top plate
# TopMetal1 must enclose TopVia1 by 0.42 um, more than Magic's via5 gives.
rect m2 [expr {$resistor_x - 0.18}] [expr {$end - 0.185}] [expr {$resistor_x + 0.18}] $stack_y
foreach layer {m2 m3 m4} {
    square $layer $resistor_x $stack_y 1.0
}
foreach layer {via2 via3 via4} {
    square $layer $resistor_x $stack_y 0.25
}
square m5 $resistor_x $stack_y 1.2
square via5 $resistor_x $stack_y 0.6
rect m6 [expr {$mim / 2.0 - 8.0}] [expr {$stack_y - 2.0}] [expr {$resistor_x + 2.0}] [expr {$stack_y + 2.0}]

# in: bottom end down to a Metal2 pad
rect m2 [expr {$resistor_x - 0.18}] [expr {-$end - 3.2}] [expr {$resistor_x + 0.18}] [expr {-$end + 0.185}]
square m2 $resistor_x [expr {-$end - 3.2}] 1.0

# vss: the bottom plate down to a substrate tap, which also takes the rppd body
set tap_y [expr {-$plate - 2.5}]
rect m5 -10.0 [expr {$tap_y - 1.0}] 10.0 [expr {-$plate + 0.5}]
rect psubdiff -8.0 [expr {$tap_y - 0.5}] 8.0 [expr {$tap_y + 0.5}]
rect psubdiffcont -7.9 [expr {$tap_y - 0.2}] 7.9 [expr {$tap_y + 0.2}]
foreach layer {m1 m2 m3 m4} {
    rect $layer -8.0 [expr {$tap_y - 0.4}] 8.0 [expr {$tap_y + 0.4}]
}
foreach layer {via1 via2 via3 via4} {
    rect $layer -7.0 [expr {$tap_y - 0.15}] 7.0 [expr {$tap_y + 0.15}]
}

# ports
pin in m2 $resistor_x [expr {-$end - 3.2}] 1
pin out m6 [expr {$mim / 2.0 - 4.0}] $stack_y 2
pin vss m5 0 [expr {$tap_y - 0.5}] 3

select top cell
gds write build/layout/replica_filter.gds
lef write build/layout/replica_filter.lef -hide
quit -noprompt
