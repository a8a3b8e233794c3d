set trim_length 15.95    ;# XRC, pad compensation segment (um)

set unit_length 80
set pitch 3.98           ;# neighbouring guard rings share one tap column
set pad_half 1.405       ;# half width of the generator's end pad, also the strap width
set pad_height 2.045
set ring_half 1.99       ;# unit centre to its ring's tap column
set ring_metal 0.115     ;# half width of the met1 on a dummy's tap column
set cut_inset 0.1

# A unit of length L, centred at y, has its end pads from L/2 - 0.025 to L/2 + 2.02 um
# and its ring contacts at L/2 + 2.645 um, as the kit's generator draws them.
proc pad_top {length y} { expr {$y + $length / 2.0 - 0.025} }
proc ring_edge {length} { expr {$length / 2.0 + 2.645} }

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

proc column_x {column} {
    global pitch
    expr {$column * $pitch}
}

# met1 strap along a column, from y0 to y1, with a via1 array onto the track between track0 and track1
proc strap {x y0 y1 track0 track1} {
    global pad_half cut_inset
    draw metal1 [expr {$x - $pad_half}] $y0 [expr {$x + $pad_half}] $y1
    draw via1 [expr {$x - $pad_half + $cut_inset}] [expr {$track0 + $cut_inset}] \
        [expr {$x + $pad_half - $cut_inset}] [expr {$track1 - $cut_inset}]
}

proc track {column0 x1 span} {
    global pad_half
    lassign $span y0 y1
    draw metal2 [expr {[column_x $column0] - $pad_half}] $y0 [expr {$x1 + $pad_half}] $y1
}

# met1 link between the end pads of two neighbouring columns, at pad row y
proc link {left right y} {
    global pad_half pad_height
    draw metal1 [expr {[column_x $left] - $pad_half}] $y \
        [expr {[column_x $right] + $pad_half}] [expr {$y + $pad_height}]
}

# DEVICE CELLS
set unit [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_2p85 \
    l $unit_length nx 1 m 1 guard 1]
set dummy [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_2p85 \
    l $unit_length nx 1 m 1 guard 1 viagl 100 viagr 100]
set trim [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_2p85 \
    l $trim_length nx 1 m 1 guard 1 viagl 100]

file delete -force cocgain_rnet_series16.mag
load cocgain_rnet_series16

# ROW D B1..B8 A B9..B16 D
set names {XRD1}
for {set index 1} {$index <= 8} {incr index} { lappend names XRB$index }
lappend names XRA1
for {set index 9} {$index <= 16} {incr index} { lappend names XRB$index }
lappend names XRD2

set column 0
foreach name $names {
    place [expr {[string match XRD* $name] ? $dummy : $unit}] $name [column_x $column] 0
    incr column
}
set last [expr {$column - 1}]
set centre [expr {$last / 2}]

# XRC sits right of the row, bottom ring aligned with the row's; its ring is kept 1 um
# clear of the last dummy's, because two tap columns of different lengths would not share cuts.
set ring_row [ring_edge $unit_length]
set trim_x [expr {[column_x $last] + 2 * $ring_half + 1.0}]
set trim_y [expr {[ring_edge $trim_length] - $ring_row}]
place $trim XRC $trim_x $trim_y

# TRACKS
set head [pad_top $unit_length 0]
set foot [expr {-$head - $pad_height}]
set vin_pad {44.0 47.0}
set inner_track {-46.0 -44.0}
set vsum_track {-50.0 -47.0}

# VIN, head of R_A
lassign $vin_pad t0 t1
strap [column_x $centre] $head $t1 $t0 $t1
track $centre [column_x $centre] $vin_pad

# VSUM, foot of R_A and of XRB1
lassign $vsum_track t0 t1
foreach column [list 1 $centre] {
    strap [column_x $column] $t0 [expr {-$head}] $t0 $t1
}
track 1 [column_x $centre] $vsum_track

# R_B STRING
# XRB1 rises from vsum, and the string turns at every end. Heads join on odd links and feet
# on even ones, and b8 crosses R_A's foot on the inner track.
for {set column 1} {$column < $last - 1} {incr column} {
    if {$column == $centre - 1 || $column == $centre} { continue }
    set y [expr {($column - ($column > $centre)) % 2 ? $head : $foot}]
    link $column [expr {$column + 1}] $y
}

lassign $inner_track t0 t1
foreach column [list [expr {$centre - 1}] [expr {$centre + 1}] [expr {$last - 1}]] {
    strap [column_x $column] $t0 [expr {-$head}] $t0 $t1
}
track [expr {$centre - 1}] [column_x [expr {$centre + 1}]] $inner_track

set trim_foot [expr {$trim_y - [pad_top $trim_length 0]}]
strap $trim_x $t0 $trim_foot $t0 $t1
track [expr {$last - 1}] $trim_x $inner_track

# vout pad above XRC
set trim_head [pad_top $trim_length $trim_y]
set vout_pad [list [expr {$trim_y + [ring_edge $trim_length] + 1.0}] \
    [expr {$trim_y + [ring_edge $trim_length] + 3.0}]]
lassign $vout_pad t0 t1
strap $trim_x $trim_head $t1 $t0 $t1
draw metal2 [expr {$trim_x - $pad_half}] $t0 [expr {$trim_x + $pad_half}] $t1

# VSS
# dummy ends go to their outer ring columns, XRC's ring is bridged to the last dummy's
set ring_outer [expr {$ring_half + $ring_metal}]
set ring_inner [expr {$ring_half - $ring_metal}]
set end_x [column_x $last]
foreach y [list $head $foot] {
    draw metal1 [expr {-$ring_outer}] $y 0 [expr {$y + $pad_height}]
    draw metal1 $end_x $y [expr {$end_x + $ring_outer}] [expr {$y + $pad_height}]
}
draw metal1 [expr {$end_x + $ring_inner}] [expr {$trim_y - 2.0}] \
    [expr {$trim_x - $ring_inner}] [expr {$trim_y + 2.0}]

# PORTS
proc pin {name layer x0 y0 x1 y1 index} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
    label $name c $layer
    port make $index
}

# vsum is pinned at R_A's column, so the long vsum track lies in R_B's path, where its
# resistance weighs sixteen times less.
set middle [column_x $centre]
lassign $vin_pad t0 t1
pin vin metal2 [expr {$middle - 0.5}] $t0 [expr {$middle + 0.5}] $t1 1
lassign $vsum_track t0 t1
pin vsum metal2 [expr {$middle - 0.5}] $t0 [expr {$middle + 0.5}] $t1 2
lassign $vout_pad t0 t1
pin vout metal2 [expr {$trim_x - 0.5}] $t0 [expr {$trim_x + 0.5}] $t1 3
pin vss metal1 [expr {-$ring_outer}] -10.0 [expr {-$ring_inner}] 10.0 4

# inner nets, named for probing
lassign $inner_track t0 t1
box values [um [column_x $centre]] [um $t0] [um [column_x $centre]] [um $t1]
label b8 c metal2
box values [um [column_x $last]] [um $t0] [um [column_x $last]] [um $t1]
label b16 c metal2

# WRITE
select top cell
save cocgain_rnet_series16
writeall force
gds write cocgain_rnet_series16
quit -noprompt
