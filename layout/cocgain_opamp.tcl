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

# The kit draws column i of an nf-finger device at (i - nf/2) pitch from its centre, with pitch
# l + 0.29. Each finger's gate pad is inset 0.165 um from the columns and centred 0.32 um (pfet)
# or 0.275 um (nfet) beyond the diffusion.
proc column_x {x0 nf pitch i} { expr {$x0 + ($i - $nf / 2.0) * $pitch} }

# The kit's columns are 0.23 um wide, so met1 is widened to the via's width over the whole track
proc via1 {x y0 y1} {
    draw metal1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
    draw via1 [expr {$x - 0.13}] [expr {$y0 + 0.1}] [expr {$x + 0.13}] [expr {$y1 - 0.1}]
}
proc via2 {x y0 y1} { draw via2 [expr {$x - 0.4}] [expr {$y0 + 0.15}] [expr {$x + 0.4}] [expr {$y1 - 0.15}] }

# Column straps, with one net per column and one met2 track per net
proc straps {x0 nf pitch nets tracks} {
    for {set i 0} {$i <= $nf} {incr i} {
        set net [lindex $nets $i]
        if {[dict exists $tracks $net]} {
            lassign [dict get $tracks $net] y0 y1
            via1 [column_x $x0 $nf $pitch $i] $y0 $y1
        }
    }
}

proc track {x0 x1 span} {
    lassign $span y0 y1
    draw metal2 $x0 $y0 $x1 $y1
}

# Gate bar over the pads of fingers first to last, from the pad row out to y
proc gate_bar {x0 nf pitch first last pad_inner y} {
    set left [expr {[column_x $x0 $nf $pitch $first] + 0.165}]
    set right [expr {[column_x $x0 $nf $pitch [expr {$last + 1}]] - 0.165}]
    draw metal1 $left [expr {min($pad_inner, $y)}] $right [expr {max($pad_inner, $y)}]
}

# Dummy finger at a row end, with its gate pad and outer column joined on met1
proc dummy_tie {x0 nf pitch side column_end pad_outer} {
    if {$side eq "left"} {
        set left [expr {[column_x $x0 $nf $pitch 0] - 0.115}]
        set right [expr {[column_x $x0 $nf $pitch 1] - 0.3}]
    } else {
        set left [expr {[column_x $x0 $nf $pitch [expr {$nf - 1}]] + 0.3}]
        set right [expr {[column_x $x0 $nf $pitch $nf] + 0.115}]
    }
    set inner [expr {$column_end + ($pad_outer > $column_end ? -0.6 : 0.6)}]
    draw metal1 $left [expr {min($inner, $pad_outer)}] $right [expr {max($inner, $pad_outer)}]
}

# DEVICE CELLS
set pair_nf 34
set pair_pitch 4.29
set pair_w 23.44          ;# 8 fingers make 187.52 um, and half of it stays on the 5 nm grid
set pair [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt \
    w $pair_w l 4 nf $pair_nf m 1 guard 1 viagl 100 viagr 100]

set source_nf 36
set source_pitch 2.29
set source [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w 20 l 2 nf $source_nf m 1 guard 1 viagl 100 viagr 100]

set mirror_nf 10
set mirror_pitch 14.29
set mirror [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 20 l 14 nf $mirror_nf m 1 guard 1 viagl 100 viagr 100]

set sink_nf 5
set sink_pitch 2.29
set sink [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 14.9 l 2 nf $sink_nf m 1 guard 1 viagl 100 viagr 100]

set zero [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_2p85 \
    l 16.5 nx 1 m 1 guard 1 viagb 100]
set miller_cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 36 l 36 m 1]

file delete -force cocgain_opamp.mag
load cocgain_opamp

# PLACEMENT
set row_y 15.0           ;# pair rows at +-row_y, a 4.9 um gate channel between their rings
set source_y 40.5
set mirror_y -41.0
set sink_x 79.6
set zero_x 80.0
set zero_y -18.0
set cap_x 96.6
set cap_y 14.0

place $pair XPAIR1 0 $row_y
place $pair XPAIR2 0 [expr {-$row_y}]
place $source XSOURCE 0 $source_y
place $mirror XMIRROR 0 $mirror_y
place $sink XM6 $sink_x $mirror_y
place $zero XRZ $zero_x $zero_y
place $miller_cap XCC $cap_x $cap_y

# one n-well over both pair rows and the channel
draw nwell -73.765 -2.2 73.765 2.2

# INPUT PAIR
# Rows A B B A over B A A B, eight fingers per letter, a dummy finger at each end.
# Odd columns are the tail, and even columns carry the drain of their letter.
proc pair_nets {outer inner} {
    set nets {tail tail}
    foreach letter [list $outer $inner $inner $outer] {
        lappend nets $letter tail $letter tail $letter tail $letter tail
    }
    lappend nets tail
    return $nets
}
set row_nets [list [pair_nets outa outb] [pair_nets outb outa]]

