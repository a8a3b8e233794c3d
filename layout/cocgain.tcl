proc um {value} { format %.3fum $value }

proc draw {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# BLOCKS
# Every coordinate that touches a block is taken from the block as built, so that its inside
# can change without an edit here. The bounding box comes from Magic, the ports (labels with a
# port index) and the cap_mim_m3_1 footprints from the text of its .mag, in um.
proc read_block {cell} {
    load $cell
    select top cell
    set bbox {}
    foreach value [box values] { lappend bbox [expr {$value * 0.005}] }
    set ports [dict create]
    set mims {}
    set fd [open $cell.mag]
    set lines [split [read $fd] "\n"]
    close $fd
    set scale 0.01
    set use ""
    set label ""
    foreach line $lines {
        switch -glob -- $line {
            "magscale *" { set scale [expr {0.01 * [lindex $line 1] / double([lindex $line 2])}] }
            "use *" { set use [lindex $line 1] }
            "transform *" { set transform [lrange $line 1 end] }
            "box *" {
                if {[string match sky130_fd_pr__cap_mim_m3_1* $use]} {
                    lassign $transform a b c d e f
                    lassign [lrange $line 1 end] x0 y0 x1 y1
                    set xs [list [expr {$a * $x0 + $b * $y0 + $c}] [expr {$a * $x1 + $b * $y1 + $c}]]
                    set ys [list [expr {$d * $x0 + $e * $y0 + $f}] [expr {$d * $x1 + $e * $y1 + $f}]]
                    lappend mims [list [expr {[tcl::mathfunc::min {*}$xs] * $scale}] \
                        [expr {[tcl::mathfunc::min {*}$ys] * $scale}] \
                        [expr {[tcl::mathfunc::max {*}$xs] * $scale}] \
                        [expr {[tcl::mathfunc::max {*}$ys] * $scale}]]
                }
            }
            "rlabel *" {
                lassign $line - layer x0 y0 x1 y1 - name
                set label [list $name $layer [expr {$x0 * $scale}] [expr {$y0 * $scale}] \
                    [expr {$x1 * $scale}] [expr {$y1 * $scale}]]
                continue
            }
            "port *" {
                if {$label ne ""} { dict set ports [lindex $label 0] [lrange $label 1 end] }
            }
        }
        set label ""
    }
    dict create bbox $bbox ports $ports mims $mims
}

# Where a block's bounding box, ports and MIM footprints land, in the macro's coordinates, when
# its origin is placed at x y: upright (""), upside down (v) or turned a quarter to the left (270)
proc shapes {cell orientation x y} {
    global blocks
    set block [dict get $blocks $cell]
    set matrix [dict get {"" {1 0 0 1} v {1 0 0 -1} 270 {0 -1 1 0}} $orientation]
    set move [list apply {{x y matrix r} {
        lassign $matrix a b d e
        lassign $r x0 y0 x1 y1
        list [expr {$x + min($a * $x0 + $b * $y0, $a * $x1 + $b * $y1)}] \
            [expr {$y + min($d * $x0 + $e * $y0, $d * $x1 + $e * $y1)}] \
            [expr {$x + max($a * $x0 + $b * $y0, $a * $x1 + $b * $y1)}] \
            [expr {$y + max($d * $x0 + $e * $y0, $d * $x1 + $e * $y1)}]
    }} $x $y $matrix]
    set placed [dict create bbox [{*}$move [dict get $block bbox]]]
    dict for {port shape} [dict get $block ports] {
        dict set placed ports $port [{*}$move [lrange $shape 1 end]]
    }
    dict set placed mims [lmap r [dict get $block mims] { {*}$move $r }]
    return $placed
}

# Places the block in Magic and returns its shapes
proc place {cell name orientation x y} {
    box values 0 0 0 0
    getcell $cell {*}$orientation child 0 0 parent [um $x] [um $y]
    identify $name
    set placed [shapes $cell $orientation $x $y]
    # the box that Magic gives the instance must be the one computed here
    select cell $name
    set drawn [lmap value [box values] { expr {$value * 0.005} }]
    foreach a $drawn b [dict get $placed bbox] {
        if {abs($a - $b) > 0.003} { error "$name is not where the script placed it: $drawn" }
    }
    return $placed
}

proc port_of {block name} { dict get $block ports $name }
proc cy {r} { expr {([lindex $r 1] + [lindex $r 3]) / 2.0} }

# STRAPS AND VIAS
# Each segment and via stack is written to cocgain.straps for the wire resistances. No strap
# enters a MIM footprint: metal 4 keeps its spacing to the top plate, and metal 3 keeps the
# 1.34 um that the kit asks between capm and unrelated metal 3 (capm lies at least 0.2 um
# inside the footprint).
set keepout {}
set record {}
set clearance {metal3 1.15 via2 1.15 via3 1.15 metal4 0.3}

proc check_keepout {layer x0 y0 x1 y1} {
    global keepout clearance
    if {![dict exists $clearance $layer]} return
    set c [dict get $clearance $layer]
    foreach r $keepout {
        lassign $r k0 l0 k1 l1
        set dx [expr {max($k0 - $x1, $x0 - $k1, 0.0)}]
        set dy [expr {max($l0 - $y1, $y0 - $l1, 0.0)}]
        if {hypot($dx, $dy) < $c - 1e-6} {
            error "$layer $x0 $y0 $x1 $y1 comes within $c um of the MIM footprint $r"
        }
    }
}

proc pad {layer x0 y0 x1 y1} {
    check_keepout $layer $x0 $y0 $x1 $y1
    draw $layer $x0 $y0 $x1 $y1
}

proc seg {net branch layer x0 y0 x1 y1} {
    global record
    pad $layer $x0 $y0 $x1 $y1
    set dx [expr {$x1 - $x0}]
    set dy [expr {$y1 - $y0}]
    lappend record [format "segment %s %s %s %.3f %.3f" $net $branch $layer \
        [expr {max($dx, $dy)}] [expr {min($dx, $dy)}]]
}

# One contact area with its two metals. Magic cuts it into squares: border, size and spacing
# of each via type as the kit's cifoutput rules give them.
set cut_rules {via1 {metal1 metal2 0.055 0.15 0.17} via2 {metal2 metal3 0.04 0.2 0.2} via3 {metal3 metal4 0.06 0.2 0.2}}
proc via {net branch type x0 y0 x1 y1} {
    global record cut_rules
    lassign [dict get $cut_rules $type] lower upper border size space
    pad $lower $x0 $y0 $x1 $y1
    pad $upper $x0 $y0 $x1 $y1
    pad $type $x0 $y0 $x1 $y1
    set nx [expr {int(floor(($x1 - $x0 - 2 * $border + $space) / ($size + $space) + 1e-6))}]
    set ny [expr {int(floor(($y1 - $y0 - 2 * $border + $space) / ($size + $space) + 1e-6))}]
    if {$nx < 1 || $ny < 1} { error "$net via $type $x0 $y0 $x1 $y1 holds no cut" }
    lappend record [format "via %s %s %s-%s %d" $net $branch $lower $upper [expr {$nx * $ny}]]
}

# A stack of vias on one area, from metal a to metal b
proc stack {net branch a b r} {
    for {set level $a} {$level < $b} {incr level} { via $net $branch via$level {*}$r }
}

# Direction and use go into the LEF, so that a chip's flow sees the supply pins as such
set pin_kinds {
    vin {input analog} vcm {input analog} vout {output analog}
    trim4 {input signal} trim3 {input signal} trim2 {input signal} trim1 {input signal}
    trim0 {input signal} en {input signal} vdd {inout power} vss {inout ground}
}

proc pin {name layer r index} {
    global pin_kinds
    lassign [dict get $pin_kinds $name] direction use
    box values [um [lindex $r 0]] [um [lindex $r 1]] [um [lindex $r 2]] [um [lindex $r 3]]
    label $name c $layer
    port make $index
    port class $direction
    port use $use
}

# A met1 port on a block's edge, carried out to a 0.8 um landing beside it
proc land_met1 {port x_land} {
    lassign $port x0 y0 x1 y1
    lassign $x_land l0 l1
    draw metal1 [expr {min($x0, $l0)}] $y0 [expr {max($x1, $l1)}] $y1
    set y [cy $port]
    draw metal1 $l0 [expr {$y - 0.4}] $l1 [expr {$y + 0.4}]
    list $l0 [expr {$y - 0.4}] $l1 [expr {$y + 0.4}]
}

# READ THE BLOCKS
# Each macro reads the blocks that it uses just before it is drawn, and the x16 macro comes
# first. A block read earlier that shares a device cell with the op-amp would change the order
# of the cells in the x16 GDS.
set blocks [dict create]

# FLOORPLAN
# The array stands at the west edge, upside down, so that vin enters at its foot and its
# vsum and vout ports face the op-amp. The DAC sits upside down along the south edge with its
# trim and en inputs on that edge, the op-amp above it, and the bias upside down above the
# op-amp's east half, its pbias port facing the op-amp's. The op-amp is raised until its out
# port is level with the array's vout port, so that R_B's strap runs straight.
# The x4 and x9 arrays are narrower and their vout ports higher. Every macro places its
# blocks where they stand beside the x16 array, so the three share one outline and one set of pins.
set margin_west 0.5        ;# the vss stripe climbs over the array's west ring
set margin_south 1.0       ;# trim, en and vcm pins
set margin_north 1.2       ;# the vss stripe over the bias
set gap_west 2.6           ;# outa, outb and inn climb between the array and the blocks east of it
set gap_dac 1.0            ;# at least, between the DAC and the op-amp
set gap_bias 1.5           ;# pbias and the vdd stripe, between the op-amp and the bias
set east_lines 2.2         ;# pbias, en and vdd east of the op-amp and the bias
set gap_comp 2.0           ;# between the x16 array's head and a compensation block above it
set comp_clear 2.4         ;# between a compensation block's east end and the op-amp's vdd riser

proc macro_cell {name network compensation} {
    global blocks keepout record margin_west margin_south margin_north gap_west gap_dac \
        gap_bias east_lines gap_comp comp_clear
    set record {}

    foreach cell [list cocgain_rnet $network cocgain_trimdac cocgain_opamp cocgain_bias {*}$compensation] {
        if {![dict exists $blocks $cell]} { dict set blocks $cell [read_block $cell] }
    }

    file delete -force $name.mag
    load $name

    # frame is the x16 array's place, from which the other blocks are placed
    set r [dict get $blocks cocgain_rnet bbox]
    set frame [shapes cocgain_rnet v [expr {$margin_west - [lindex $r 0]}] [lindex $r 3]]
    set west_blocks [expr {[lindex [dict get $frame bbox] 2] + $gap_west}]
    set r [dict get $blocks $network bbox]
    set net [place $network XNET v [expr {$margin_west - [lindex $r 0]}] [lindex $r 3]]

    set r [dict get $blocks cocgain_trimdac bbox]
    set dac [place cocgain_trimdac XDAC v [expr {$west_blocks - [lindex $r 0]}] \
        [expr {$margin_south + [lindex $r 3]}]]
    set dac_top [lindex [dict get $dac bbox] 3]
    set dac_east [lindex [dict get $dac bbox] 2]

    set r [dict get $blocks cocgain_opamp bbox]
    set out_level [expr {[cy [port_of $frame vout]] - [cy [lrange [dict get $blocks cocgain_opamp ports out] 1 end]]}]
    if {$out_level + [lindex $r 1] < $dac_top + $gap_dac} {
        error "the op-amp's out port cannot be level with the array's vout port above the DAC"
    }
    set amp [place cocgain_opamp XAMP "" [expr {$west_blocks - [lindex $r 0]}] $out_level]
    lassign [dict get $amp bbox] amp_west amp_bottom amp_east amp_top

    set r [dict get $blocks cocgain_bias bbox]
    set bias [place cocgain_bias XBIAS v [expr {$amp_east - [lindex $r 2]}] \
        [expr {$amp_top + $gap_bias + [lindex $r 3]}]]
    lassign [dict get $bias bbox] bias_west bias_bottom bias_east bias_top

    set macro_east [expr {$amp_east + $east_lines}]
    set macro_top [expr {$bias_top + $margin_north}]
    set keepout [concat [dict get $amp mims] [dict get $bias mims]]
    set cc [lindex [dict get $amp mims] 0]

    # The compensation block lies on its side above the x16 array's head and west of the op-amp's
    # vdd riser, with its ports on its south edge. It is too wide for the room that a narrower
    # array leaves on the west.
    if {$compensation ne ""} {
        set r [dict get $blocks $compensation bbox]
        set east [expr {[lindex [port_of $amp vdd] 0] - $comp_clear}]
        set south [expr {[lindex [dict get $frame bbox] 3] + $gap_comp}]
        set comp [place $compensation XCOMP 270 [expr {$east + [lindex $r 1]}] \
            [expr {$south - [lindex $r 0]}]]
        lassign [dict get $comp bbox] comp_west comp_bottom comp_east comp_top
        if {$comp_west < $margin_west || $comp_top > $bias_top - 1.0} {
            error "$compensation does not fit between the array's head and the north edge"
        }
        set keepout [concat $keepout [dict get $comp mims]]
    }

    # Vertical lines east of the op-amp and the bias, and the vcm line east of the DAC
    set x_pbias [list [expr {$amp_east + 0.6}] [expr {$amp_east + 1.2}]]
    set x_en [list [expr {$amp_east + 1.5}] [expr {$amp_east + 2.1}]]
    set x_vdd [list [expr {$amp_east + 0.5}] [expr {$amp_east + 2.1}]]
    set x_vcm [list [expr {$dac_east + 1.7}] [expr {$dac_east + 2.5}]]
    # Landings just outside the DAC's east edge, for its met1 ports
    set x_land [list [expr {$dac_east + 0.3}] [expr {$dac_east + 1.1}]]
    # Climbs in the west gap: outb, then inn, then outa
    set net_east [lindex [dict get $frame bbox] 2]
    set x_outb [list [expr {$net_east + 0.3}] [expr {$net_east + 1.1}]]
    set x_inn [list [expr {$net_east + 1.0}] [expr {$net_east + 1.6}]]
    set x_outa [list [expr {$net_east + 1.5}] [expr {$net_east + 2.3}]]

    # VIN
    # Metal 3 from the west edge over the array's foot to its vin port, down through one via
    # array on the whole port, so the array's own bus is fed where it was designed to be.
    set p [port_of $net vin]
    lassign $p x0 y0 x1 y1
    seg vin pin metal3 0.0 $y0 $x1 $y1
    via vin pin via2 {*}$p
    pin vin metal3 [list 0.0 $y0 1.0 $y1] 1

    # INN
    # From the array's vsum port over its head to the west gap, down the gap and into the
    # op-amp's inn port on metal 2. It crosses R_B's strap and nothing else.
    set p [port_of $net vsum]
    set q [port_of $amp inn]
    via inn - via2 {*}$p
    set y [cy $p]
    lassign $x_inn i0 i1
    seg inn - metal3 [lindex $p 0] [expr {$y - 0.3}] $i1 [expr {$y + 0.3}]
    seg inn - metal3 $i0 [lindex $q 1] $i1 [expr {$y + 0.3}]
    via inn - via2 $i0 [lindex $q 1] $i1 [lindex $q 3]
    seg inn - metal2 $i0 [lindex $q 1] [lindex $q 2] [lindex $q 3]

    # OUT
    # R_B's end (the array's vout port) and the vout pin each have their own vias on the op-amp's
    # out port, R_B on its lower half and the pin's branch on its upper half.
    set p [port_of $net vout]
    set q [port_of $amp out]
    lassign $q o0 o1 o2 o3
    set split [cy $q]
    stack vout rb 2 4 $p
    if {abs([cy $p] - [cy $q]) < 0.001} {
        seg vout rb metal4 [lindex $p 0] [lindex $p 1] [expr {$o0 - 1.0}] [lindex $p 3]
    } else {
        # A narrower array's vout port is higher, so the strap drops to the out port's level
        # right beside the array.
        set j0 [expr {[lindex [dict get $net bbox] 2] + 1.0}]
        set j1 [expr {$j0 + 2.0}]
        seg vout rb metal4 [lindex $p 0] [lindex $p 1] $j1 [lindex $p 3]
        seg vout rb metal4 $j0 $o1 $j1 [lindex $p 3]
        seg vout rb metal4 $j0 $o1 [expr {$o0 - 1.0}] $o3
    }
    seg vout rb metal4 [expr {$o0 - 1.0}] $o1 $o2 [expr {$split - 0.15}]
    via vout rb via3 $o0 $o1 $o2 [expr {$split - 0.15}]

    # The pin's branch climbs clear of Cc and runs east to the pin on metal 3
    set y0 [expr {[lindex $cc 3] + 1.4}]
    set y1 [expr {$y0 + 2.0}]
    via vout pin via3 $o0 [expr {$split + 0.15}] $o2 $o3
    seg vout pin metal4 $o0 [expr {$split + 0.15}] $o2 $y1
    seg vout pin metal4 $o0 $y0 [expr {$amp_east - 0.3}] $y1
    via vout pin via3 [expr {$amp_east - 1.5}] $y0 [expr {$amp_east - 0.3}] $y1
    seg vout pin metal3 [expr {$amp_east - 1.5}] $y0 $macro_east $y1
    pin vout metal3 [list [expr {$macro_east - 1.0}] $y0 $macro_east $y1] 3

    # VCM
    # The pin climbs east of the DAC past its vcm port, turns west in the gap under the op-amp and
    # climbs on metal 4 beside the out riser to just below Cc, where a metal 2 stub, which Cc does
    # not mind, reaches up to the op-amp's inp port.
    lassign $x_vcm v0 v1
    set turn [expr {($dac_top + $amp_bottom) / 2.0}]
    set turn [list [expr {$turn - 0.4}] [expr {$turn + 0.4}]]
    seg vcm pin metal3 $v0 0.0 $v1 [lindex $turn 1]
    pin vcm metal3 [list $v0 0.0 $v1 1.0] 2
    set l [land_met1 [port_of $dac vcm] $x_land]
    via vcm dac via1 {*}$l
    seg vcm dac metal2 [lindex $l 0] [lindex $l 1] $v1 [lindex $l 3]
    via vcm dac via2 $v0 [lindex $l 1] $v1 [lindex $l 3]

    lassign [port_of $amp inp] q0 q1 q2 q3
    set c0 $q0
    set c1 [expr {$q0 + 0.5}]
    set top [expr {[lindex $cc 1] - 1.15}]
    set top [list [expr {$top - 0.8}] $top]
    seg vcm amp metal3 $c0 [lindex $turn 0] $v1 [lindex $turn 1]
    via vcm amp via3 $c0 [lindex $turn 0] $c1 [lindex $turn 1]
    seg vcm amp metal4 $c0 [lindex $turn 0] $c1 [lindex $top 1]
    via vcm amp via3 $c0 [lindex $top 0] $c1 [lindex $top 1]
    via vcm amp via2 $c0 [lindex $top 0] $c1 [lindex $top 1]
    seg vcm amp metal2 $c0 [lindex $top 0] $c1 $q3

    # PBIAS
    # From the DAC's east edge to a line east of the op-amp, up to the gap under the bias, and
    # west along it past the bias's pbias port to the op-amp's.
    set l [land_met1 [port_of $dac pbias] $x_land]
    via pbias dac via1 {*}$l
    lassign $x_pbias b0 b1
    set line [expr {$amp_top + $gap_bias / 2.0}]
    set line [list [expr {$line - 0.3}] [expr {$line + 0.3}]]
    seg pbias dac metal2 [lindex $l 0] [expr {[cy $l] - 0.3}] $b1 [expr {[cy $l] + 0.3}]
    seg pbias dac metal2 $b0 [expr {[cy $l] - 0.3}] $b1 [lindex $line 1]
    set q [port_of $amp pbias]
    seg pbias amp metal2 [lindex $q 0] [lindex $line 0] $b1 [lindex $line 1]
    via pbias amp via1 {*}$q
    pad metal2 [lindex $q 0] [lindex $q 1] [lindex $q 2] [lindex $line 1]
    lassign [port_of $bias pbias] p0 p1 p2 p3
    draw metal1 $p0 [lindex $line 0] $p2 $p3
    via pbias bias via1 [expr {$p0 - 0.1}] [lindex $line 0] [expr {$p2 + 0.1}] [lindex $line 1]

    # EN
    # A stub from the DAC's en port to the pin, east along the south margin, up east of the
    # op-amp and west into the bias's en port on metal 2.
    lassign [port_of $dac en] e0 e1 e2 e3
    seg en pin metal2 $e0 0.0 $e2 $e3
    pin en metal2 [list $e0 0.0 $e2 0.5] 9
    lassign $x_en n0 n1
    seg en bias metal2 $e0 0.2 $n1 0.8
    lassign [port_of $bias en] f0 f1 f2 f3
    set fy [expr {($f1 + $f3) / 2.0}]
    seg en bias metal2 $n0 0.2 $n1 [expr {$fy + 0.3}]
    draw metal2 $f0 $f1 $bias_east $f3
    seg en bias metal2 $bias_east [expr {$fy - 0.3}] $n1 [expr {$fy + 0.3}]

    # TRIM
    # Each input runs straight down from the DAC's port to its pin on the south edge.
    foreach input {trim4 trim3 trim2 trim1 trim0} index {4 5 6 7 8} {
        lassign [port_of $dac $input] t0 t1 t2 t3
        seg $input - metal2 $t0 0.0 $t2 $t3
        pin $input metal2 [list $t0 0.0 $t2 0.5] $index
    }

    # OUTA AND OUTB
    # From the DAC's west edge up the west gap on metal 3, then east over the op-amp on metal 4
    # to the tops of its outa and outb risers. outb takes the outer climb and the higher track.
    lassign [port_of $dac outa] a0 a1 a2 a3
    lassign $x_outa x0 x1
    draw metal1 $x0 $a1 $a2 $a3
    stack outa - 1 3 [list $x0 $a1 $x1 $a3]
    set q [port_of $amp outa]
    seg outa - metal3 $x0 $a1 $x1 [lindex $q 3]
    via outa - via3 $x0 [lindex $q 1] $x1 [lindex $q 3]
    seg outa - metal4 $x0 [lindex $q 1] [lindex $q 2] [lindex $q 3]
    via outa - via3 {*}$q

    set b [expr {$compensation eq "" ? "-" : "dac"}]
    lassign [port_of $dac outb] a0 a1 a2 a3
    lassign $x_outb x0 x1
    draw metal1 $x0 $a1 $a2 $a3
    stack outb $b 1 3 [list $x0 $a1 $x1 $a3]
    set y0 [expr {[lindex $q 3] + 0.6}]
    set y1 [expr {$y0 + 1.0}]
    set q [port_of $amp outb]
    seg outb $b metal3 $x0 $a1 $x1 $y1
    via outb $b via3 $x0 $y0 $x1 $y1
    seg outb $b metal4 $x0 $y0 [lindex $q 2] $y1
    seg outb $b metal4 [lindex $q 0] [lindex $q 1] [lindex $q 2] $y1
    via outb $b via3 {*}$q

    # VDD
    # One stripe in the gap between the op-amp and the bias, reached by the op-amp's vdd track,
    # by the bias's vdd bar from its west edge, and by the DAC's vdd rail through a line east of
    # the op-amp.
    set stripe [list [expr {$amp_top - 0.25}] [expr {$bias_bottom + 0.25}]]
    lassign $x_vdd d0 d1
    set q [port_of $amp vdd]
    set spur [list [expr {$bias_west - 1.1}] [expr {$bias_west - 0.3}]]
    seg vdd stripe metal4 [expr {min([lindex $q 0], [lindex $spur 0])}] [lindex $stripe 0] $d1 [lindex $stripe 1]
    stack vdd amp 2 4 $q
    seg vdd amp metal4 [lindex $q 0] [lindex $q 1] [lindex $q 2] [lindex $stripe 0]
    pin vdd metal4 [list [expr {min([lindex $q 0], [lindex $spur 0])}] [lindex $stripe 0] $d1 [lindex $stripe 1]] 10

    set l [land_met1 [port_of $bias vdd] $spur]
    stack vdd bias 1 4 $l
    seg vdd bias metal4 [lindex $spur 0] [lindex $stripe 1] [lindex $spur 1] [lindex $l 3]

    set l [land_met1 [port_of $dac vdd] $x_land]
    stack vdd dac 1 4 $l
    seg vdd dac metal4 [lindex $l 0] [lindex $l 1] $d1 [lindex $l 3]
    seg vdd dac metal4 $d0 [lindex $l 1] $d1 [lindex $stripe 1]

    # VSS
    # One stripe in the gap between the DAC and the op-amp, reached by the DAC's vss bus and the
    # op-amp's vss track, and one along the north edge over the bias's vss port. A third climbs
    # from the first to the second over the array's west ring, and takes the ring's vss port.
    set stripe [list [expr {$dac_top - 1.0}] [expr {$dac_top + 1.6}]]
    set q [port_of $amp inp]
    seg vss stripe metal4 0.0 [lindex $stripe 0] [expr {[lindex $q 0] - 4.0}] [lindex $stripe 1]
    pin vss metal4 [list 0.0 [lindex $stripe 0] [expr {[lindex $q 0] - 4.0}] [lindex $stripe 1]] 11
    stack vss dac 2 4 [port_of $dac vss]
    set q [port_of $amp vss]
    stack vss amp 2 4 $q
    seg vss amp metal4 [lindex $q 0] [lindex $stripe 1] [lindex $q 2] [lindex $q 3]

    lassign [port_of $net vss] s0 s1 s2 s3
    set y [cy [list 0 $s1 0 $s3]]
    draw metal1 0.0 [expr {$y - 0.5}] $s2 [expr {$y + 0.5}]
    stack vss net 1 4 [list 0.05 [expr {$y - 0.4}] [expr {$s2 - 0.05}] [expr {$y + 0.4}]]
    seg vss stripe metal4 0.0 [lindex $stripe 0] 1.5 $macro_top

    lassign [port_of $bias vss] s0 s1 s2 s3
    draw metal1 $s0 $s1 $s2 [expr {$bias_top + 0.9}]
    stack vss bias 1 4 [list $s0 [expr {$bias_top + 0.1}] $s2 [expr {$bias_top + 0.9}]]
    seg vss stripe metal4 0.0 [expr {$bias_top - 0.3}] [expr {$s2 + 0.5}] $macro_top

    # COMPENSATION
    # Both straps drop from the block's south edge on metal 3, run east along the op-amp's top and
    # follow the op-amp's own metal 3 riser of their net down to its port. out passes just above
    # the vdd riser's stack and outb well below it. outb stays clear of inn and crosses R_B's
    # strap once.
    if {$compensation ne ""} {
        set riser [port_of $amp vdd]
        set q [port_of $amp out]
        lassign [port_of $comp out] x0 y0 x1 y1
        set lane [list [expr {[lindex $riser 3] + 0.5}] [expr {[lindex $riser 3] + 1.3}]]
        seg vout comp metal3 $x0 [lindex $lane 0] $x1 $y1
        seg vout comp metal3 $x0 [lindex $lane 0] [lindex $q 2] [lindex $lane 1]
        seg vout comp metal3 [lindex $q 0] [cy $q] [lindex $q 2] [lindex $lane 1]

        set q [port_of $amp outb]
        lassign [port_of $comp outb] x0 y0 x1 y1
        set lane [list [expr {[lindex $riser 1] - 2.5}] [expr {[lindex $riser 1] - 1.5}]]
        seg outb comp metal3 $x0 [lindex $lane 0] $x1 $y1
        seg outb comp metal3 $x0 [lindex $lane 0] [lindex $q 2] [lindex $lane 1]
        seg outb comp metal3 [lindex $q 0] [cy $q] [lindex $q 2] [lindex $lane 1]

        # vss comes from the north stripe down a column beside the block's east end
        lassign [port_of $comp vss] x0 y0 x1 y1
        set column [list [expr {$comp_east + 1.5}] [expr {$comp_east + 3.1}]]
        set track [list [expr {$comp_bottom - 1.6}] [expr {$comp_bottom - 0.6}]]
        seg vss comp metal2 $x0 [lindex $track 0] $x1 $y1
        seg vss comp metal2 $x0 [lindex $track 0] [lindex $column 1] [lindex $track 1]
        stack vss comp 2 4 [list [lindex $column 0] [lindex $track 0] [lindex $column 1] [lindex $track 1]]
        seg vss comp metal4 [lindex $column 0] [lindex $track 0] [lindex $column 1] $macro_top
    }

    # WRITE
    set fd [open $name.straps w]
    puts $fd "# $name.straps, written by layout/cocgain.tcl: the straps and via stacks drawn between the blocks"
    puts $fd "# One item a line, in drawing order: segment NET BRANCH LAYER LENGTH_UM WIDTH_UM, with the"
    puts $fd "# length along the current, or via NET BRANCH LOWER-UPPER CUTS. BRANCH names a part of the net:"
    puts $fd "# for vout, rb joins R_B's end (the array's vout port) to the op-amp's out port and pin joins"
    puts $fd "# the out port to the vout pin; elsewhere pin, amp, bias, dac and net reach the pin or that"
    puts $fd "# block, stripe is a power stripe, and - is a net's only part."
    if {$compensation ne ""} {
        puts $fd "# In this macro, comp joins the compensation block to the op-amp's out or outb port and to vss."
    }
    puts $fd [join $record "\n"]
    close $fd
    puts [format "%s: %.3f x %.3f um, %.0f um2" $name $macro_east $macro_top [expr {$macro_east * $macro_top}]]

    # Only the macro is saved. writeall would also rewrite the blocks that were loaded but not
    # placed (cocgain_rnet in x4 and x9), with their device cells half read, on the wrong grid.
    save $name
    gds write ../gds/$name.gds
    lef write ../lef/$name -hide
}

# FAMILY
# make layout names one macro in CELL for each Magic process
set family {
    cocgain     {cocgain_rnet    ""}
    cocgain_x4  {cocgain_rnet_x4 cocgain_comp_x4}
    cocgain_x9  {cocgain_rnet_x9 cocgain_comp_x9}
}
macro_cell $::env(CELL) {*}[dict get $family $::env(CELL)]
quit -noprompt
