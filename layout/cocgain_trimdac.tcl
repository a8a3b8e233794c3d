proc um {value} { format %.3fum $value }

proc draw {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc place {cell name x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
}

# The kit's columns are 0.23 um wide, so met1 is widened to the via's width over the whole track
proc via1 {x y0 y1} {
    draw metal1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
    draw via1 [expr {$x - 0.13}] [expr {$y0 + 0.1}] [expr {$x + 0.13}] [expr {$y1 - 0.1}]
}
# One via1 cut with both metals 0.085 um beyond it on two opposite sides, along x or y
proc cut1 {x y {m1 y} {m2 y}} {
    foreach layer {metal1 metal2} along [list $m1 $m2] {
        set dx [expr {$along eq "x" ? 0.17 : 0.13}]
        set dy [expr {$along eq "x" ? 0.13 : 0.17}]
        draw $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    }
    draw via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y0 y1} { draw via2 [expr {$x - 0.4}] [expr {$y0 + 0.05}] [expr {$x + 0.4}] [expr {$y1 - 0.05}] }
proc riser {x y0 y1} { draw metal3 [expr {$x - 0.45}] [expr {min($y0, $y1)}] [expr {$x + 0.45}] [expr {max($y0, $y1)}] }

proc track {x0 x1 span} {
    lassign $span y0 y1
    draw metal2 $x0 $y0 $x1 $y1
}
proc shift {span dy} { list [expr {[lindex $span 0] + $dy}] [expr {[lindex $span 1] + $dy}] }

# Column i of an nf-finger device centred at x0, pitch l + 0.29
proc column_x {x0 nf pitch i} { expr {$x0 + ($i - $nf / 2.0) * $pitch} }

# li from a column to its ring's side column, which ties a body, a dummy or a well
proc tie {x_from x_to y} {
    draw locali [expr {min($x_from, $x_to)}] [expr {$y - 0.5}] [expr {max($x_from, $x_to)}] [expr {$y + 0.5}]
}

# DEVICE CELLS
set unit [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 7 l 4 nf 1 m 1 guard 1]
set diode_nf 16
set diode_pitch 4.29
set diode [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 18.67 l 4 nf $diode_nf m 1 guard 1]
set pair_nf 10
set pair_pitch 4.29
set pair [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt \
    w 25 l 4 nf $pair_nf m 1 guard 1]
set tail_nf 2
set tail_pitch 2.29
set tail [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w 20 l 2 nf $tail_nf m 1 guard 1 viagt 100]
set logic_p [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w 0.84 l 0.5 nf 1 m 1 guard 1 viagt 100]
set logic_n [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 0.42 l 0.5 nf 1 m 1 guard 1 viagb 100]
set switch [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 1 l 0.5 nf 1 m 1 guard 1 viagb 100]

file delete -force cocgain_trimdac.mag
load cocgain_trimdac

# SINK ARRAY
# Bit numbers of the 4 x 8 units, top row first. Bit 4 is a checkerboard, every other bit is
# made of pairs mirrored through the centre, and D is the dummy in the 32nd place.
#
#     3 4 3 4 1 4 3 4
#     4 2 4 D 4 2 4 3
#     3 4 2 4 0 4 2 4
#     4 3 4 1 4 3 4 3
#
# A row and a column of dummy units close the array on every side.
set array_map {
    {4 3 4 1 4 3 4 3}
    {3 4 2 4 0 4 2 4}
    {4 2 4 D 4 2 4 3}
    {3 4 3 4 1 4 3 4}
}
set unit_dx 5.43          ;# abutting rings share their tap columns
set unit_dy 8.57
set unit_column 2.145     ;# source column left of the gate, drain column right
set unit_ring_x 2.715
set unit_ring_y 4.285
proc unit_x {column} { global unit_dx; expr {($column - 4.5) * $unit_dx} }
proc unit_y {row} { global unit_dy; expr {($row - 2.5) * $unit_dy} }

# Tracks of an active row, relative to the row's centre
set gate_track {3.62 4.12}
set vss_track {-3.15 -2.55}
set sink_tracks {{-1.95 -1.45} {-0.85 -0.35} {0.25 0.75} {1.35 1.85} {2.45 2.95}}
set array_edge 27.0

set letters [split ABCDEFGHIJKLMNOP ""]
set used {0 0 0 0 0}
set dummies 0
set row_bits {}
for {set row 0} {$row < 6} {incr row} {
    set bits {}
    for {set column 0} {$column < 10} {incr column} {
        set x [unit_x $column]
        set y [unit_y $row]
        set bit D
        if {$row >= 1 && $row <= 4 && $column >= 1 && $column <= 8} {
            set bit [lindex $array_map [expr {$row - 1}] [expr {$column - 1}]]
        }
        if {$bit eq "D"} {
            place $unit XDUM[incr dummies] $x $y
            # gate, source and drain tied to the ring on li
            draw locali [expr {$x - 0.5}] [expr {$y + 3.8}] [expr {$x + 0.5}] [expr {$y + 4.25}]
            tie [expr {$x - $unit_column - 0.05}] [expr {$x - $unit_ring_x + 0.05}] $y
            tie [expr {$x + $unit_column + 0.05}] [expr {$x + $unit_ring_x - 0.05}] $y
            if {$row >= 1 && $row <= 4 && ($column == 0 || $column == 9)} {
                via1 [expr {$x - $unit_column}] {*}[shift $vss_track $y]
                via1 [expr {$x + $unit_column}] {*}[shift $vss_track $y]
            }
            continue
        }
        set count [expr {1 << $bit}]
        set index [lindex $used $bit]
        lset used $bit [expr {$index + 1}]
        place $unit XSINK$bit[expr {$count > 1 ? [lindex $letters $index] : ""}] $x $y
        lappend bits $bit
        via1 [expr {$x - $unit_column}] {*}[shift $vss_track $y]
        via1 [expr {$x + $unit_column}] {*}[shift [lindex $sink_tracks $bit] $y]
        draw via1 [expr {$x - 0.8}] [expr {$y + 3.66}] [expr {$x + 0.8}] [expr {$y + 3.92}]
    }
    lappend row_bits [lsort -unique $bits]
}

for {set row 1} {$row <= 4} {incr row} {
    set y [unit_y $row]
    track -$array_edge $array_edge [shift $gate_track $y]
    track -$array_edge $array_edge [shift $vss_track $y]
    foreach bit [lindex $row_bits $row] {
        track -$array_edge $array_edge [shift [lindex $sink_tracks $bit] $y]
    }
}

# DIODE UNITS
# Left of the array, in two rows of half-width fingers that share a tap row, so that no
# diffusion lies more than 15 um from a tap (LU.2). Even columns are vss, odd ones sinkgate.
set diode_x -64.04
set diode_half 9.335
set diode_ring 34.89
set diode_low [expr {[unit_y 0] - $unit_ring_y + $diode_half + 0.785}]
set diode_rows [list $diode_low [expr {$diode_low + 2 * ($diode_half + 0.785)}]]
set first [expr {[column_x $diode_x $diode_nf $diode_pitch 0] + 0.165}]
set last [expr {[column_x $diode_x $diode_nf $diode_pitch $diode_nf] - 0.165}]
foreach name {XDIODEB XDIODEA} y $diode_rows {
    place $diode $name $diode_x $y
    set gate [list [expr {$y + $diode_half + 0.16}] [expr {$y + $diode_half + 0.44}]]
    set sinkgate [list [expr {$y + 7.5}] [expr {$y + 8.5}]]
    set vss [list [expr {$y - 8.5}] [expr {$y - 7.5}]]
    for {set i 0} {$i <= $diode_nf} {incr i} {
        set x [column_x $diode_x $diode_nf $diode_pitch $i]
        if {$i % 2} { via1 $x {*}$sinkgate } else { via1 $x {*}$vss }
    }
    draw metal1 $first [lindex $gate 0] $last [lindex $gate 1]
    for {set i 0} {$i < $diode_nf} {incr i} {
        set x [expr {[column_x $diode_x $diode_nf $diode_pitch $i] + $diode_pitch / 2.0}]
        draw via1 [expr {$x - 1.0}] [lindex $gate 0] [expr {$x + 1.0}] [lindex $gate 1]
    }
    draw metal2 [expr {$diode_x - $diode_ring + 0.4}] [lindex $sinkgate 0] \
        [expr {$diode_x + $diode_ring - 0.4}] [lindex $gate 1]
    track [expr {$diode_x - $diode_ring + 0.4}] [expr {$diode_x + $diode_ring - 0.4}] $vss
    foreach side {-1 1} {
        tie [expr {$diode_x + $side * ($diode_ring - 0.05)}] \
            [expr {$diode_x + $side * ($diode_nf / 2.0 * $diode_pitch + 0.05)}] $y
    }
    lappend diode_sinkgate $sinkgate
    lappend diode_vss $vss
}

# PAIR AND TAIL REPLICAS
# XPAIR sits in its own n-well, tied to tail through its outer source columns.
set pair_x 51.785
set pair_y 0.0
set pair_half 12.5
set pair_ring 22.02
place $pair XPAIR $pair_x $pair_y
set pair_tail [list [expr {$pair_y + 11.0}] [expr {$pair_y + 12.0}]]
set pair_sinkgate [list [expr {$pair_y + 9.0}] [expr {$pair_y + 10.0}]]
for {set i 0} {$i <= $pair_nf} {incr i} {
    set x [column_x $pair_x $pair_nf $pair_pitch $i]
    if {$i % 2} { via1 $x {*}$pair_sinkgate } else { via1 $x {*}$pair_tail }
}
set pair_span [expr {$pair_nf / 2.0 * $pair_pitch + 0.3}]
track [expr {$pair_x - $pair_span}] [expr {$pair_x + $pair_span}] $pair_tail
track [expr {$pair_x - $pair_span}] [expr {$pair_x + $pair_span}] $pair_sinkgate
foreach side {-1 1} {
    tie [expr {$pair_x + $side * ($pair_ring - 0.05)}] \
        [expr {$pair_x + $side * ($pair_nf / 2.0 * $pair_pitch + 0.05)}] $pair_y
}

# XTAIL is drawn in the op-amp's 20 um tail fingers, because the kit's width terms move the
# drain current by a few percent between finger widths and the replica must follow the tail.
# Its top ring is level with the inverters' vdd rail, which runs across both.
set logic_p_y 39.0
set tail_half 10.0
set tail_x 64.0
set tail_y [expr {$logic_p_y - 9.58}]
place $tail XTAIL $tail_x $tail_y
set tail_vdd [list [expr {$tail_y + 7.0}] [expr {$tail_y + 8.0}]]
set tail_tail [list [expr {$tail_y - 8.0}] [expr {$tail_y - 7.0}]]
for {set i 0} {$i <= $tail_nf} {incr i} {
    set x [column_x $tail_x $tail_nf $tail_pitch $i]
    if {$i % 2} { via1 $x {*}$tail_tail } else { via1 $x {*}$tail_vdd }
}
set tail_span [expr {$tail_nf / 2.0 * $tail_pitch + 0.3}]
track [expr {$tail_x - $tail_span}] [expr {$tail_x + $tail_span}] $tail_tail
set rail [list [expr {$tail_y + $tail_half + 0.715}] [expr {$tail_y + $tail_half + 0.945}]]
draw metal2 [expr {$tail_x - $tail_span}] [lindex $tail_vdd 0] [expr {$tail_x + $tail_span}] [expr {[lindex $rail 1] + 0.015}]
draw via1 [expr {$tail_x - 2.0}] [expr {[lindex $rail 0] - 0.015}] [expr {$tail_x + 2.0}] [expr {[lindex $rail 1] + 0.015}]

# SWITCH GROUP
# One slice per bit, bit 4 on the left, then the enable slice. Each slice has two device
# columns: inverter over switch A on the left, buffer over switch B on the right.
set logic_n_y 35.6
set switch_y 32.5
set cell_dx 1.93
set first_slice -10.615
set logic_column 0.395
proc slice_x {slice} { global first_slice; expr {$first_slice + 3.86 * $slice} }

for {set bit 4} {$bit >= 0} {incr bit -1} {
    set left [slice_x [expr {4 - $bit}]]
    set right [expr {$left + $cell_dx}]
    place $logic_p XINVP$bit $left $logic_p_y
    place $logic_p XBUFP$bit $right $logic_p_y
    place $logic_n XINVN$bit $left $logic_n_y
    place $logic_n XBUFN$bit $right $logic_n_y
    place $switch XSWA$bit $left $switch_y
    place $switch XSWB$bit $right $switch_y
}
set left [slice_x 5]
place $logic_p XENP $left $logic_p_y
place $logic_n XENN $left $logic_n_y
place $logic_n XHOLD [expr {$left + $cell_dx}] $logic_n_y

# Levels of the pads, the channels and the buses below the group
set p_low [list [expr {$logic_p_y - 0.855}] [expr {$logic_p_y - 0.625}]]
set p_high [list [expr {$logic_p_y + 0.625}] [expr {$logic_p_y + 0.855}]]
set n_high [list [expr {$logic_n_y + 0.37}] [expr {$logic_n_y + 0.60}]]
set s_high [list [expr {$switch_y + 0.66}] [expr {$switch_y + 0.89}]]
set upper_channel 37.08    ;# between the n and p rows
set lower_channel 34.18    ;# between the switch and n rows
set n_rail [list [expr {$logic_n_y - 1.11}] [expr {$logic_n_y - 0.88}]]
set s_rail [list [expr {$switch_y - 1.40}] [expr {$switch_y - 1.17}]]
set p_rail $rail
set landing {30.2 30.8}
set outa_bus {29.3 29.8}
set outb_bus {28.5 29.0}
set sinkgate_bus {27.0 27.6}
set vss_bus {-28.0 -27.0}
set top_edge 41.0

# Vertical met1 from a gate pad to y, with a via at y into a met2 stub that reaches x_to
proc gate_stub {x pad y x_to} {
    draw metal1 [expr {$x - 0.23}] [expr {min([lindex $pad 0], $y - 0.13)}] \
        [expr {$x + 0.23}] [expr {max([lindex $pad 1], $y + 0.13)}]
    set via [expr {$x - 0.1}]
    cut1 $via $y y x
    draw metal2 [expr {min($via - 0.13, $x_to - 0.13)}] [expr {$y - 0.13}] \
        [expr {max($via + 0.13, $x_to + 0.13)}] [expr {$y + 0.13}]
}

# Met2 from a drain at y_top down to the lower channel, then met1 across to the switch's gate
proc switch_gate {x_drain y_top x_gate pad} {
    global lower_channel
    draw metal2 [expr {$x_drain - 0.13}] [expr {$lower_channel - 0.13}] [expr {$x_drain + 0.13}] $y_top
    cut1 $x_drain $lower_channel x y
    draw metal1 [expr {$x_gate - 0.23}] [expr {$lower_channel - 0.13}] [expr {$x_drain + 0.13}] [expr {$lower_channel + 0.13}]
    draw metal1 [expr {$x_gate - 0.23}] [lindex $pad 0] [expr {$x_gate + 0.23}] [expr {$lower_channel + 0.13}]
}

for {set slice 0} {$slice <= 5} {incr slice} {
    set left [slice_x $slice]
    set right [expr {$left + $cell_dx}]
    set drain [expr {$left + $logic_column}]

    # input, from the top edge to both inverter gates
    draw metal1 [expr {$left - 0.23}] [lindex $n_high 0] [expr {$left + 0.23}] [lindex $p_low 1]
    cut1 $left [expr {[lindex $p_high 0] + 0.13}] x x
    draw metal2 [expr {$left - 0.13}] [lindex $p_high 0] [expr {$left + 0.13}] $top_edge

    # inverter output, the same column in both rows
    cut1 $drain $logic_p_y
    cut1 $drain $logic_n_y
    draw metal2 [expr {$drain - 0.13}] [expr {$logic_n_y - 0.13}] [expr {$drain + 0.13}] [expr {$logic_p_y + 0.13}]

    # sources tied to the rings
    set sources [list $left $logic_p_y $left $logic_n_y $right $logic_n_y]
    if {$slice < 5} { lappend sources $right $logic_p_y }
    foreach {x y} $sources {
        draw locali [expr {$x - 0.95}] [expr {$y - 0.15}] [expr {$x - 0.35}] [expr {$y + 0.15}]
    }

    if {$slice == 5} {
        # en_b drives XHOLD, whose drain holds outb
        gate_stub $right $n_high $upper_channel $drain
        set hold [expr {$right + $logic_column}]
        cut1 $hold $logic_n_y
        draw metal2 [expr {$hold - 0.13}] [lindex $outb_bus 0] [expr {$hold + 0.13}] [expr {$logic_n_y + 0.13}]
        via1 $hold {*}$outb_bus
        continue
    }

    # buffer gates from the inverter output, buffer output in both rows
    draw metal1 [expr {$right - 0.23}] [lindex $n_high 0] [expr {$right + 0.23}] [lindex $p_low 1]
    gate_stub $right $n_high $upper_channel $drain
    set buffer [expr {$right + $logic_column}]
    cut1 $buffer $logic_p_y
    cut1 $buffer $logic_n_y
    draw metal2 [expr {$buffer - 0.13}] [expr {$logic_n_y - 0.13}] [expr {$buffer + 0.13}] [expr {$logic_p_y + 0.13}]

    # switch gates
    switch_gate $drain [expr {$logic_n_y + 0.13}] $left $s_high
    switch_gate $buffer [expr {$logic_n_y + 0.13}] $right $s_high

    # switch A drain to outa, switch B drain to outb, the shared source down to the array
    set outa [expr {$left - $logic_column}]
    cut1 $outa $switch_y
    draw metal2 [expr {$outa - 0.13}] [lindex $outa_bus 0] [expr {$outa + 0.13}] [expr {$switch_y + 0.13}]
    via1 $outa {*}$outa_bus
    set outb [expr {$right + $logic_column}]
    cut1 $outb $switch_y
    draw metal2 [expr {$outb - 0.13}] [lindex $outb_bus 0] [expr {$outb + 0.13}] [expr {$switch_y + 0.13}]
    via1 $outb {*}$outb_bus
    foreach x [list [expr {$left + $logic_column}] [expr {$right - $logic_column}]] {
        cut1 $x $switch_y
        draw metal2 [expr {$x - 0.13}] [lindex $landing 0] [expr {$x + 0.13}] [expr {$switch_y + 0.13}]
    }
    draw metal2 [expr {$left + 0.265}] [lindex $landing 0] [expr {$right - 0.265}] [lindex $landing 1]
}

# RAILS
set group_left [expr {[slice_x 0] - 0.965}]
set group_right [expr {[slice_x 5] + $cell_dx + 0.965}]
set right_edge 75.5
lassign $p_rail r0 r1
draw metal1 [expr {$group_left - 0.2}] $r0 $right_edge $r1
lassign $n_rail r0 r1
draw metal1 [expr {$group_left - 0.2}] $r0 [expr {$group_right + 1.0}] $r1
lassign $s_rail s0 s1
draw metal1 [expr {$group_left - 0.2}] $s0 [expr {$group_right + 1.0}] $s1
draw metal1 [expr {$group_right + 0.5}] $s0 [expr {$group_right + 1.0}] $r1

# VSS
# The group's rails reach the array through a riser over its right dummy column, which also
# takes each row's vss track and ends on the vss bus.
set vss_x [unit_x 9]
set vss_drop [list [expr {$s1 - 0.5}] $s1]
lassign $vss_drop d0 d1
draw metal1 [expr {$group_right + 0.5}] $d0 [expr {$vss_x + 0.45}] $d1
draw via1 [expr {$vss_x - 0.4}] $d0 [expr {$vss_x + 0.4}] $d1
draw metal2 [expr {$vss_x - 0.45}] $d0 [expr {$vss_x + 0.45}] $d1
via2 $vss_x {*}$vss_drop
riser $vss_x [lindex $vss_bus 0] $s1
for {set row 1} {$row <= 4} {incr row} {
    via2 $vss_x {*}[shift $vss_track [unit_y $row]]
}
track [expr {$diode_x - $diode_ring - 0.2}] [expr {$vss_x + 0.45}] $vss_bus
via2 $vss_x {*}$vss_bus
draw metal2 [expr {$diode_x - $diode_ring + 0.4}] [lindex $vss_bus 0] \
    [expr {$diode_x + $diode_ring - 0.4}] [lindex $diode_vss 0 1]
set diode_vss_x [expr {$diode_x + 10.0}]
riser $diode_vss_x [lindex $vss_bus 0] [lindex $diode_vss 1 1]
via2 $diode_vss_x {*}$vss_bus
via2 $diode_vss_x {*}[lindex $diode_vss 1]

# SINKGATE
set sinkgate_x [unit_x 0]
riser $sinkgate_x [lindex [shift $gate_track [unit_y 1]] 0] [lindex $sinkgate_bus 1]
for {set row 1} {$row <= 4} {incr row} {
    via2 $sinkgate_x {*}[shift $gate_track [unit_y $row]]
}
via2 $sinkgate_x {*}$sinkgate_bus
set pair_riser [expr {$pair_x - 8.0}]
set diode_sinkgate_x [expr {$diode_x - 10.0}]
track [expr {$diode_sinkgate_x - 0.45}] [expr {$pair_riser + 0.45}] $sinkgate_bus
riser $diode_sinkgate_x [lindex $diode_sinkgate 0 0] [lindex $sinkgate_bus 1]
via2 $diode_sinkgate_x {*}[lindex $diode_sinkgate 0]
via2 $diode_sinkgate_x {*}[lindex $diode_sinkgate 1]
via2 $diode_sinkgate_x {*}$sinkgate_bus
riser $pair_riser [lindex $pair_sinkgate 0] [lindex $sinkgate_bus 1]
via2 $pair_riser {*}$pair_sinkgate
via2 $pair_riser {*}$sinkgate_bus

# SINK RISERS
# One per bit, from the switch pair's landing straight down over the array
for {set bit 4} {$bit >= 0} {incr bit -1} {
    set x [expr {[slice_x [expr {4 - $bit}]] + 0.965}]
    set lowest {}
    for {set row 1} {$row <= 4} {incr row} {
        if {$bit in [lindex $row_bits $row]} {
            set span [shift [lindex $sink_tracks $bit] [unit_y $row]]
            via2 $x {*}$span
            if {$lowest eq ""} { set lowest [lindex $span 0] }
        }
    }
    via2 $x {*}$landing
    riser $x $lowest [lindex $landing 1]
}

# TAIL
set tail_riser $tail_x
riser $tail_riser [lindex $pair_tail 0] [lindex $tail_tail 1]
via2 $tail_riser {*}$pair_tail
via2 $tail_riser {*}$tail_tail

# OUTA AND OUTB
set left_edge [expr {$diode_x - $diode_ring - 0.3}]
draw metal1 $left_edge [lindex $outa_bus 0] [expr {[slice_x 4] - $logic_column + 0.13}] [lindex $outa_bus 1]
draw metal1 $left_edge [lindex $outb_bus 0] [expr {[slice_x 5] + $cell_dx + $logic_column + 0.13}] [lindex $outb_bus 1]

# GATE BARS
# pbias on the tail's lower pads and vcm on the pair's lower pads, both out to the right edge
set pbias_bar [list [expr {$tail_y - $tail_half - 0.435}] [expr {$tail_y - $tail_half - 0.205}]]
draw metal1 [expr {[column_x $tail_x $tail_nf $tail_pitch 0] + 0.165}] [lindex $pbias_bar 0] $right_edge [lindex $pbias_bar 1]
set vcm_bar [list [expr {$pair_y - $pair_half - 0.435}] [expr {$pair_y - $pair_half - 0.205}]]
draw metal1 [expr {[column_x $pair_x $pair_nf $pair_pitch 0] + 0.165}] [lindex $vcm_bar 0] $right_edge [lindex $vcm_bar 1]

# PORTS
proc pin {name layer x0 y0 x1 y1 index} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
    label $name c $layer
    port make $index
}

