set unit_length 170
set pitch 3.98           ;# neighbouring guard rings share one tap column
set pad_half 1.405       ;# half width of the generator's end pad, also the strap width
set pad_height 2.045
set ring_half 1.99       ;# unit centre to its ring's tap column
set ring_metal 0.115     ;# half width of the met1 on a dummy's tap column
set cut_inset 0.1

set vin_track {89.0 92.0}
set inner_track {-91.0 -89.0}
set vsum_track {-95.0 -92.0}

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

proc pin {name layer x0 y0 x1 y1 index} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
    label $name c $layer
    port make $index
}

# DEVICE CELLS
set unit [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_2p85 \
    l $unit_length nx 1 m 1 guard 1]
set dummy [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_2p85 \
    l $unit_length nx 1 m 1 guard 1 viagl 100 viagr 100]

# One row of units (A for R_A, B for R_B, D for a dummy at either end) with the pad segment
# XRC beside it, trim_length um long.
proc rnet_array {cell row trim_length} {
    global unit dummy unit_length pad_half pad_height ring_half ring_metal
    global vin_track inner_track vsum_track

    set trim [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_2p85 \
        l $trim_length nx 1 m 1 guard 1 viagl 100]

    file delete -force $cell.mag
    load $cell

    # ROW
    set count {A 0 B 0 D 0}
    set a_columns {}
    set b_columns {}
    set column 0
    foreach kind $row {
        dict incr count $kind
        set name XR$kind[dict get $count $kind]
        set device [expr {$kind eq "D" ? $dummy : $unit}]
        box values 0 0 0 0
        getcell $device child 0 0 parent [um [column_x $column]] 0um
        identify $name
        if {$kind eq "A"} { lappend a_columns $column }
        if {$kind eq "B"} { lappend b_columns $column }
        incr column
    }
    set last [expr {$column - 1}]

    # XRC sits right of the row, bottom ring aligned with the row's; its ring is kept 1 um
    # clear of the last dummy's, because two tap columns of different lengths would not share cuts.
    set ring_row [ring_edge $unit_length]
    set trim_x [expr {[column_x $last] + 2 * $ring_half + 1.0}]
    set trim_y [expr {[ring_edge $trim_length] - $ring_row}]
    box values 0 0 0 0
    getcell $trim child 0 0 parent [um $trim_x] [um $trim_y]
    identify XRC

    # TRACKS
    set pad_row [pad_top $unit_length 0]
    set foot [expr {-$pad_row}]
    set vsum_columns [lsort -integer [concat $a_columns [lindex $b_columns 0]]]

    # vin, heads of R_A
    lassign $vin_track t0 t1
    foreach column $a_columns {
        strap [column_x $column] $pad_row $t1 $t0 $t1
    }
    set vin_west [column_x [lindex $a_columns 0]]
    set vin_east [column_x [lindex $a_columns end]]
    draw metal2 [expr {$vin_west - $pad_half}] $t0 [expr {$vin_east + $pad_half}] $t1

    # vsum, tails of R_A and the foot of XRB1
    lassign $vsum_track t0 t1
    foreach column $vsum_columns {
        strap [column_x $column] $t0 $foot $t0 $t1
    }
    draw metal2 [expr {[column_x [lindex $vsum_columns 0]] - $pad_half}] $t0 \
        [expr {[column_x [lindex $vsum_columns end]] + $pad_half}] $t1

    # R_B STRING
    # XRB1 rises from vsum, so the joints of the string alternate between the top, where a met1
    # bar crosses two neighbouring heads, and the inner track at the bottom.
    lassign $inner_track t0 t1
    set top 1
    foreach left [lrange $b_columns 0 end-1] right [lrange $b_columns 1 end] {
        if {$top} {
            if {$right != $left + 1} {
                error "$cell: R_B units in columns $left and $right are not neighbours"
            }
            draw metal1 [expr {[column_x $left] - $pad_half}] $pad_row \
                [expr {[column_x $right] + $pad_half}] [expr {$pad_row + $pad_height}]
        } else {
            strap [column_x $left] $t0 $foot $t0 $t1
            strap [column_x $right] $t0 $foot $t0 $t1
            draw metal2 [expr {[column_x $left] - $pad_half}] $t0 \
                [expr {[column_x $right] + $pad_half}] $t1
        }
        set top [expr {!$top}]
    }

    # The far end of the string joins the foot of XRC on the inner track. An odd string ends at
    # the top, so it takes a track beside vin and comes down on metal 2 over the last dummy,
    # which adds about 8 Ohm to the R_B bus.
    set end_x [column_x [lindex $b_columns end]]
    if {$top} {
        lassign $vin_track u0 u1
        set return_x [column_x $last]
        strap $end_x $pad_row $u1 $u0 $u1
        draw metal2 [expr {$end_x - $pad_half}] $u0 [expr {$return_x + $pad_half}] $u1
        draw metal2 [expr {$return_x - $pad_half}] $t0 [expr {$return_x + $pad_half}] $u1
        set end_x $return_x
    } else {
        strap $end_x $t0 $foot $t0 $t1
    }
    set trim_foot [expr {$trim_y - [pad_top $trim_length 0]}]
    strap $trim_x $t0 $trim_foot $t0 $t1
    draw metal2 [expr {$end_x - $pad_half}] $t0 [expr {$trim_x + $pad_half}] $t1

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
    set last_x [column_x $last]
    foreach y [list $pad_row [expr {$foot - $pad_height}]] {
        draw metal1 [expr {-$ring_outer}] $y 0 [expr {$y + $pad_height}]
        draw metal1 $last_x $y [expr {$last_x + $ring_outer}] [expr {$y + $pad_height}]
    }
    draw metal1 [expr {$last_x + $ring_inner}] [expr {$trim_y - 2.0}] \
        [expr {$trim_x - $ring_inner}] [expr {$trim_y + 2.0}]

    # PORTS
    lassign $vin_track t0 t1
    set middle [expr {($vin_west + $vin_east) / 2.0}]
    pin vin metal2 [expr {$middle - 0.5}] $t0 [expr {$middle + 0.5}] $t1 1
    lassign $vsum_track t0 t1
    set tap_x [column_x [lindex $b_columns 0]]
    pin vsum metal2 [expr {$tap_x - 0.5}] $t0 [expr {$tap_x + 0.5}] $t1 2
    lassign $vout_pad t0 t1
    pin vout metal2 [expr {$trim_x - 0.5}] $t0 [expr {$trim_x + 0.5}] $t1 3
    pin vss metal1 [expr {-$ring_outer}] -10.0 [expr {-$ring_inner}] 10.0 4

    # WRITE
    select top cell
    save $cell
    writeall force
    gds write $cell
}

# ARRAYS
# Each XRC length is its schematic's. make layout names one array in CELL for each Magic process.
set arrays {
    cocgain_rnet    {{D A B B A A B B A D} 15.95}
    cocgain_rnet_x4 {{D A B B A D} 2.9}
    cocgain_rnet_x9 {{D A B B A A B D} 8.3}
}
rnet_array $::env(CELL) {*}[dict get $arrays $::env(CELL)]

quit -noprompt
