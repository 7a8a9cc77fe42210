# trim_dac: 77 PMOS unit sources in an 11 x 7 common-centroid array
#
# Every unit is one diffusion strip of 24 fingers, 16/1 um each: three
# fingers of the 48/1 triode device at the VDD end, then 21 of the 336/1
# cascode, so the self-cascode node stays inside the strip. Codes below
# (top row first, F the fixed part, 0 to 4 the bits); every group is
# symmetric about both axes and bit 0 sits in the centre. A row of dummy
# units runs above and below, and a four-finger dummy at each row end.
#
#   F F F F F F F
#   F 4 F F F 4 F
#   F 3 4 F 4 3 F
#   4 F 3 F 3 F 4
#   F 4 2 F 2 4 F
#   b b b B b b b
#   F F 1 0 1 F F
#   b b b R b b b
#   F 4 2 F 2 4 F
#   4 F 3 F 3 F 4
#   F 3 4 F 4 3 F
#   F 4 F F F 4 F
#   F F F F F F F
#
# The reference diode (R) and the buffer bias (B), a third of a unit each,
# sit in the centre column of two extra rows either side of the centre
# row, with a seven-finger dummy on each side and dummy units (b) across
# the rest of their rows. The extra rows are a mirror pair, so every
# group keeps its centroid.
#
# Wiring: Metal1 on the source and drain stripes, one Metal2 strap a net
# across each strip, Metal3 tracks up each column, and Metal4 buses in a
# channel under the array. The centre column has four more tracks for the
# two branches and their dummies. The switches, the EN logic, the boost
# and the gate-line MIM sit under the channel and reach their buses with
# Metal5 stubs.

set map {
    "F F F F F F F"
    "F 4 F F F 4 F"
    "F 3 4 F 4 3 F"
    "4 F 3 F 3 F 4"
    "F 4 2 F 2 4 F"
    "F F 1 0 1 F F"
    "F 4 2 F 2 4 F"
    "4 F 3 F 3 F 4"
    "F 3 4 F 4 3 F"
    "F 4 F F F 4 F"
    "F F F F F F F"
}

# strip geometry
set finger_w 16.0
set gate_l 1.0
set region 0.48
set gate_pitch [expr {$region + $gate_l}]
set unit_fingers 24
set unit_w [expr {$unit_fingers * $gate_pitch + $region}]
set column_pitch [expr {$unit_w + 1.2}]
set row_pitch 19.6
set side_fingers 4
set side_w [expr {$side_fingers * $gate_pitch + $region}]

# channel buses, top to bottom
set buses {vdd iout gline gate0 gate1 gate2 gate3 gate4 mid_fix mid0 mid1 mid2 mid3 mid4
           ibuf iref en en_n vss det bst nor_mid
           trim0 trim1 trim2 trim3 trim4 trim0_n trim1_n trim2_n trim3_n trim4_n}
# The vdd and iout buses carry the whole DAC current (about 3 mA at code
# 31 and ff_hot), so they are 2.4 um wide against 0.4 um for the rest.
set bus_top -1.8
set bus_space 0.4
set channel_left -56.0
set channel_right [expr {2 * $side_w + 1.2 + 7 * $column_pitch}]
set edge $bus_top
foreach net $buses {
    set bus_half($net) [expr {$net in {vdd iout} ? 1.2 : 0.2}]
    set bus_y($net) [expr {$edge - $bus_half($net)}]
    set edge [expr {$edge - 2 * $bus_half($net) - $bus_space}]
}
set channel_bottom [expr {$edge + $bus_space - 0.6}]

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# pads on Metal(low..high) with the vias between them
proc stack {x y low high} {
    for {set level $low} {$level <= $high} {incr level} {
        square m$level $x $y 0.25
    }
    for {set level $low} {$level < $high} {incr level} {
        square v$level $x $y 0.15
    }
}

# a Metal5 stub from a terminal up to its channel bus
proc stub {net x y low} {
    global bus_y
    stack $x $y $low 5
    set top $bus_y($net)
    rect m5 [expr {$x - 0.2}] [expr {$y - 0.25}] [expr {$x + 0.2}] [expr {$top + 0.25}]
    square v4 $x $top 0.15
}