set ring_x [expr {$pair_nf / 2.0 * $pair_pitch + 0.57}]
foreach row {0 1} y [list $row_y [expr {-$row_y}]] {
    set tracks [dict create \
        tail [list [expr {$y + 6.5}] [expr {$y + 9}]] \
        outa [list [expr {$y + 1}] [expr {$y + 3}]] \
        outb [list [expr {$y - 4.5}] [expr {$y - 2.5}]]]
    straps 0 $pair_nf $pair_pitch [lindex $row_nets $row] $tracks
    track [expr {-$ring_x - 0.5}] [expr {$ring_x + 0.5}] [dict get $tracks tail]
    track -64.9 64.9 [dict get $tracks outa]
    track -64.9 64.9 [dict get $tracks outb]
    lassign [dict get $tracks tail] t0 t1
    via1 [expr {-$ring_x}] $t0 $t1
    via1 $ring_x $t0 $t1
}

# dummies tied on the outer pad rows
set pad_offset [expr {$pair_w / 2.0 + 0.32}]
set column_end [expr {$row_y + $pair_w / 2.0}]
foreach side {left right} {
    dummy_tie 0 $pair_nf $pair_pitch $side $column_end [expr {$row_y + $pad_offset + 0.115}]
    dummy_tie 0 $pair_nf $pair_pitch $side [expr {-$column_end}] [expr {-$row_y - $pad_offset - 0.115}]
}

# GATE CHANNEL
# The inner pad rows face each other across the channel. inn runs on the upper track and
# inp on the lower, and each bar reaches its track with a met1 stub.
set inner_pad [expr {$row_y - $pad_offset + 0.115}]
set bar_edge 2.3
set inn_track {0.35 1.15}
set inp_track {-1.15 -0.35}

foreach {first last} {1 8 9 24 25 32} {
    gate_bar 0 $pair_nf $pair_pitch $first $last $inner_pad $bar_edge
    gate_bar 0 $pair_nf $pair_pitch $first $last [expr {-$inner_pad}] [expr {-$bar_edge}]
}

proc stub {x y0 y1 span} {
    draw metal1 [expr {$x - 0.5}] [expr {min($y0, $y1)}] [expr {$x + 0.5}] [expr {max($y0, $y1)}]
    lassign $span t0 t1
    draw via1 [expr {$x - 0.35}] [expr {$t0 + 0.1}] [expr {$x + 0.35}] [expr {$t1 - 0.1}]
}

foreach x {-51.48 51.48} {
    stub $x $inner_pad [lindex $inn_track 0] $inn_track
    stub $x [expr {-$inner_pad}] [lindex $inp_track 1] $inp_track
}
foreach x {-8.58 8.58} {
    stub $x $inner_pad [lindex $inp_track 0] $inp_track
}
foreach x {-25.74 25.74} {
    stub $x [expr {-$inner_pad}] [lindex $inn_track 1] $inn_track
}
track -76.0 52.2 $inn_track
track -52.2 78.5 $inp_track

# TAIL AND OUTPUT SOURCES
# XM0 and XM7 share one row: even columns are vdd, and the drain columns run out, tail, out
# so that the tail's six columns are spread along the row.
set source_nets {}
for {set i 0} {$i <= $source_nf} {incr i} {
    if {$i % 2 == 0} {
        lappend source_nets vdd
    } elseif {(($i - 1) / 2) % 3 == 1} {
        lappend source_nets tail
    } else {
        lappend source_nets out
    }
}
set source_tracks [dict create \
    vdd [list [expr {$source_y + 6}] [expr {$source_y + 8.5}]] \
    out [list [expr {$source_y + 1}] [expr {$source_y + 3}]] \
    tail [list [expr {$source_y - 5.5}] [expr {$source_y - 3.5}]]]
straps 0 $source_nf $source_pitch $source_nets $source_tracks

set source_ring [expr {$source_nf / 2.0 * $source_pitch + 0.57}]
lassign [dict get $source_tracks vdd] t0 t1
track [expr {-$source_ring - 0.5}] [expr {$source_ring + 0.5}] [list $t0 $t1]
via1 [expr {-$source_ring}] $t0 $t1
via1 $source_ring $t0 $t1
track -35.0 35.0 [dict get $source_tracks tail]
track -41.5 76.5 [dict get $source_tracks out]

set source_pad [expr {$source_y + 10 + 0.32 - 0.115}]
set pbias_bar [list $source_pad [expr {$source_y + 11.7}]]
gate_bar 0 $source_nf $source_pitch 0 [expr {$source_nf - 1}] {*}$pbias_bar

