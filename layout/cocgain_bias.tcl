proc um {value} { format %.3fum $value }

proc draw {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc place {cell name x y {orientation ""}} {
    box values 0 0 0 0
    if {$orientation eq ""} {
        getcell $cell child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cell $orientation child 0 0 parent [um $x] [um $y]
    }
    identify $name
}

# Column i of an nf-finger device sits (i - nf/2) pitch from its centre, with pitch l + 0.29
proc column_x {x0 nf pitch i} { expr {$x0 + ($i - $nf / 2.0) * $pitch} }

# ROUTING PRIMITIVES
# Each via brings its own landing on both metals, so a strap or a column can run into it from
# any side and still meet the enclosure rules.
proc via1 {x y} {
    draw metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    draw metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    draw via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    draw metal2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    draw metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    draw via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    draw metal3 [expr {$x - 0.2}] [expr {$y - 0.16}] [expr {$x + 0.2}] [expr {$y + 0.16}]
    draw metal4 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    draw via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# met1 riser, 0.26 wide, and met2 track, 0.3 tall
proc riser {x y0 y1} { draw metal1 [expr {$x - 0.13}] [expr {min($y0, $y1)}] [expr {$x + 0.13}] [expr {max($y0, $y1)}] }
proc track {y x0 x1} { draw metal2 [expr {min($x0, $x1)}] [expr {$y - 0.15}] [expr {max($x0, $x1)}] [expr {$y + 0.15}] }
proc drop {x y0 y1} { draw metal2 [expr {$x - 0.2}] [expr {min($y0, $y1)}] [expr {$x + 0.2}] [expr {max($y0, $y1)}] }

# Column to a track: a riser from the column end and a via on the track
proc tap_column {x y_column y_track} {
    riser $x $y_column $y_track
    via1 $x $y_track
}

# li strap from a source column to its own guard ring
proc ring_tie {x y0 y1} { draw locali [expr {$x - 0.085}] [expr {min($y0, $y1)}] [expr {$x + 0.085}] [expr {max($y0, $y1)}] }

# DEVICE CELLS
# Gate contacts on one side only, so that the columns can leave the ring on the other
set unit [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 20 l 4 nf 2 m 1 guard 1 botc 0]
set cascode_device [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 20 l 4 nf 1 m 1 guard 1 botc 0]
set cascode_load [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 1 l 8 nf 1 m 1 guard 1 botc 0]

# The pbias row uses 20 um fingers, as do the op-amp's and the DAC's mirrors, because the model
# gives a narrow finger more current per um (8 um fingers put the op-amp's tail 9% low).
set pbias_pitch 2.29
set pbias_nf 10
set pbias_row [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w 20 l 2 nf $pbias_nf m 1 guard 1 botc 0]
set pbias_fifth [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w 8 l 2 nf 1 m 1 guard 1 botc 0]
set lvt_pitch 1.29
set lvt_cascode [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt \
    w 10 l 1 nf 2 m 1 guard 1 botc 0]

set resistor [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_2p85 \
    l 84.7 nx 1 m 1 guard 1]
set resistor_dummy [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_2p85 \
    l 84.7 nx 1 m 1 guard 1 viagl 100 viagr 100]
set decoupling [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 32 l 32 m 1]

# start-up and power-down
set kick_pair [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 0.42 l 8 nf 2 m 1 guard 1 botc 0 viagl 100]
set pull_down [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 1 l 0.5 nf 1 m 1 guard 1 botc 0 viagl 100]
set inverter_n [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 0.42 l 0.5 nf 1 m 1 guard 1 botc 0]
set nor_n [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 1 l 0.5 nf 2 m 1 guard 1 botc 0]
set detector [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 0.42 l 4 nf 1 m 1 guard 1 botc 0]
set nor_p [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w 1 l 0.5 nf 2 m 1 guard 1 topc 0]
set inverter_p [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w 0.84 l 0.5 nf 1 m 1 guard 1 topc 0]
set pull_up [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w 2 l 0.5 nf 1 m 1 guard 1 topc 0 viagr 100]

file delete -force cocgain_bias.mag
load cocgain_bias

# PLACEMENT
# Rows from the bottom: the resistor and its dummies, the K = 4 row, the pbias group. Rings of
# unequal cells are kept apart, because Magic refuses tap contacts that overlap only in part.
set resistor_x 45.0
set resistor_pitch 3.98
set ring_resistor [expr {3 * $resistor_pitch}]
set ring_gap 0.4
set ring_core [expr {$ring_resistor + 0.6}]
set core_y [expr {$ring_core + 10.63}]
set unit_pitch 9.72
set unit_x0 [expr {0.005 + $unit_pitch / 2.0}]
set cascode_x [expr {$unit_x0 + 6.5 * $unit_pitch + 2.715}]
set load_x [expr {$cascode_x + 2.715 + 0.5 + 4.715}]
set load_y [expr {$ring_core + 1.13}]

# pbias group, right-aligned over the start-up group: XM9, XMP4, then the row D XM6A XM3 XM4
# XM6B D. XM9 and XMP4 have shorter fingers, so they stand on their own rings left of the row.
set row_bar 35.745             ;# the group's bottom tap line, under a vdd bar
set pbias_half [expr {$pbias_nf / 2.0 * $pbias_pitch + 0.57}]
set pbias_right 109.495
set pbias_left [expr {$pbias_right - 2 * $pbias_half}]
set pbias_x [expr {$pbias_right - $pbias_half}]
set pbias_y [expr {$row_bar + 10.655}]
set lvt_x [expr {$pbias_left - 0.085 - $ring_gap - 0.085 - 1.86}]
set lvt_y [expr {$row_bar + 5.655}]
set fifth_x [expr {$lvt_x - 1.86 - 0.085 - $ring_gap - 0.085 - 1.715}]
set fifth_y [expr {$row_bar + 4.655}]

place $resistor_dummy XRD1 $resistor_x [expr {0.5 * $resistor_pitch}] 90
place $resistor XR1 $resistor_x [expr {1.5 * $resistor_pitch}] 90
place $resistor_dummy XRD2 $resistor_x [expr {2.5 * $resistor_pitch}] 90

set unit_names {XMD1 XM2A XM2B XM1 XM2C XM2D XMD2}
foreach name $unit_names index {0 1 2 3 4 5 6} {
    place $unit $name [expr {$unit_x0 + $index * $unit_pitch}] $core_y
}
place $cascode_device XMC2 $cascode_x $core_y
place $cascode_load XM10 $load_x $load_y

place $pbias_fifth XM9 $fifth_x $fifth_y
place $lvt_cascode XMP4 $lvt_x $lvt_y
place $pbias_row XPBIAS $pbias_x $pbias_y

# one n-well on vdd over XM9, XMP4 and the row
set top_edge [expr {$pbias_y + 10.92}]
draw nwell [expr {$fifth_x - 1.98}] [expr {$row_bar - 0.265}] [expr {$pbias_right + 0.265}] $top_edge

# li bridges join rings across the gaps, so that each row has one ring net
foreach {x0 x1} [list [expr {$fifth_x + 1.715}] [expr {$lvt_x - 1.86}] [expr {$lvt_x + 1.86}] $pbias_left] {
    draw locali $x0 [expr {$fifth_y - 0.3}] $x1 [expr {$fifth_y + 0.3}]
}

# MIM pair, mirrored so that both vdd strips are on the outer edges and the top plates face
# across the gap, where pbias climbs to metal 4
set mim_y 29.6
set mim_right_x 92.97
set mim_gap_x [expr {$mim_right_x - 16.93 - 1.6}]
set mim_left_x [expr {$mim_gap_x - 1.6 - 16.93}]
set riser_vdd [expr {$mim_right_x + 15.87}]   ;# on the right plate's vdd landing
place $decoupling XC1 $mim_left_x $mim_y h
place $decoupling XC2 $mim_right_x $mim_y

# Start-up and power-down group, right of the K = 4 row under the pbias row. The pmos row sits
# on top with its gates down, the two nmos rows below with their gates up, and the group's
# nets run on met2 channels between the rows.
set group_x 86.9               ;# left tap line of every row in the group
set row_p_y 31.4
set row_n_y 25.5
set row_kick_y 20.3

set nor_p_x [expr {$group_x + 1.36}]
set inverter_p_x [expr {$nor_p_x + 1.445 + $ring_gap + 1.05}]
set pull_up_x [expr {$inverter_p_x + 1.05 + $ring_gap + 1.05}]
place $nor_p XM7 $nor_p_x $row_p_y
place $inverter_p XENP $inverter_p_x $row_p_y
place $pull_up XPU $pull_up_x $row_p_y

set pull_down_x [expr {$group_x + 0.965}]
set nor_n_x [expr {$pull_down_x + 0.965 + 1.36}]
set inverter_n_x [expr {$nor_n_x + 1.445 + $ring_gap + 1.05}]
set detector_x [expr {$inverter_n_x + 0.965 + 2.715}]
place $pull_down XMR $pull_down_x $row_n_y
place $nor_n XM8 $nor_n_x $row_n_y
place $inverter_n XENN $inverter_n_x $row_n_y
place $detector XM5 $detector_x $row_n_y

set kick_x [expr {$group_x + 8.86}]
place $kick_pair XMS $kick_x $row_kick_y

# one n-well over the group's pmos row, kept clear of the guard ring
draw nwell [expr {$nor_p_x - 1.625}] [expr {$row_p_y - 1.42}] [expr {$pull_up_x + 1.23}] [expr {$row_p_y + 1.92}]

foreach {x0 x1 y} [list \
        [expr {$nor_p_x + 1.36}] [expr {$inverter_p_x - 0.965}] $row_p_y \
        [expr {$inverter_p_x + 0.965}] [expr {$pull_up_x - 0.965}] $row_p_y \
        [expr {$nor_n_x + 1.36}] [expr {$inverter_n_x - 0.965}] $row_n_y] {
    draw locali $x0 [expr {$y - 0.3}] $x1 [expr {$y + 0.3}]
}

# TRACKS
# y of each met2 track, and x of the met1 risers at the group's sides
set track_rtop 14.5
set track_kdrain 17.0
set track_nbias 34.35          ;# channel under the pbias row
set track_cascode 34.95
set row_running [expr {$row_bar + 6.655}]
set row_pdrain [expr {$row_bar + 5.255}]
set row_low [expr {$row_bar + 2.255}]

set a_start 34.9
set a_en_b 34.3
set a_pbias 33.7
set b_en 29.2
set b_running 28.6
set b_en_b 28.0
set b_pbias 27.4
set c_nbias 23.6
set c_en_b 23.0
set c_start 22.4
set c_running 21.8
set d_pbias 18.8
set d_running 18.2

set riser_nbias 84.5
set riser_en_b 85.1
set riser_start 85.7
set riser_vss 86.3
set riser_running 105.0
set riser_pbias 105.6

# RESISTOR
# XR1's left end is rtop, carried on met2 over the top dummy to the K = 4 row. Its right end and
# both ends of each dummy go to the dummies' metal tap lines.
set pad_left [expr {$resistor_x - 43.35}]
set pad_right [expr {$resistor_x + 43.35}]
set xr1_y [expr {1.5 * $resistor_pitch}]
via1 $pad_left $xr1_y
drop $pad_left $xr1_y $track_rtop
draw metal1 [expr {$pad_right - 0.9}] [expr {$xr1_y + 1.2}] [expr {$pad_right + 0.9}] [expr {2 * $resistor_pitch - 0.01}]
foreach x [list $pad_left $pad_right] {
    draw metal1 [expr {$x - 0.9}] 0.0 [expr {$x + 0.9}] 0.7
    draw metal1 [expr {$x - 0.9}] [expr {$ring_resistor - 0.75}] [expr {$x + 0.9}] $ring_resistor
}

# VSS BAR
# over the top dummy's tap line and the K = 4 row's ring, which carry no met1 of their own
set vss_bar_top [expr {$ring_core + 0.16}]
draw metal1 0.2 [expr {$ring_resistor - 0.115}] 89.8 $vss_bar_top
set column_bottom [expr {$core_y - 10.155}]

proc to_vss_bar {x} {
    global vss_bar_top column_bottom ring_core
    draw metal1 [expr {$x - 0.115}] [expr {$vss_bar_top - 0.1}] [expr {$x + 0.115}] [expr {$column_bottom + 0.2}]
    ring_tie $x [expr {$ring_core + 0.01}] [expr {$column_bottom + 0.1}]
}

# K = 4 ROW
# D XM2A XM2B XM1 XM2C XM2D D, two fingers a unit with the drain in the middle
set pad_bottom [expr {$core_y + 10.005}]
set pad_top [expr {$core_y + 10.235}]
foreach name $unit_names index {0 1 2 3 4 5 6} {
    set x [expr {$unit_x0 + $index * $unit_pitch}]
    set outer [list [expr {$x - 4.29}] [expr {$x + 4.29}]]
    switch -glob $name {
        XMD* {
            foreach column [list {*}$outer $x] { to_vss_bar $column }
            draw metal1 [expr {$x - 4.125}] $pad_bottom [expr {$x + 4.125}] $pad_top
            draw metal1 [expr {$x - 0.115}] [expr {$pad_bottom - 0.3}] [expr {$x + 0.115}] $pad_top
        }
        XM1 {
            foreach column $outer { to_vss_bar $column }
            draw metal1 [expr {$x - 0.115}] [expr {$pad_bottom - 0.3}] [expr {$x + 0.115}] $pad_top
        }
        default {
            foreach column $outer { via1 $column $track_rtop }
            via1 $x $track_kdrain
        }
    }
}

set gate_left [expr {$unit_x0 + $unit_pitch - 4.125}]
set gate_right [expr {$unit_x0 + 5 * $unit_pitch + 4.125}]
draw metal1 $gate_left $pad_bottom $gate_right $pad_top
foreach index {2 3 4} {
    set x [expr {$unit_x0 + $index * $unit_pitch}]
    riser $x $pad_bottom [expr {$track_nbias + 0.15}]
    via1 $x $track_nbias
}
track $track_rtop [expr {$pad_left - 0.2}] [expr {$unit_x0 + 5 * $unit_pitch + 4.45}]
track $track_kdrain [expr {$unit_x0 + $unit_pitch - 0.16}] [expr {$cascode_x - 1.985}]

# CASCODE BRANCH
# XMC2 source on kdrain, drain on pbias; XM10 drain and gate joined beside its pad
set cascode_source [expr {$cascode_x - 2.145}]
set cascode_drain [expr {$cascode_x + 2.145}]
via1 $cascode_source $track_kdrain
via1 $cascode_drain $d_pbias
riser [expr {$cascode_x + 0.74}] $pad_bottom [expr {$track_cascode + 0.15}]
via1 [expr {$cascode_x + 0.74}] $track_cascode

set load_source [expr {$load_x - 4.145}]
set load_drain [expr {$load_x + 4.145}]
to_vss_bar $load_source
draw metal1 [expr {$load_drain - 0.28}] [expr {$load_y + 0.13}] [expr {$load_drain + 0.115}] [expr {$load_y + 0.735}]
riser $load_x [expr {$load_y + 0.505}] [expr {$track_cascode + 0.15}]
via1 $load_x $track_cascode

# PBIAS ROW
# Two fingers a unit with the drain in the middle, so XM3 and XM4 are drawn alike and sit
# between the halves of XM6. The odd columns, both end columns and XM9's source are vdd, and
# tie to their rings in li.
set row_bottom [expr {$pbias_y - 10.18}]
set row_top [expr {$pbias_y + 9.82}]
set row_pad_bottom [expr {$pbias_y + 10.025}]
set row_pad_top [expr {$pbias_y + 10.255}]
set row_nets {vdd vdd running vdd pbias vdd pdrain vdd running vdd vdd}

set columns {}
for {set i 0} {$i <= $pbias_nf} {incr i} {
    set column [column_x $pbias_x $pbias_nf $pbias_pitch $i]
    lappend columns $column
    lappend net_columns([lindex $row_nets $i]) $column
}
foreach column [concat $net_columns(vdd) [expr {$fifth_x - 1.145}]] {
    draw metal1 [expr {$column - 0.115}] [expr {$row_bar + 0.05}] [expr {$column + 0.115}] [expr {$row_bottom + 0.2}]
    ring_tie $column [expr {$row_bar + 0.01}] [expr {$row_bottom + 0.1}]
}

# dummy gates tied to the outer vdd columns
foreach {x0 x1} [list \
        [expr {[lindex $columns 0] - 0.115}] [expr {[lindex $columns 1] - 0.3}] \
        [expr {[lindex $columns end-1] + 0.3}] [expr {[lindex $columns end] + 0.115}]] {
    draw metal1 $x0 [expr {$row_top - 0.6}] $x1 $row_pad_top
}

# The gate bar widens into a strap that passes over the dummies' ties, out to the left ring
# (down to XMP4) and past the right ring (down to the start-up group).
set strap_bottom [expr {$row_pad_top + 0.2}]
set strap_top [expr {$strap_bottom + 0.3}]
set link_x $pbias_left
set pbias_outside [expr {[lindex $columns end] + 0.905}]
set right_edge [expr {$pbias_outside + 0.16}]
draw metal1 [expr {[lindex $columns 1] + 0.165}] $row_pad_bottom [expr {[lindex $columns end-1] - 0.165}] $strap_top
draw metal1 [expr {$link_x - 0.15}] $strap_bottom [expr {$pbias_outside + 0.13}] $strap_top

foreach column $net_columns(pbias) {
    draw metal1 [expr {$column - 0.115}] [expr {$row_top - 0.2}] [expr {$column + 0.115}] $row_pad_top
}
foreach column $net_columns(pdrain) { via1 $column $row_pdrain }
foreach column $net_columns(running) { via1 $column $row_running }
track $row_running [expr {[lindex $net_columns(running) 0] - 0.16}] [expr {[lindex $net_columns(running) end] + 0.16}]
set lvt_columns [list [expr {$lvt_x - $lvt_pitch}] $lvt_x [expr {$lvt_x + $lvt_pitch}]]
track $row_pdrain [expr {[lindex $lvt_columns 0] - 0.16}] [expr {[lindex $net_columns(pdrain) end] + 0.16}]

# XM9 AND XMP4
# XMP4 has pdrain either side of nbias. Its gate bar runs left over XM9 to the MIM landing and
# right to the strap on the row's left ring, and XM9's pad climbs to it.
set fifth_drain [expr {$fifth_x + 1.145}]
via1 $fifth_drain $row_low
drop $fifth_drain $row_low $track_cascode

foreach x [list [lindex $lvt_columns 0] [lindex $lvt_columns 2]] { via1 $x $row_pdrain }
via1 $lvt_x $row_low
drop $lvt_x $row_low $track_nbias

set lvt_pad_bottom [expr {$lvt_y + 5.025}]
set lvt_pad_top [expr {$lvt_y + 5.255}]
draw metal1 [expr {$mim_gap_x - 0.4}] $lvt_pad_bottom [expr {$link_x + 0.15}] $lvt_pad_top
draw metal1 [expr {$link_x - 0.15}] $lvt_pad_bottom [expr {$link_x + 0.15}] $strap_top
draw metal1 [expr {$fifth_x - 0.15}] [expr {$fifth_y + 4.025}] [expr {$fifth_x + 0.15}] $lvt_pad_top

# vdd bar along the group's bottom tap line, from the vdd pin
draw metal1 -0.26 [expr {$row_bar - 0.115}] [expr {$pbias_right - 0.1}] [expr {$row_bar + 0.115}]

# CHANNEL UNDER THE PBIAS GROUP
track $track_nbias [expr {$unit_x0 + 2 * $unit_pitch - 0.16}] [expr {$riser_nbias + 0.16}]
track $track_cascode [expr {$cascode_x + 0.58}] [expr {$fifth_drain + 0.2}]

# MIM PLATES
# vdd reaches each bottom plate through the bar, beside the plate's own via3 strip. pbias climbs
# to metal 4 in the gap between the plates, 1.4 um from either capm edge.
foreach x [list [expr {$mim_left_x - 15.87}] [expr {$mim_right_x + 15.87}]] {
    via1 $x $row_bar
    via2 $x $row_bar
}
set landing_y [expr {$mim_y + 15.25}]
draw metal1 [expr {$mim_gap_x - 0.4}] [expr {$landing_y - 0.4}] [expr {$mim_gap_x + 0.4}] $lvt_pad_top
draw metal2 [expr {$mim_gap_x - 0.4}] [expr {$landing_y - 0.4}] [expr {$mim_gap_x + 0.4}] [expr {$landing_y + 0.4}]
draw metal3 [expr {$mim_gap_x - 0.4}] [expr {$landing_y - 0.4}] [expr {$mim_gap_x + 0.4}] [expr {$landing_y + 0.4}]
draw metal4 [expr {$mim_left_x + 16.23}] [expr {$landing_y - 0.4}] [expr {$mim_right_x - 16.23}] [expr {$landing_y + 0.4}]
via1 $mim_gap_x $landing_y
via2 $mim_gap_x $landing_y
via3 $mim_gap_x $landing_y

# START-UP PMOS ROW
# XM7 and XM7B share startp. The vdd columns tie to their rings in li, and XPU's ring reaches
# the vdd riser on met2.
set nor_p_columns [list [expr {$nor_p_x - 0.79}] $nor_p_x [expr {$nor_p_x + 0.79}]]
ring_tie [lindex $nor_p_columns 0] [expr {$row_p_y + 0.6}] [expr {$row_p_y + 1.1}]
tap_column [lindex $nor_p_columns 2] [expr {$row_p_y + 0.5}] $a_start
tap_column [expr {$nor_p_x - 0.395}] [expr {$row_p_y - 0.6}] $b_running
tap_column [expr {$nor_p_x + 0.395}] [expr {$row_p_y - 0.6}] $b_en_b

ring_tie [expr {$inverter_p_x - 0.395}] [expr {$row_p_y + 0.5}] [expr {$row_p_y + 1.02}]
tap_column [expr {$inverter_p_x + 0.395}] [expr {$row_p_y + 0.45}] $a_en_b
tap_column $inverter_p_x [expr {$row_p_y - 0.55}] $b_en

ring_tie [expr {$pull_up_x - 0.395}] [expr {$row_p_y + 1.1}] [expr {$row_p_y + 1.6}]
tap_column [expr {$pull_up_x + 0.395}] [expr {$row_p_y + 1.0}] $a_pbias
tap_column $pull_up_x [expr {$row_p_y - 1.14}] $b_en

set ring_right [expr {$pull_up_x + 0.965}]
draw metal1 [expr {$ring_right - 0.12}] [expr {$row_p_y - 0.4}] [expr {$ring_right + 0.2}] [expr {$row_p_y + 0.4}]
via1 [expr {$ring_right + 0.04}] $row_p_y
track $row_p_y [expr {$ring_right - 0.12}] [expr {$riser_vdd + 0.16}]
riser $riser_vdd [expr {$row_bar + 0.1}] $row_p_y
via1 $riser_vdd $row_p_y

# START-UP NMOS ROW
# XMR, XM8 with XM8B, XENN, XM5. vss columns tie to their rings in li.
ring_tie [expr {$pull_down_x - 0.395}] [expr {$row_n_y - 1.1}] [expr {$row_n_y - 0.6}]
tap_column [expr {$pull_down_x + 0.395}] [expr {$row_n_y - 0.5}] $c_running
tap_column $pull_down_x [expr {$row_n_y + 0.6}] $b_en_b

foreach x [list [expr {$nor_n_x - 0.79}] [expr {$nor_n_x + 0.79}]] {
    ring_tie $x [expr {$row_n_y - 1.1}] [expr {$row_n_y - 0.6}]
}
tap_column $nor_n_x [expr {$row_n_y - 0.5}] $c_start
tap_column [expr {$nor_n_x - 0.395}] [expr {$row_n_y + 0.6}] $b_running
tap_column [expr {$nor_n_x + 0.395}] [expr {$row_n_y + 0.6}] $b_en_b

ring_tie [expr {$inverter_n_x - 0.395}] [expr {$row_n_y - 0.81}] [expr {$row_n_y - 0.3}]
tap_column [expr {$inverter_n_x + 0.395}] [expr {$row_n_y - 0.2}] $c_en_b
tap_column $inverter_n_x [expr {$row_n_y + 0.3}] $b_en

tap_column [expr {$detector_x - 2.145}] [expr {$row_n_y - 0.2}] $c_nbias
tap_column [expr {$detector_x + 2.145}] [expr {$row_n_y - 0.2}] $c_running
tap_column $detector_x [expr {$row_n_y + 0.3}] $b_pbias

# KICK PAIR
# XMS (pbias) and XM11 (running) on one diffusion, vss in the middle, gates on start
set kick_columns [list [expr {$kick_x - 8.29}] $kick_x [expr {$kick_x + 8.29}]]
ring_tie [lindex $kick_columns 1] [expr {$row_kick_y - 0.81}] [expr {$row_kick_y - 0.3}]
tap_column [lindex $kick_columns 0] [expr {$row_kick_y - 0.2}] $d_pbias
tap_column [lindex $kick_columns 2] [expr {$row_kick_y - 0.2}] $d_running
draw metal1 [expr {[lindex $kick_columns 0] + 0.165}] [expr {$row_kick_y + 0.215}] \
    [expr {[lindex $kick_columns 2] - 0.165}] [expr {$row_kick_y + 0.445}]
tap_column 100.0 [expr {$row_kick_y + 0.215}] $c_start

# vss straps onto the rings' left sides
riser $riser_vss [expr {$vss_bar_top - 0.2}] [expr {$row_n_y + 0.3}]
foreach y [list $row_n_y $row_kick_y] {
    draw metal1 [expr {$riser_vss - 0.13}] [expr {$y - 0.3}] [expr {$group_x + 0.115}] [expr {$y + 0.3}]
}

# GUARD RING
# A p-tap ring round the whole group, drawn here because the kit has no generator for a bare
# ring. The group's straps cross it on met1 and met2, and the vss riser contacts it.
set guard_left 84.0
set guard_right 106.2
set guard_bottom 17.4
set guard_top 34.2
proc guard_side {x0 y0 x1 y1} {
    draw psubdiff [expr {$x0 - 0.085}] [expr {$y0 - 0.085}] [expr {$x1 + 0.085}] [expr {$y1 + 0.085}]
    draw locali [expr {$x0 - 0.085}] [expr {$y0 - 0.085}] [expr {$x1 + 0.085}] [expr {$y1 + 0.085}]
    if {$x1 - $x0 > $y1 - $y0} {
        draw psubdiffcont [expr {$x0 + 0.3}] [expr {$y0 - 0.085}] [expr {$x1 - 0.3}] [expr {$y1 + 0.085}]
    } else {
        draw psubdiffcont [expr {$x0 - 0.085}] [expr {$y0 + 0.3}] [expr {$x1 + 0.085}] [expr {$y1 - 0.3}]
    }
}
guard_side $guard_left $guard_bottom $guard_right $guard_bottom
guard_side $guard_left $guard_top $guard_right $guard_top
guard_side $guard_left $guard_bottom $guard_left $guard_top
guard_side $guard_right $guard_bottom $guard_right $guard_top
draw viali [expr {$riser_vss - 0.085}] [expr {$guard_bottom - 0.085}] [expr {$riser_vss + 0.085}] [expr {$guard_bottom + 0.085}]

# GROUP CHANNELS
track $a_start [expr {$riser_start - 0.16}] [expr {[lindex $nor_p_columns 2] + 0.16}]
track $a_en_b [expr {$riser_en_b - 0.16}] [expr {$inverter_p_x + 0.555}]
track $a_pbias [expr {$pull_up_x + 0.235}] [expr {$pbias_outside + 0.16}]
track $b_en [expr {$inverter_p_x - 0.16}] $right_edge
track $b_running [expr {$nor_p_x - 0.555}] [expr {$riser_running + 0.16}]
track $b_en_b [expr {$riser_en_b - 0.16}] [expr {$nor_n_x + 0.555}]
track $b_pbias [expr {$detector_x - 0.16}] [expr {$riser_pbias + 0.16}]
track $c_nbias [expr {$riser_nbias - 0.16}] [expr {$detector_x - 1.985}]
track $c_en_b [expr {$riser_en_b - 0.16}] [expr {$inverter_n_x + 0.555}]
track $c_start [expr {$riser_start - 0.16}] 100.16
track $c_running [expr {$pull_down_x + 0.235}] [expr {$riser_running + 0.16}]
track $d_pbias [expr {$cascode_drain - 0.16}] [expr {$riser_pbias + 0.16}]
track $d_running [expr {[lindex $kick_columns 2] - 0.16}] [expr {$riser_running + 0.16}]

# RISERS
riser $riser_nbias $c_nbias $track_nbias
foreach y [list $track_nbias $c_nbias] { via1 $riser_nbias $y }
riser $riser_en_b $c_en_b $a_en_b
foreach y [list $a_en_b $b_en_b $c_en_b] { via1 $riser_en_b $y }
riser $riser_start $c_start $a_start
foreach y [list $a_start $c_start] { via1 $riser_start $y }

# running leaves the pbias row on met2 at XM6B's drain and steps over to its riser
set running_column [lindex $net_columns(running) end]
set running_turn [expr {$row_bar - 0.45}]
drop $running_column $row_running $running_turn
via1 $running_column $running_turn
draw metal1 [expr {$running_column - 0.13}] [expr {$running_turn - 0.13}] [expr {$riser_running + 0.13}] [expr {$running_turn + 0.13}]
riser $riser_running $d_running $running_turn
foreach y [list $b_running $c_running $d_running] { via1 $riser_running $y }

# The running track spans the pbias group, so pbias comes down outside the group's right ring
riser $pbias_outside $a_pbias $strap_top
via1 $pbias_outside $a_pbias
riser $riser_pbias $d_pbias $a_pbias
foreach y [list $a_pbias $b_pbias $d_pbias] { via1 $riser_pbias $y }

# PORTS
proc pin {name layer x0 y0 x1 y1 index} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
    label $name c $layer
    port make $index
}

draw metal1 96.0 $row_pad_bottom 96.6 $top_edge
pin pbias metal1 96.0 [expr {$top_edge - 0.4}] 96.6 $top_edge 1
pin en metal2 [expr {$right_edge - 0.5}] [expr {$b_en - 0.15}] $right_edge [expr {$b_en + 0.15}] 2
pin vdd metal1 -0.26 [expr {$row_bar - 0.115}] 0.3 [expr {$row_bar + 0.115}] 3
pin vss metal1 40.0 -0.115 41.0 0.115 4

# inner nets, named for probing
proc name_net {name layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
}
name_net nbias metal1 30.0 $pad_bottom 31.0 $pad_top
name_net rtop metal2 30.0 [expr {$track_rtop - 0.15}] 31.0 [expr {$track_rtop + 0.15}]
name_net kdrain metal2 30.0 [expr {$track_kdrain - 0.15}] 31.0 [expr {$track_kdrain + 0.15}]
name_net cascode metal2 76.0 [expr {$track_cascode - 0.15}] 77.0 [expr {$track_cascode + 0.15}]
name_net pdrain metal2 90.0 [expr {$row_pdrain - 0.15}] 91.0 [expr {$row_pdrain + 0.15}]
name_net running metal2 90.0 [expr {$row_running - 0.15}] 91.0 [expr {$row_running + 0.15}]
name_net start metal2 95.0 [expr {$c_start - 0.15}] 96.0 [expr {$c_start + 0.15}]
name_net startp metal1 [expr {$nor_p_x - 0.115}] [expr {$row_p_y - 0.2}] [expr {$nor_p_x + 0.115}] [expr {$row_p_y + 0.5}]
name_net en_b metal2 86.0 [expr {$b_en_b - 0.15}] 86.5 [expr {$b_en_b + 0.15}]

# WRITE
select top cell
save cocgain_bias
writeall force
gds write cocgain_bias
quit -noprompt