# a Metal3 column track down to its bus, with Via3 cuts over the bus's width
proc track {net x top} {
    global bus_y bus_half
    set reach [expr {$bus_half($net) - 0.05}]
    rect m3 [expr {$x - 0.2}] [expr {$bus_y($net) - $reach - 0.1}] [expr {$x + 0.2}] $top
    rect v3 [expr {$x - 0.15}] [expr {$bus_y($net) - $reach}] [expr {$x + 0.15}] [expr {$bus_y($net) + $reach}]
}

# PMOS strip: horizontal diffusion, vertical 16 um fingers, an ntap under
# it, one Metal2 strap a source/drain net and a gate strap on top.
# Returns net, lower and upper y of each via2 window.
proc strip {x y nets gate} {
    global finger_w gate_l region gate_pitch
    set fingers [expr {[llength $nets] - 1}]
    set right [expr {$x + $fingers * $gate_pitch + $region}]
    set diff_bottom [expr {$y + 1.4}]
    set diff_top [expr {$diff_bottom + $finger_w}]
    set poly_strap [expr {$diff_top + 0.4}]

    rect ntap $x [expr {$y + 0.3}] $right [expr {$y + 0.9}]
    rect ntapc [expr {$x + 0.1}] [expr {$y + 0.4}] [expr {$right - 0.1}] [expr {$y + 0.8}]
    rect m1 $x [expr {$y + 0.35}] $right [expr {$y + 0.85}]
    rect pdiff $x $diff_bottom $right $diff_top

    # straps in order of first use
    set slots {}
    foreach net $nets {
        if {[lsearch -exact $slots $net] < 0} {lappend slots $net}
    }
    set windows {}
    foreach net $slots {
        set strap [expr {$diff_bottom + 1.0 + 2.6 * [lsearch -exact $slots $net]}]
        set strap_of($net) $strap
        rect m2 $x $strap $right [expr {$strap + 2.0}]
        lappend windows [list $net [expr {$strap + 1.4}] [expr {$strap + 1.7}]]
    }

    # source and drain stripes
    for {set r 0} {$r <= $fingers} {incr r} {
        set left [expr {$x + $r * $gate_pitch}]
        set net [lindex $nets $r]
        rect pdc [expr {$left + 0.12}] [expr {$diff_bottom + 0.3}] [expr {$left + 0.36}] [expr {$diff_top - 0.3}]
        set bottom [expr {$net eq "vdd" ? $y + 0.35 : $diff_bottom + 0.25}]
        rect m1 [expr {$left + 0.12}] $bottom [expr {$left + 0.36}] [expr {$diff_top - 0.25}]
        set via $strap_of($net)
        rect v1 [expr {$left + 0.14}] [expr {$via + 0.2}] [expr {$left + 0.34}] [expr {$via + 0.5}]
    }

    # gates and their strap
    set first [expr {$x + $region}]
    set last [expr {$right - $region}]
    for {set g 0} {$g < $fingers} {incr g} {
        set left [expr {$first + $g * $gate_pitch}]
        rect poly $left [expr {$diff_bottom - 0.3}] [expr {$left + $gate_l}] [expr {$poly_strap + 0.7}]
        rect v1 [expr {$left + 0.35}] [expr {$poly_strap + 0.75}] [expr {$left + 0.65}] [expr {$poly_strap + 1.05}]
    }
    rect poly $first $poly_strap $last [expr {$poly_strap + 0.7}]
    rect pc [expr {$first + 0.1}] [expr {$poly_strap + 0.15}] [expr {$last - 0.1}] [expr {$poly_strap + 0.55}]
    rect m1 $first [expr {$poly_strap + 0.1}] $last [expr {$poly_strap + 1.2}]
    rect m2 $first [expr {$poly_strap + 0.65}] $last [expr {$poly_strap + 1.75}]
    lappend windows [list $gate [expr {$poly_strap + 1.35}] [expr {$poly_strap + 1.65}]]
    return $windows
}