# MIRROR LOAD
# A A B B B B A A in fingers, two per drain column, dummy fingers at both ends
set mirror_nets {vss vss outa vss outb vss outb vss outa vss vss}
set mirror_tracks [dict create \
    outa [list [expr {$mirror_y + 4}] [expr {$mirror_y + 6}]] \
    outb [list [expr {$mirror_y}] [expr {$mirror_y + 2}]] \
    vss [list [expr {$mirror_y - 7}] [expr {$mirror_y - 5}]]]
straps 0 $mirror_nf $mirror_pitch $mirror_nets $mirror_tracks
set mirror_ring [expr {$mirror_nf / 2.0 * $mirror_pitch + 0.57}]
track -43.4 43.4 [dict get $mirror_tracks outa]
track -15.0 83.5 [dict get $mirror_tracks outb]

set mirror_pad [expr {$mirror_y + 10.275 + 0.115}]
set mirror_bar [list [expr {$mirror_pad - 0.23}] [expr {$mirror_y + 11.7}]]
gate_bar 0 $mirror_nf $mirror_pitch 1 [expr {$mirror_nf - 2}] {*}$mirror_bar
foreach side {left right} {
    dummy_tie 0 $mirror_nf $mirror_pitch $side [expr {$mirror_y - 10}] [expr {$mirror_y - 10.275 - 0.115}]
}

# OUTPUT SINK XM6
set sink_nets {vss out vss out vss out}
set sink_tracks [dict create \
    out [list [expr {$mirror_y + 3}] [expr {$mirror_y + 5}]] \
    vss [dict get $mirror_tracks vss]]
straps $sink_x $sink_nf $sink_pitch $sink_nets $sink_tracks
set sink_ring [expr {$sink_nf / 2.0 * $sink_pitch + 0.57}]
track 75.5 [expr {$sink_x + 5.9}] [dict get $sink_tracks out]

set sink_pad [expr {$mirror_y + 7.45 + 0.275 + 0.115}]
set sink_bar [list [expr {$sink_pad - 0.23}] [expr {$mirror_y + 8.8}]]
gate_bar $sink_x $sink_nf $sink_pitch 0 [expr {$sink_nf - 1}] {*}$sink_bar

# VSS
# one track under the mirror and XM6, onto both rings' side columns
lassign [dict get $mirror_tracks vss] t0 t1
track [expr {-$mirror_ring - 0.5}] [expr {$sink_x + $sink_ring + 0.5}] [list $t0 $t1]
foreach x [list [expr {-$mirror_ring}] $mirror_ring [expr {$sink_x - $sink_ring}] [expr {$sink_x + $sink_ring}]] {
    via1 $x $t0 $t1
}

# XRZ ring, from the met1 of its bottom side down to the vss track on met3
set zero_ring [expr {$zero_y - 10.895}]
set tap0 [expr {$zero_ring - 2.0}]
set tap1 [expr {$zero_ring - 0.3}]
draw metal1 [expr {$zero_x - 0.8}] $tap0 [expr {$zero_x + 0.8}] $zero_ring
draw metal2 [expr {$zero_x - 0.8}] $tap0 [expr {$zero_x + 0.8}] $tap1
draw via1 [expr {$zero_x - 0.5}] [expr {$tap0 + 0.1}] [expr {$zero_x + 0.5}] [expr {$tap1 - 0.1}]
via2 $zero_x $tap0 $tap1
draw metal3 [expr {$zero_x - 0.5}] $t0 [expr {$zero_x + 0.5}] $tap1
via2 $zero_x $t0 $t1

# TAIL
draw metal3 -0.5 [expr {-$row_y + 6.5}] 0.5 [expr {$source_y - 3.5}]
foreach y [list [expr {$row_y + 6.5}] [expr {-$row_y + 6.5}]] {
    via2 0 $y [expr {$y + 2.5}]
}
via2 0 {*}[dict get $source_tracks tail]

# OUTA AND OUTB
# Drops from both pair rows to the mirror, where outa also lands on the gate bar
set outa_x -20.0
set outb_x 20.0
draw metal3 [expr {$outa_x - 0.5}] [lindex [dict get $mirror_tracks outa] 0] [expr {$outa_x + 0.5}] [expr {$row_y + 3}]
foreach span [list [dict get $mirror_tracks outa] [list [expr {$row_y + 1}] [expr {$row_y + 3}]] \
        [list [expr {-$row_y + 1}] [expr {-$row_y + 3}]]] {
    via2 $outa_x {*}$span
}
draw metal2 [expr {$outa_x - 0.5}] [lindex $mirror_bar 0] [expr {$outa_x + 0.5}] [lindex $mirror_bar 1]
via1 $outa_x {*}$mirror_bar
via2 $outa_x {*}$mirror_bar

