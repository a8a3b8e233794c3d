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

proc pin {name layer x0 y0 x1 y1 index} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make $index
}

# Geometry of the kit's cells, in um from the cell's origin
set mim_half_width 18.93      ;# bottom plate's met3, and its contact strip on the east edge
set mim_half_height 18.2
set mim_pitch 37.6            ;# units stacked by the generator, 1.2 um apart
set plate_west -18.535        ;# west edge of the top plate's met4
set ring_extra 2.91           ;# resistor's p-well beyond l/2, at each end
set ring_half_width 2.255
set ring_metal_east -1.875    ;# east edge of the met1 that viagl puts on the west ring side

# A resistor of length l has its end pads from l/2 - 0.025 to l/2 + 2.02 um off its centre.
proc end_pad {length y side} {
    set inner [expr {$length / 2.0 - 0.025}]
    set outer [expr {$length / 2.0 + 2.02}]
    if {$side > 0} {
        return [list [expr {$y + $inner}] [expr {$y + $outer}]]
    }
    list [expr {$y - $outer}] [expr {$y - $inner}]
}

# The MIM units stand in one column, which the generator joins on met4 (top plates up the
# middle, bottom plates up the east edge). The resistor stands west of the lowest unit, and
# every port lies on the west edge, so that straps from the west reach them without crossing
# a MIM.
proc comp_cell {cell units length} {
    global mim_half_width mim_half_height mim_pitch plate_west ring_extra ring_half_width \
        ring_metal_east

    set mim [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
        w 36 l 36 nx 1 ny $units m 1]
    set zero [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_2p85 \
        l $length nx 1 m 1 guard 1 viagl 100]

    file delete -force $cell.mag
    load $cell

    # PLACEMENT
    # The ring stands 1.245 um in from the west edge, room for the vss pad. The MIM stands 1.5 um
    # east of the ring, so the head's met3 keeps 2.7 um from its capm (the kit asks 1.34 um).
    # The generator's met4 joins reach 0.6 um beyond the end units of a column, which is
    # raised by that much to keep them inside the cell's south edge.
    set zero_x 3.5
    set zero_y [expr {$length / 2.0 + $ring_extra}]
    set mim_west [expr {$zero_x + $ring_half_width + 1.5}]
    set mim_x [expr {$mim_west + $mim_half_width}]
    set stack_half [expr {$units * $mim_pitch / 2.0 - 0.6}]
    set mim_y [expr {$stack_half + ($units > 1 ? 0.6 : 0.0)}]
    place $zero XRZ $zero_x $zero_y
    place $mim XCC $mim_x $mim_y
    set lowest_y [expr {$mim_y - ($units - 1) * $mim_pitch / 2.0}]

    # M
    # The resistor's head climbs to met4 and runs east into the lowest unit's top plate.
    lassign [end_pad $length $zero_y 1] h0 h1
    draw via1 [expr {$zero_x - 1.2}] [expr {$h0 + 0.2}] [expr {$zero_x + 1.2}] [expr {$h1 - 0.2}]
    draw metal2 [expr {$zero_x - 1.3}] [expr {$h0 + 0.1}] [expr {$zero_x + 1.3}] [expr {$h1 - 0.1}]
    draw via2 [expr {$zero_x - 1.0}] [expr {$h0 + 0.3}] [expr {$zero_x + 1.0}] [expr {$h1 - 0.3}]
    draw metal3 [expr {$zero_x - 1.2}] [expr {$h0 + 0.2}] [expr {$zero_x + 1.2}] [expr {$h1 - 0.2}]
    draw via3 [expr {$zero_x - 0.9}] [expr {$h0 + 0.4}] [expr {$zero_x + 0.9}] [expr {$h1 - 0.4}]
    draw metal4 [expr {$zero_x - 1.1}] [expr {$h0 + 0.3}] [expr {$mim_x + $plate_west + 1.0}] [expr {$h1 - 0.3}]
    if {$h1 - 0.3 > $lowest_y + $mim_half_height - 1.0} { error "$cell: the head is above the lowest unit" }

    # OUT
    # The resistor's foot climbs to met3 and runs west to the edge.
    lassign [end_pad $length $zero_y -1] f0 f1
    draw via1 [expr {$zero_x - 1.2}] [expr {$f0 + 0.2}] [expr {$zero_x + 1.2}] [expr {$f1 - 0.2}]
    draw metal2 [expr {$zero_x - 1.3}] [expr {$f0 + 0.1}] [expr {$zero_x + 1.3}] [expr {$f1 - 0.1}]
    draw via2 [expr {$zero_x - 1.0}] [expr {$f0 + 0.3}] [expr {$zero_x + 1.0}] [expr {$f1 - 0.3}]
    draw metal3 0 [expr {$f0 + 0.2}] [expr {$zero_x + 1.2}] [expr {$f1 - 0.2}]

    # OUTB
    # A met3 bar from the lowest unit's bottom plate, just above the resistor's ring
    set b0 [expr {2 * $zero_y + 1.5}]
    set b1 [expr {$b0 + 3.0}]
    if {$b1 > $lowest_y + $mim_half_height - 0.5} { error "$cell: outb is above the lowest unit" }
    draw metal3 0 $b0 [expr {$mim_west + 1.0}] $b1

    # VSS
    # The west ring side's met1 is widened out to the edge and carries a via1 pad.
    set v0 [expr {$zero_y - 2.0}]
    set v1 [expr {$zero_y + 2.0}]
    draw metal1 0 $v0 [expr {$zero_x + $ring_metal_east}] $v1
    draw via1 0.2 [expr {$v0 + 0.2}] 1.3 [expr {$v1 - 0.2}]
    draw metal2 0 [expr {$v0 + 0.1}] 1.5 [expr {$v1 - 0.1}]

    # PORTS
    pin outb metal3 0 $b0 1.5 $b1 1
    pin out metal3 0 [expr {$f0 + 0.2}] 1.5 [expr {$f1 - 0.2}] 2
    pin vss metal2 0 [expr {$v0 + 0.1}] 1.5 [expr {$v1 - 0.1}] 3

    # the top plates' net, named for probing
    box values [um [expr {$zero_x - 1.1}]] [um [expr {$h0 + 0.3}]] [um [expr {$zero_x + 1.1}]] [um [expr {$h1 - 0.3}]]
    label m c metal4

    # WRITE
    select top cell
    save $cell
    writeall force
    gds write $cell
}

# BLOCKS
# make layout names one block in CELL for each Magic process
set blocks {
    cocgain_comp_x4 {3 26}
    cocgain_comp_x9 {1 16.5}
}
comp_cell $::env(CELL) {*}[dict get $blocks $::env(CELL)]
quit -noprompt
