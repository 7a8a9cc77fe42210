# odd_damp: one rppd between two TopMetal1 pads, with no metal under the pads

set cell odd_damp

# about 50 ohm with the kit's end resistance
set damp_w 4
set damp_l 0.5
set pad_x 4.0
set pad_half 1.5

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

load $cell -silent
box values 0 0 0 0
magic::gencell sg13g2::rppd probe w $damp_w l $damp_l bar 0 guard 0
set resistor [instance list celldef probe]
select cell probe
delete

# resistor turned a quarter, its terminals' Metal2 0.49 um either side of the centre
box values 0 0 0 0
getcell $resistor 90 child 0 0 parent 0um 0um
set bar [expr {$damp_l / 2.0 + 0.24}]
set reach [expr {$damp_w / 2.0 - 0.3}]

foreach side {-1 1} {
    set x [expr {$side * $bar}]
    foreach via {via2 via3 via4} {
        rect $via [expr {$x - 0.1}] -$reach [expr {$x + 0.1}] $reach
    }

    # Each end goes straight up to Metal5 and over to its pad, to keep the
    # terminals' capacitance to vss small. TopMetal1 must enclose TopVia1 by
    # 0.42 um, more than Magic's via5 gives.
    set pad [expr {$side * $pad_x}]
    rect m5 [expr {min($x, $pad)}] -0.6 [expr {max($x, $pad)}] 0.6
    square m5 $pad 0 1.0
    square via5 $pad 0 0.5
    square m6 $pad 0 $pad_half
}

# substrate tie below
set tie_y -4.0
rect psubdiff -1.0 [expr {$tie_y - 0.5}] 1.0 [expr {$tie_y + 0.5}]
rect psubdiffcont -0.7 [expr {$tie_y - 0.2}] 0.7 [expr {$tie_y + 0.2}]
rect m1 -1.0 [expr {$tie_y - 0.4}] 1.0 [expr {$tie_y + 0.4}]

# Ports in the schematic's order. A point label on a pad would land on its
# TopVia1, which Magic writes to the LEF as Metal5 and TopMetal1, so the pad
# labels cover their whole TopMetal1 square.
set number 1
foreach {port layer x y half} [list a m6 -$pad_x 0 $pad_half b m6 $pad_x 0 $pad_half vss m1 0.8 $tie_y 0] {
    box values [expr {$x - $half}]um [expr {$y - $half}]um [expr {$x + $half}]um [expr {$y + $half}]um
    label $port c $layer
    port make $number
    incr number
}

select top cell
puts "$cell bounding box (um): [box values]"
gds write build/layout/$cell.gds
lef write build/layout/$cell.lef -hide
quit -noprompt