set index 0
for {set bit 4} {$bit >= 0} {incr bit -1} {
    set x [slice_x [expr {4 - $bit}]]
    pin trim$bit metal2 [expr {$x - 0.13}] [expr {$top_edge - 0.4}] [expr {$x + 0.13}] $top_edge [incr index]
}
set x [slice_x 5]
pin en metal2 [expr {$x - 0.13}] [expr {$top_edge - 0.4}] [expr {$x + 0.13}] $top_edge [incr index]
pin outa metal1 $left_edge [lindex $outa_bus 0] [expr {$left_edge + 1.0}] [lindex $outa_bus 1] [incr index]
pin outb metal1 $left_edge [lindex $outb_bus 0] [expr {$left_edge + 1.0}] [lindex $outb_bus 1] [incr index]
pin vcm metal1 [expr {$right_edge - 1.0}] [lindex $vcm_bar 0] $right_edge [lindex $vcm_bar 1] [incr index]
pin pbias metal1 [expr {$right_edge - 1.0}] [lindex $pbias_bar 0] $right_edge [lindex $pbias_bar 1] [incr index]
pin vdd metal1 [expr {$right_edge - 1.0}] [lindex $p_rail 0] $right_edge [lindex $p_rail 1] [incr index]
pin vss metal2 $left_edge [lindex $vss_bus 0] [expr {$left_edge + 1.0}] [lindex $vss_bus 1] [incr index]

# INNER NETS
proc name_net {name layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
}
name_net sinkgate metal2 0.0 [expr {([lindex $sinkgate_bus 0] + [lindex $sinkgate_bus 1]) / 2.0}]
name_net tail metal3 $tail_riser 20.0
for {set bit 4} {$bit >= 0} {incr bit -1} {
    set left [slice_x [expr {4 - $bit}]]
    name_net sink$bit metal3 [expr {$left + 0.965}] 26.5
    name_net trim${bit}_n metal2 [expr {$left + $logic_column}] $upper_channel
    name_net trim${bit}_p metal2 [expr {$left + $cell_dx + $logic_column}] $upper_channel
}
name_net en_b metal2 [expr {[slice_x 5] + $logic_column}] $upper_channel

# WRITE
select top cell
save cocgain_trimdac
writeall force
gds write cocgain_trimdac
quit -noprompt
