# bias_buffer: two-stage Miller op-amp, drawn in rows of kit devices with a routing channel
#
# Every device is a row of units from Magic's IHP generators. The units' source,
# drain and gate stripes drop in Metal2 onto Metal3 bars that run along their row,
# one bar a net, and the bars meet the Metal4 tracks of a channel on the left.
# The input pair and the mirror are common-centroid, with a dummy at each row
# end tied to its rail: ABBA for the lower half of the pair and both mirror
# rows, ABBA BAAB for the upper half of the pair. Run from the project root
# with the kit's magicrc.

set cell bias_buffer

# channel tracks in Metal4, left to right
set nets {vss vdd ibias en en_n tail n1 n2 inp inn mir p3 p4 out1 out cz}
set track_pitch 1.4
set track_width 0.6
set index 0
foreach net $nets {
    set track($net) [expr {0.6 + $index * $track_pitch}]
    incr index
}
set row_x [expr {0.6 + $index * $track_pitch + 2.0}]

# units of a row are 1.6 um apart, outer stripe to outer stripe
set unit_gap 1.6
set bar_pitch 0.9
set bar_half 0.25

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# one generated cell for each device size, placed by getcell
proc device {type w l nf} {
    global devices
    set key "$type $w $l $nf"
    if {![info exists devices($key)]} {
        box values 0 0 0 0
        magic::gencell sg13g2::sg13_lv_$type probe w $w l $l nf $nf guard 0 conn_gates 1 botc 0 viagate 0
        set devices($key) [instance list celldef probe]
        select cell probe
        delete
    }
    return $devices($key)
}

# row state: bars below for sources and drains, above for gates
proc row_start {base bars gates} {
    global row
    array unset row
    set row(base) $base
    set row(bars) $bars
    set row(gates) $gates
    set row(x) $::row_x
    set row(top) $base
    set row(first) {}
    foreach net $bars {
        set row(max,s,$net) 0
    }
    foreach net $gates {
        set row(max,g,$net) 0
    }
}

proc bar_y {kind net} {
    global row bar_pitch
    if {$kind eq "s"} {
        return [expr {$row(base) - 1.0 - [lsearch $row(bars) $net] * $bar_pitch}]
    }
    return [expr {$row(gate_base) + [lsearch $row(gates) $net] * $bar_pitch}]
}

# A unit's stripe k sits at (k - nf/2) pitch from its centre, a drain where k
# is even. The generator puts the diffusion 0.095 um below its origin. Its
# gate Via1 would sit 0.15 um from the stripes' Metal2 (M2.b), so the gates
# stay in Metal1 and are taken up through our own Via1 further out.
proc unit {type w l nf drain source gate} {
    global row unit_gap
    set pitch [expr {$l + 0.38}]
    set half [expr {$nf * $pitch / 2.0}]
    if {$row(first) eq ""} {
        set x [expr {$row(x) + $half}]
        set row(first) [expr {$x - $half}]
    } else {
        set x [expr {$row(x) + $unit_gap + $half}]
    }
    set row(x) [expr {$x + $half}]
    set y [expr {$row(base) + $w / 2.0 + 0.095}]
    getcell [device $type $w $l $nf] child 0 0 parent ${x}um ${y}um
    set gate_y [expr {$y + $w / 2.0 + 0.05}]
    set top [expr {$y + $w / 2.0 + 0.9}]
    if {$top > $row(top)} {
        set row(top) $top
    }
    lappend row(units) [list $x $half $pitch $nf $drain $source $gate $gate_y $top]
}

# dummy: stripes and gate shorted in Metal2, up to the rail
proc dummy {type w l nf} {
    global row
    unit $type $w $l $nf - - -
}

proc stub {x y1 y2 kind net} {
    set y [bar_y $kind $net]
    rect m2 [expr {$x - 0.1}] [expr {min($y1, $y - 0.25)}] [expr {$x + 0.1}] [expr {max($y2, $y + 0.25)}]
    via via2 $x $y 0.1
    global row
    if {$x > $row(max,$kind,$net)} {
        set row(max,$kind,$net) $x
    }
}

