set trim_length 15.95    ;# XRC, pad compensation segment (um)

set unit_length 170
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

# DEVICE CELLS
set unit [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_2p85 \
    l $unit_length nx 1 m 1 guard 1]
set dummy [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_2p85 \
    l $unit_length nx 1 m 1 guard 1 viagl 100 viagr 100]
set trim [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_2p85 \
    l $trim_length nx 1 m 1 guard 1 viagl 100]

file delete -force cocgain_rnet.mag
load cocgain_rnet

# ROW D A B B A A B B A D
set names {XRD1 XRA1 XRB1 XRB2 XRA2 XRA3 XRB3 XRB4 XRA4 XRD2}
set column 0
foreach name $names {
    set cell [expr {[string match XRD* $name] ? $dummy : $unit}]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um [column_x $column]] 0um
    identify $name
    incr column
}

# XRC sits right of the row, bottom ring aligned with the row's; its ring is kept 1 um
# clear of the last dummy's, because two tap columns of different lengths would not share cuts.
set ring_row [ring_edge $unit_length]
set trim_x [expr {[column_x 9] + 2 * $ring_half + 1.0}]
set trim_y [expr {[ring_edge $trim_length] - $ring_row}]
box values 0 0 0 0
getcell $trim child 0 0 parent [um $trim_x] [um $trim_y]
identify XRC

# TRACKS
set pad_row [pad_top $unit_length 0]
set vin_track {89.0 92.0}
set inner_track {-91.0 -89.0}
set vsum_track {-95.0 -92.0}

set vin_columns {1 4 5 8}
set vsum_columns {1 2 4 5 8}

# vin, heads of R_A
lassign $vin_track t0 t1
foreach column $vin_columns {
    strap [column_x $column] $pad_row $t1 $t0 $t1
}
draw metal2 [expr {[column_x 1] - $pad_half}] $t0 [expr {[column_x 8] + $pad_half}] $t1

# vsum, tails of R_A and the foot of XRB1
lassign $vsum_track t0 t1
foreach column $vsum_columns {
    strap [column_x $column] $t0 [expr {-$pad_row}] $t0 $t1
}
draw metal2 [expr {[column_x 1] - $pad_half}] $t0 [expr {[column_x 8] + $pad_half}] $t1

# R_B STRING
# b1 and b3 join neighbouring heads on met1, b2 and b4 run on the inner track
foreach pair {{2 3} {6 7}} {
    lassign $pair left right
    draw metal1 [expr {[column_x $left] - $pad_half}] $pad_row \
        [expr {[column_x $right] + $pad_half}] [expr {$pad_row + $pad_height}]
}

lassign $inner_track t0 t1
foreach column {3 6 7} {
    strap [column_x $column] $t0 [expr {-$pad_row}] $t0 $t1
}
draw metal2 [expr {[column_x 3] - $pad_half}] $t0 [expr {[column_x 6] + $pad_half}] $t1

set trim_foot [expr {$trim_y - [pad_top $trim_length 0]}]
strap $trim_x $t0 $trim_foot $t0 $t1
draw metal2 [expr {[column_x 7] - $pad_half}] $t0 [expr {$trim_x + $pad_half}] $t1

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
foreach y [list $pad_row [expr {-$pad_row - $pad_height}]] {
    draw metal1 [expr {-$ring_outer}] $y 0 [expr {$y + $pad_height}]
    draw metal1 [column_x 9] $y [expr {[column_x 9] + $ring_outer}] [expr {$y + $pad_height}]
}
draw metal1 [expr {[column_x 9] + $ring_inner}] [expr {$trim_y - 2.0}] \
    [expr {$trim_x - $ring_inner}] [expr {$trim_y + 2.0}]

# PORTS
proc pin {name layer x0 y0 x1 y1 index} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
    label $name c $layer
    port make $index
}

lassign $vin_track t0 t1
set middle [expr {([column_x 4] + [column_x 5]) / 2.0}]
pin vin metal2 [expr {$middle - 0.5}] $t0 [expr {$middle + 0.5}] $t1 1
lassign $vsum_track t0 t1
pin vsum metal2 [expr {[column_x 2] - 0.5}] $t0 [expr {[column_x 2] + 0.5}] $t1 2
lassign $vout_pad t0 t1
pin vout metal2 [expr {$trim_x - 0.5}] $t0 [expr {$trim_x + 0.5}] $t1 3
pin vss metal1 [expr {-$ring_outer}] -10.0 [expr {-$ring_inner}] 10.0 4

# WRITE
select top cell
save cocgain_rnet
writeall force
gds write cocgain_rnet
quit -noprompt