# the tracks that pass over a strip from left to right
proc over {tracks left right} {
    set found {}
    foreach {net x} $tracks {
        if {$x > $left && $x < $right} {lappend found $net $x}
    }
    return $found
}

# via2 from every strap of a strip onto the tracks that carry its net
proc tap_tracks {windows tracks} {
    foreach window $windows {
        lassign $window net low high
        foreach {track x} $tracks {
            if {$track eq $net} {
                rect v2 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $high
            }
        }
    }
}

# single-finger device drawn upright: source at the bottom, drain on top,
# gate contact to the left. Terminal stubs at gate, drain and source x.
proc fet {type x y w l gate source drain} {
    set xg [expr {$x + 0.5}]
    set left [expr {$x + 1.6}]
    set right [expr {$left + $w}]
    set xd [expr {$right + 0.9}]
    set xs [expr {$right + 1.9}]
    set top [expr {$y + 1.1 + $l}]
    set yg [expr {$y + 0.55 + $l / 2.0}]
    set ys [expr {$y + 0.25}]
    set yd [expr {$top - 0.25}]

    rect ${type}diff $left $y $right $top
    rect ${type}dc [expr {$left + 0.07}] [expr {$y + 0.1}] [expr {$right - 0.07}] [expr {$y + 0.4}]
    rect ${type}dc [expr {$left + 0.07}] [expr {$top - 0.4}] [expr {$right - 0.07}] [expr {$top - 0.1}]
    rect poly [expr {$xg - 0.27}] [expr {$y + 0.55}] [expr {$right + 0.2}] [expr {$y + 0.55 + $l}]
    square poly $xg $yg 0.27
    square pc $xg $yg 0.2
    rect m1 [expr {$left + 0.02}] [expr {$ys - 0.2}] [expr {$xs + 0.25}] [expr {$ys + 0.2}]
    rect m1 [expr {$left + 0.02}] [expr {$yd - 0.2}] [expr {$xd + 0.25}] [expr {$yd + 0.2}]

    stub $gate $xg $yg 1
    stub $source $xs $ys 1
    stub $drain $xd $yd 1
    return [expr {$w + 4.5}]
}

load trim_dac -silent
box values 0 0 0 0

# unit array with its dummy rows and row-end dummies
set unit_nets {vdd mid vdd mid}
for {set r 4} {$r <= $unit_fingers} {incr r} {
    lappend unit_nets [expr {$r % 2 ? "mid" : "iout"}]
}
set dummy_nets [lrepeat [expr {$unit_fingers + 1}] vdd]
set side_nets [lrepeat [expr {$side_fingers + 1}] vdd]
set first_column [expr {$side_w + 1.2}]

# rows from the bottom
set rows [list dummy]
for {set line 10} {$line > 5} {incr line -1} {
    lappend rows [lindex $map $line]
}
lappend rows reference [lindex $map 5] buffer
for {set line 4} {$line >= 0} {incr line -1} {
    lappend rows [lindex $map $line]
}
lappend rows dummy
set row_count [llength $rows]
set array_top [expr {$row_count * $row_pitch}]

# reference and buffer branches, each centred in its slot between two
# seven-finger dummies
set centre_column 3
set branch_fingers 8
set branch_w [expr {$branch_fingers * $gate_pitch + $region}]
set branch_dummy_fingers 7
set branch_dummy_w [expr {$branch_dummy_fingers * $gate_pitch + $region}]
set branch_gap [expr {($unit_w - $branch_w - 2 * $branch_dummy_w) / 2.0}]
set branch_nets(reference) {vdd mid_ref gline mid_ref gline mid_ref gline mid_ref gline}
set branch_nets(buffer) {vdd mid_buf ibuf mid_buf ibuf mid_buf ibuf mid_buf ibuf}
set branch_dummy_nets [lrepeat [expr {$branch_dummy_fingers + 1}] vdd]
set buffer_top [expr {([lsearch -exact $rows buffer] + 1) * $row_pitch}]