proc row_end {well} {
    global row track bar_half bar_pitch

    # gate bars above the tallest unit, then the rail
    set row(gate_base) [expr {$row(top) + 0.6}]
    set rail_y [expr {$row(gate_base) + [llength $row(gates)] * $bar_pitch + 0.4}]
    set left [expr {$row(first) - 1.0}]
    set right [expr {$row(x) + 1.0}]
    set rail [expr {$well eq "n" ? "vdd" : "vss"}]

    foreach item $row(units) {
        lassign $item x half pitch nf drain source gate gate_y top
        set x0 [expr {$x - $half}]
        rect m1 [expr {$x - 0.15}] $gate_y [expr {$x + 0.15}] [expr {$gate_y + 0.9}]
        via via1 $x [expr {$gate_y + 0.7}] 0.1
        if {$drain eq "-"} {
            rect m2 [expr {$x0 - 0.1}] [expr {$row(base) + 0.05}] [expr {$x + $half + 0.1}] [expr {$gate_y - 0.15}]
            rect m2 [expr {$x - 0.1}] [expr {$gate_y - 0.15}] [expr {$x + 0.1}] [expr {$rail_y + 0.4}]
            continue
        }
        for {set k 0} {$k <= $nf} {incr k} {
            set net [expr {$k % 2 ? $source : $drain}]
            stub [expr {$x0 + $k * $pitch}] $row(base) [expr {$row(base) + 0.2}] s $net
        }
        stub $x [expr {$gate_y + 0.5}] [expr {$gate_y + 0.8}] g $gate
    }

    # bars out to their tracks
    foreach kind {s g} nets [list $row(bars) $row(gates)] {
        foreach net $nets {
            set y [bar_y $kind $net]
            rect m3 [expr {$track($net) - 0.3}] [expr {$y - $bar_half}] [expr {$row(max,$kind,$net) + 0.3}] [expr {$y + $bar_half}]
            via via3 $track($net) $y 0.15
        }
    }

    # tap rail
    set tap [expr {$well eq "n" ? "nsubdiff" : "psubdiff"}]
    rect $tap $left [expr {$rail_y - 0.5}] $right [expr {$rail_y + 0.5}]
    rect ${tap}cont [expr {$left + 0.1}] [expr {$rail_y - 0.2}] [expr {$right - 0.1}] [expr {$rail_y + 0.2}]
    foreach layer {m1 m2 m3} {
        rect $layer $left [expr {$rail_y - 0.4}] $right [expr {$rail_y + 0.4}]
    }
    rect m3 [expr {$track($rail) - 0.3}] [expr {$rail_y - 0.4}] $left [expr {$rail_y + 0.4}]
    foreach layer {via1 via2} {
        rect $layer [expr {$left + 0.2}] [expr {$rail_y - 0.15}] [expr {$right - 0.2}] [expr {$rail_y + 0.15}]
    }
    via via3 $track($rail) $rail_y 0.15
    if {$well eq "n"} {
        rect nwell [expr {$left - 0.6}] [expr {$row(base) - 0.6}] [expr {$right + 0.6}] [expr {$rail_y + 1.1}]
    }
    return [expr {$rail_y + 0.5}]
}

proc next_base {previous bars} {
    global bar_pitch
    return [expr {$previous + 2.0 + [llength $bars] * $bar_pitch + 1.0}]
}

load $cell -silent
box values 0 0 0 0

# sink, tail, bias diode and EN logic
set bars {vss ibias tail out en_n}
set base [next_base 0 $bars]
row_start $base $bars {ibias en en_n}
unit nmos 2 1 1 ibias vss ibias
unit nmos 2 1 10 tail vss ibias
unit nmos 2 1 16 out vss ibias
unit nmos 0.5 0.13 1 en_n vss en
unit nmos 2 0.13 1 out vss en_n
set top [row_end p]

# The vss bar takes the sources of M5, M7 and M8, 0.38 mA at ff_hot, which is
# nearly the whole rating of one Via3 cut, so a second cut joins it to its track.
set y [bar_y s vss]
rect m3 [expr {$track(vss) - 0.3}] $y [expr {$track(vss) + 0.3}] [expr {$y + 0.75}]
via via3 $track(vss) [expr {$y + 0.45}] 0.15

# input pair, lower half: ABBA
set bars {tail n1 n2}
row_start [next_base $top $bars] $bars {inp inn}
dummy nmos 8 4 1
foreach side {a b b a} {
    if {$side eq "a"} {
        unit nmos 8 4 2 n1 tail inp
    } else {
        unit nmos 8 4 2 n2 tail inn
    }
}
dummy nmos 8 4 1
set top [row_end p]

# input pair, upper half: ABBA BAAB
set bars {n1 n2 out1 mir}
row_start [next_base $top $bars] $bars {inp inn}
dummy nmos 8 0.5 2
foreach side {a b b a b a a b} {
    if {$side eq "a"} {
        unit nmos 8 0.5 8 out1 n1 inp
    } else {
        unit nmos 8 0.5 8 mir n2 inn
    }
}
dummy nmos 8 0.5 2
set top [row_end p]