draw metal3 [expr {$outb_x - 0.5}] [lindex [dict get $mirror_tracks outb] 0] [expr {$outb_x + 0.5}] [expr {$row_y - 2.5}]
foreach span [list [dict get $mirror_tracks outb] [list [expr {$row_y - 4.5}] [expr {$row_y - 2.5}]] \
        [list [expr {-$row_y - 4.5}] [expr {-$row_y - 2.5}]]] {
    via2 $outb_x {*}$span
}

# outb also drives XM6's gate and the cap's bottom plate (met3), on one met3 riser
set riser_x 83.0
set cap_bottom [expr {$cap_y - 18.2}]
draw metal3 [expr {$riser_x - 0.5}] [lindex [dict get $mirror_tracks outb] 0] [expr {$riser_x + 0.5}] [expr {$cap_bottom + 1.0}]
via2 $riser_x {*}[dict get $mirror_tracks outb]
draw metal2 [expr {$riser_x - 0.5}] [lindex $sink_bar 0] [expr {$riser_x + 0.5}] [lindex $sink_bar 1]
via1 $riser_x {*}$sink_bar
via2 $riser_x {*}$sink_bar

# OUT
# XM7's track and XM6's track meet on a met3 riser left of the cap, and XRZ's lower end joins it.
set out_x 76.0
lassign [dict get $sink_tracks out] o0 o1
lassign [dict get $source_tracks out] s0 s1
draw metal3 [expr {$out_x - 0.5}] $o0 [expr {$out_x + 0.5}] $s1
via2 $out_x $o0 $o1
via2 $out_x $s0 $s1

set zero_foot [list [expr {$zero_y - 10.27}] [expr {$zero_y - 8.225}]]
lassign $zero_foot f0 f1
draw metal2 [expr {$out_x - 0.5}] [expr {$f0 + 0.1}] [expr {$zero_x + 1.3}] [expr {$f1 - 0.1}]
draw via1 [expr {$zero_x - 1.2}] [expr {$f0 + 0.2}] [expr {$zero_x + 1.2}] [expr {$f1 - 0.2}]
via2 $out_x [expr {$f0 + 0.1}] [expr {$f1 - 0.1}]

# MILLER
# XRZ's upper end climbs to met4 and meets the cap's top plate just above.
set zero_head [list [expr {$zero_y + 8.225}] [expr {$zero_y + 10.27}]]
lassign $zero_head h0 h1
draw via1 [expr {$zero_x - 1.2}] [expr {$h0 + 0.2}] [expr {$zero_x + 1.2}] [expr {$h1 - 0.2}]
draw metal2 [expr {$zero_x - 1.3}] [expr {$h0 + 0.1}] [expr {$zero_x + 1.3}] [expr {$h1 - 0.1}]
draw via2 [expr {$zero_x - 1.0}] [expr {$h0 + 0.3}] [expr {$zero_x + 1.0}] [expr {$h1 - 0.3}]
draw metal3 [expr {$zero_x - 1.2}] [expr {$h0 + 0.2}] [expr {$zero_x + 1.2}] [expr {$h1 - 0.2}]
draw via3 [expr {$zero_x - 0.9}] [expr {$h0 + 0.4}] [expr {$zero_x + 0.9}] [expr {$h1 - 0.4}]
draw metal4 [expr {$zero_x - 1.1}] [expr {$h0 + 0.3}] [expr {$zero_x + 1.1}] [expr {$cap_y - 17.0}]

# PORTS
proc pin {name layer x0 y0 x1 y1 index} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
    label $name c $layer
    port make $index
}

lassign $inp_track t0 t1
pin inp metal2 77.0 $t0 78.5 $t1 1
lassign $inn_track t0 t1
pin inn metal2 -76.0 $t0 -74.5 $t1 2
pin out metal3 [expr {$out_x - 0.5}] 30.0 [expr {$out_x + 0.5}] 32.0 3
pin outa metal3 [expr {$outa_x - 0.5}] -30.0 [expr {$outa_x + 0.5}] -28.0 4
pin outb metal3 [expr {$outb_x - 0.5}] -30.0 [expr {$outb_x + 0.5}] -28.0 5
lassign $pbias_bar t0 t1
pin pbias metal1 -1.0 $t0 1.0 $t1 6
lassign [dict get $source_tracks vdd] t0 t1
pin vdd metal2 -1.0 $t0 1.0 $t1 7
lassign [dict get $mirror_tracks vss] t0 t1
pin vss metal2 -1.0 $t0 1.0 $t1 8

# inner nets, named for probing
box values [um -0.5] [um 28.0] [um 0.5] [um 29.0]
label tail c metal3
box values [um [expr {$zero_x - 1.1}]] [um -6.0] [um [expr {$zero_x + 1.1}]] [um -5.0]
label miller c metal4

# WRITE
select top cell
save cocgain_opamp
writeall force
gds write cocgain_opamp
quit -noprompt