for {set c 0} {$c < 7} {incr c} {
    set codes {}
    foreach line $map {
        set code [lindex $line $c]
        if {[lsearch -exact $codes $code] < 0} {lappend codes $code}
    }
    set tracks {}
    set nets {vdd iout}
    foreach code [lsort $codes] {
        if {$code eq "F"} {
            lappend nets gline mid_fix
        } else {
            lappend nets gate$code mid$code
        }
    }
    set x0 [expr {$first_column + $c * $column_pitch}]
    set i 0
    foreach net $nets {
        set x [expr {$x0 + 0.8 + $i * 1.0}]
        lappend tracks $net $x
        track $net $x $array_top
        incr i
    }

    # The centre column's extra tracks run up to the buffer row only: three
    # over the middle of the slot where the branches sit, and vdd over the
    # dummy right of them, which no column track reaches.
    set local {}
    if {$c == $centre_column} {
        set middle [expr {$x0 + $unit_w / 2.0}]
        set outer [expr {$x0 + $unit_w - $branch_dummy_w / 2.0}]
        foreach net {vdd gline ibuf vdd} x [list [expr {$middle - 1.0}] $middle [expr {$middle + 1.0}] $outer] {
            lappend local $net $x
            track $net $x $buffer_top
        }
    }

    for {set row 0} {$row < $row_count} {incr row} {
        set y [expr {$row * $row_pitch}]
        set kind [lindex $rows $row]
        set reach $tracks
        if {$y < $buffer_top} {lappend reach {*}$local}
        if {$kind in {reference buffer}} {
            if {$c != $centre_column} {
                tap_tracks [strip $x0 $y $dummy_nets vdd] $reach
                continue
            }
            set x $x0
            foreach nets [list $branch_dummy_nets $branch_nets($kind) $branch_dummy_nets] \
                    gate {vdd gline vdd} width [list $branch_dummy_w $branch_w $branch_dummy_w] {
                tap_tracks [strip $x $y $nets $gate] [over $reach $x [expr {$x + $width}]]
                set x [expr {$x + $width + $branch_gap}]
            }
            continue
        }
        if {$kind eq "dummy"} {
            tap_tracks [strip $x0 $y $dummy_nets vdd] $reach
            continue
        }
        set code [lindex $kind $c]
        if {$code eq "F"} {
            set mid mid_fix
            set gate gline
        } else {
            set mid mid$code
            set gate gate$code
        }
        set nets [string map [list mid $mid] $unit_nets]
        tap_tracks [strip $x0 $y $nets $gate] $reach
    }
}

foreach x0 [list 0 [expr {$channel_right - $side_w}]] {
    set x [expr {$x0 + $side_w / 2.0}]
    track vdd $x $array_top
    for {set row 0} {$row < $row_count} {incr row} {
        tap_tracks [strip $x0 [expr {$row * $row_pitch}] $side_nets vdd] [list vdd $x]
    }
}
rect nwell -0.8 0 [expr {$channel_right + 0.8}] $array_top

# channel
foreach net $buses {
    set y $bus_y($net)
    rect m4 $channel_left [expr {$y - $bus_half($net)}] $channel_right [expr {$y + $bus_half($net)}]
}

# switches, EN logic and boost: PMOS row over NMOS row, one x slot each
set logic_left 2.0
set pmos_y [expr {$channel_bottom - 5.0}]
set nmos_y [expr {$pmos_y - 12.5}]
set devices {}
for {set k 0} {$k < 5} {incr k} {
    lappend devices \
        p 1 0.13 trim$k vdd trim${k}_n \
        n 0.5 0.13 trim$k vss trim${k}_n \
        n 1 0.5 trim$k gline gate$k \
        p 1 0.5 trim${k}_n gline gate$k \
        p 1 0.5 trim$k vdd gate$k
}
lappend devices \
    p 1 0.13 en vdd en_n \
    n 0.5 0.13 en vss en_n \
    n 4 0.13 en iref gline \
    p 4 0.13 en_n gline iref \
    p 1 0.5 en vdd gline \
    n 2 0.13 en_n vss iref \
    p 16 1 gline vdd det \
    n 0.5 10 vdd vss det \
    p 1 0.13 det vdd nor_mid \
    p 1 0.13 en_n nor_mid bst \
    n 0.5 0.13 det vss bst \
    n 0.5 0.13 en_n vss bst \
    n 0.5 1 bst vss gline