# mirror, upper half: ABBA
set bars {p3 p4 mir out1}
row_start [next_base $top $bars] $bars {mir}
dummy pmos 10 0.5 2
foreach side {a b b a} {
    if {$side eq "a"} {
        unit pmos 10 0.5 48 mir p3 mir
    } else {
        unit pmos 10 0.5 48 out1 p4 mir
    }
}
dummy pmos 10 0.5 2
set top [row_end n]

# mirror, lower half: ABBA
set bars {vdd p3 p4}
row_start [next_base $top $bars] $bars {mir}
dummy pmos 5 0.5 2
foreach side {a b b a} {
    if {$side eq "a"} {
        unit pmos 5 0.5 26 p3 vdd mir
    } else {
        unit pmos 5 0.5 26 p4 vdd mir
    }
}
dummy pmos 5 0.5 2
set top [row_end n]

# output device, two rows of four units, and the EN pull-ups
set bars {vdd out}
row_start [next_base $top $bars] $bars {out1}
for {set i 0} {$i < 4} {incr i} {
    unit pmos 5 0.5 50 out vdd out1
}
set top [row_end n]

set bars {vdd out en_n out1}
row_start [next_base $top $bars] $bars {out1 en}
for {set i 0} {$i < 4} {incr i} {
    unit pmos 5 0.5 50 out vdd out1
}
unit pmos 1 0.13 1 en_n vdd en
unit pmos 1 0.13 1 out1 vdd en
set top [row_end n]
set bottom 0.0

# gate decoupling, 2 x 2 MIMs with their Metal5 plates (out1) and top plates (vdd) joined
set mim 70
set plate [expr {$mim / 2.0 + 0.6}]
set mim_gap 4.0
set mim_pitch [expr {2 * $plate + $mim_gap}]
box values 0 0 0 0
magic::gencell sg13g2::cap_cmim probe w $mim l $mim wmax 75 lmax 75
set decap [instance list celldef probe]
select cell probe
delete
set mim_x0 [expr {$row_x + $plate}]
set mim_y0 [expr {$top + 6.0 + $plate}]
foreach column {0 1} {
    foreach line {0 1} {
        box values 0 0 0 0
        getcell $decap child 0 0 parent [expr {$mim_x0 + $column * $mim_pitch}]um [expr {$mim_y0 + $line * $mim_pitch}]um
    }
}
set mim_x1 [expr {$mim_x0 + $mim_pitch}]
set mim_y1 [expr {$mim_y0 + $mim_pitch}]
foreach line {0 1} {
    set y [expr {$mim_y0 + $line * $mim_pitch}]
    rect m5 $mim_x0 [expr {$y - 3.0}] $mim_x1 [expr {$y + 3.0}]
}
rect m5 [expr {$mim_x0 - 3.0}] $mim_y0 [expr {$mim_x0 + 3.0}] $mim_y1
foreach line {0 1} {
    set y [expr {$mim_y0 + $line * $mim_pitch}]
    rect m6 $mim_x0 [expr {$y - 10.0}] $mim_x1 [expr {$y + 10.0}]
}
rect m6 [expr {$mim_x1 - 10.0}] $mim_y0 [expr {$mim_x1 + 10.0}] $mim_y1

# out1 plate down to its track, through Via4 on a Metal5 strap
set strap_y [expr {$mim_y0 - $plate + 4.0}]
rect m5 [expr {$track(out1) - 1.0}] [expr {$strap_y - 1.5}] [expr {$mim_x0 - $plate + 1.0}] [expr {$strap_y + 1.5}]
via via4 $track(out1) $strap_y 0.25

# vdd top plates to their track: TopMetal1 over a Metal5 island, TopVia1 and Via4
# TopMetal1 must enclose TopVia1 by 0.42 um, more than Magic's via5 gives.
set island_y [expr {$mim_y0 + 12.0}]
rect m6 [expr {$track(vdd) - 2.0}] [expr {$island_y - 2.0}] $mim_x0 [expr {$island_y + 2.0}]
rect m5 [expr {$track(vdd) - 1.2}] [expr {$island_y - 1.2}] [expr {$track(vdd) + 1.2}] [expr {$island_y + 1.2}]
via via5 $track(vdd) $island_y 0.6
via via4 $track(vdd) $island_y 0.25

# Miller network above the channel: rppd from out1 to cz, cap_cmim from cz to out
box values 0 0 0 0
magic::gencell sg13g2::rppd probe w 1 l 40 bar 0 guard 0
set nulling [instance list celldef probe]
select cell probe
delete
set rz_x -4.0
set rz_y [expr {$top + 24.0}]
box values 0 0 0 0
getcell $nulling child 0 0 parent ${rz_x}um ${rz_y}um
foreach {end net} {20.28 out1 -20.28 cz} {
    set y [expr {$rz_y + $end}]
    rect m2 [expr {$rz_x - 0.48}] [expr {$y - 0.3}] [expr {$rz_x + 0.48}] [expr {$y + 0.3}]
    via via2 $rz_x $y 0.15
    rect m3 [expr {$rz_x - 0.48}] [expr {$y - 0.3}] [expr {$track($net) + 0.3}] [expr {$y + 0.3}]
    via via3 $track($net) $y 0.15
}

box values 0 0 0 0
magic::gencell sg13g2::cap_cmim probe w 8 l 8
set miller [instance list celldef probe]
select cell probe
delete
set cc_x -14.0
set cc_y [expr {$top + 20.0}]
box values 0 0 0 0
getcell $miller child 0 0 parent ${cc_x}um ${cc_y}um
rect m5 $cc_x [expr {$cc_y - 1.5}] [expr {$track(out) + 1.0}] [expr {$cc_y + 1.5}]
via via4 $track(out) $cc_y 0.25
set cz_y [expr {$cc_y + 8.0}]
rect m6 [expr {$cc_x - 2.0}] $cc_y [expr {$cc_x + 2.0}] [expr {$cz_y + 2.0}]
rect m6 $cc_x [expr {$cz_y - 2.0}] [expr {$track(cz) + 2.0}] [expr {$cz_y + 2.0}]
rect m5 [expr {$track(cz) - 1.2}] [expr {$cz_y - 1.2}] [expr {$track(cz) + 1.2}] [expr {$cz_y + 1.2}]
via via5 $track(cz) $cz_y 0.6
via via4 $track(cz) $cz_y 0.25

# EN antenna diode in the channel below the first row
# The gates on EN see the whole Metal4 track, far over the kit's ratio without
# a diode (Ant.b). The diode is a dpantenna to VDD: ngspice stalls on the
# dantenna's darea card at every EN edge, which voids the transient benches.
box values 0 0 0 0
magic::gencell sg13g2::dpantenna probe w 0.78 l 0.78
set diode [instance list celldef probe]
select cell probe
delete
set diode_x $track(en)
set diode_y 1.4
box values 0 0 0 0
getcell $diode child 0 0 parent ${diode_x}um ${diode_y}um
via via2 $diode_x $diode_y 0.1
rect m3 [expr {$diode_x - 0.25}] [expr {$diode_y - 0.25}] [expr {$diode_x + 0.25}] [expr {$diode_y + 0.95}]
via via3 $diode_x [expr {$diode_y + 0.7}] 0.15

# its well tap ring to the vdd track, through the ring's left side
set ring_x [expr {$diode_x - 0.75}]
rect m1 [expr {$ring_x - 0.15}] [expr {$diode_y - 0.25}] [expr {$ring_x + 0.15}] [expr {$diode_y + 0.25}]
via via1 $ring_x $diode_y 0.1
rect m2 [expr {$ring_x - 0.15}] [expr {$diode_y - 0.7}] [expr {$ring_x + 0.15}] [expr {$diode_y + 0.15}]
via via2 $ring_x [expr {$diode_y - 0.45}] 0.1
rect m3 [expr {$track(vdd) - 0.3}] [expr {$diode_y - 0.7}] [expr {$ring_x + 0.15}] [expr {$diode_y - 0.2}]
via via3 $track(vdd) [expr {$diode_y - 0.45}] 0.15

# channel
set channel_top [expr {$top + 1.0}]
foreach net $nets {
    set y2 $channel_top
    if {$net eq "out1"} {
        set y2 [expr {$rz_y + 21.0}]
    } elseif {$net eq "vdd"} {
        set y2 [expr {$island_y + 1.0}]
    } elseif {$net in {out cz}} {
        set y2 [expr {$cz_y + 1.0}]
    }
    set half [expr {$track_width / 2.0}]
    rect m4 [expr {$track($net) - $half}] $bottom [expr {$track($net) + $half}] $y2
}

# ports on their tracks, in the schematic's order
set number 1
foreach port {inp inn out ibias en vdd vss} {
    box values $track($port)um 0.3um $track($port)um 0.3um
    label $port c m4
    port make $number
    incr number
}

select top cell
lef write build/layout/$cell.lef -hide
gds write build/layout/$cell.gds
quit -noprompt