stub vdd [expr {$logic_left + 0.5}] [expr {$pmos_y + 3.3}] 1
stub vss [expr {$logic_left + 1.5}] [expr {$nmos_y - 0.7}] 1
set x [expr {$logic_left + 2.5}]
foreach {type w l gate source drain} $devices {
    set y [expr {$type eq "p" ? $pmos_y : $nmos_y}]
    set x [expr {$x + [fet $type $x $y $w $l $gate $source $drain]}]
}
set logic_right $x
rect ntap $logic_left [expr {$pmos_y + 3.0}] $logic_right [expr {$pmos_y + 3.6}]
rect ntapc [expr {$logic_left + 0.1}] [expr {$pmos_y + 3.1}] [expr {$logic_right - 0.1}] [expr {$pmos_y + 3.5}]
rect m1 $logic_left [expr {$pmos_y + 3.05}] $logic_right [expr {$pmos_y + 3.55}]
rect nwell [expr {$logic_left - 0.4}] [expr {$pmos_y - 0.6}] [expr {$logic_right + 0.4}] [expr {$pmos_y + 3.9}]
rect ptap $logic_left [expr {$nmos_y - 1.0}] $logic_right [expr {$nmos_y - 0.4}]
rect ptapc [expr {$logic_left + 0.1}] [expr {$nmos_y - 0.9}] [expr {$logic_right - 0.1}] [expr {$nmos_y - 0.5}]
rect m1 $logic_left [expr {$nmos_y - 0.95}] $logic_right [expr {$nmos_y - 0.45}]

# gate-line MIM, 50 x 50 um, left of the logic: Metal5 bottom plate to VDD,
# TopMetal1 top plate to the gate line
set mim 50.0
set mim_x [expr {$channel_left + 2.0}]
set mim_top [expr {$channel_bottom - 3.0}]
set mim_y [expr {$mim_top - $mim}]
rect m5 [expr {$mim_x - 0.6}] [expr {$mim_y - 0.6}] [expr {$mim_x + $mim + 0.6}] [expr {$mim_top + 0.6}]
rect mimcap $mim_x $mim_y [expr {$mim_x + $mim}] $mim_top
rect mimcc [expr {$mim_x + 0.2}] [expr {$mim_y + 0.2}] [expr {$mim_x + $mim - 0.2}] [expr {$mim_top - 0.2}]
set plate_x [expr {$mim_x + 5.0}]
rect m5 [expr {$plate_x - 1.0}] $mim_top [expr {$plate_x + 1.0}] [expr {$bus_y(vdd) + 0.5}]
rect v4 [expr {$plate_x - 0.8}] [expr {$bus_y(vdd) - 0.15}] [expr {$plate_x + 0.8}] [expr {$bus_y(vdd) + 0.15}]
set top_x [expr {$mim_x + 40.0}]
rect m6 [expr {$top_x - 1.5}] [expr {$mim_top - 2.0}] [expr {$top_x + 1.5}] [expr {$bus_y(gline) + 1.5}]
rect m5 [expr {$top_x - 1.0}] [expr {$bus_y(gline) - 1.0}] [expr {$top_x + 1.0}] [expr {$bus_y(gline) + 1.0}]
rect v5 [expr {$top_x - 0.5}] [expr {$bus_y(gline) - 0.5}] [expr {$top_x + 0.5}] [expr {$bus_y(gline) + 0.5}]
rect v4 [expr {$top_x - 0.8}] [expr {$bus_y(gline) - 0.15}] [expr {$top_x + 0.8}] [expr {$bus_y(gline) + 0.15}]

# ports on the Metal4 buses, in schematic order
set number 1
foreach port {iout ibuf iref en trim4 trim3 trim2 trim1 trim0 vdd vss} {
    set x [expr {$channel_left + 0.5}]
    box values ${x}um $bus_y($port)um ${x}um $bus_y($port)um
    label $port c m4
    port make $number
    incr number
}

select top cell
puts "trim_dac bounding box (um): [box values]"
lef write build/layout/trim_dac.lef -hide
gds write build/layout/trim_dac.gds
quit -noprompt
