source [file join [file dirname [info script]] common.tcl]

# FLOORPLAN
# The bandgap core spans the top, the op-amp sits below its left end with its inputs
# under the core's VA and VB tracks, and the comparators sit side by side below its
# right end with their pins facing a channel above the ladder. The start-up sits beside
# the core's right end, where IBOP, VREF and PG leave the core, with its pins facing it.
# Channel: horizontal wires on m4, vertical ones on m3. Over the blocks: vertical wires
# on m4 and horizontal ones on m5. Supplies: VDD joins a spine on the left edge and VSS
# one on the right edge, both m4, through horizontal m5 straps.

set notis_width 606.0
set notis_height 338.0
set notis_origin {
    xbgr {12.0 220.0}
    xopamp {111.25 150.3}
    xshdn {212.0 112.5}
    xwarn {352.0 112.5}
    xladder {270.0 20.0}
    xstart {398.4 291.21}
}

proc notis_at {instance x y} {
    lassign [dict get $::notis_origin $instance] x0 y0
    return [list [expr {$x0 + $x}] [expr {$y0 + $y}]]
}

# Pins of the blocks in their own coordinates: the centre of an m3 strip at a
# comparator's lower edge, of a strip at the ladder's edges, or a point on a core track.
set notis_comp_pins {
    VSS 31.1 IN 32.7 VDD 43.9 REFL 115.35 REFH 116.35 VALID 119.35 OUT 122.35 BIASP 123.35
}
set notis_comp_pin_width {VSS 1.0 IN 1.0 VDD 1.0}
set notis_ladder_pins {VREF 3.73 VDD 29.25 TSH 59.48 VSS 70.62 TRIM0 104.84 TWH 107.68
    TRIM1 108.62 TWL 111.46 TRIM2 112.41 TRIM3 116.19 TSL 74.61}
set notis_ladder_top 54.66
set notis_startup_pins {VDD 2.0 VSS 3.0 PG 4.0 VREF 5.0 IBOP 6.0 VALID 7.0}
set notis_startup_edge -2.4

# DRAWING HELPERS

# A port of the macro: a label on the wire's end at the lower edge, 0.5 um by 1 um
proc notis_port {name layer x class {use signal} {width 0.5}} {
    set half [expr {$width / 2.0}]
    notis_label $name $layer [expr {$x - $half}] 0.0 [expr {$x + $half}] 1.0
    port make
    port class $class
    port use $use
}

proc notis_layers {} {
    return {li m1 m2 m3 m4 m5}
}

# Straight wire of the given width along one axis
proc notis_wire {layer x1 y1 x2 y2 {width 0.5}} {
    set half [expr {$width / 2.0}]
    if {$x1 == $x2} {
        notis_paint $layer [expr {$x1 - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {$x1 + $half}] [expr {max($y1, $y2) + $half}]
    } else {
        notis_paint $layer [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]
    }
}

# An m4 wire from the lower edge up to y
proc notis_drop {x y} {
    notis_paint m4 [expr {$x - 0.25}] 0.0 [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# Vias from one metal to another at (x, y), each with a pad on both sides
proc notis_stack {x y lower upper} {
    set cuts {li mcon m1 via1 m2 via2 m3 via3 m4 via4}
    set sizes {mcon 0.23 via1 0.32 via2 0.32 via3 0.4 via4 1.3}
    set pads {li 0.45 m1 0.45 m2 0.5 m3 0.55 m4 0.6 m5 1.7}
    set layers [notis_layers]
    for {set k [lsearch $layers $lower]} {$k < [lsearch $layers $upper]} {incr k} {
        set below [lindex $layers $k]
        set above [lindex $layers [expr {$k + 1}]]
        set cut [dict get $cuts $below]
        set size [dict get $sizes $cut]
        foreach layer [list $below $above] {
            set pad [dict get $pads $layer]
            if {$cut eq "via4"} {
                set pad [expr {max($pad, 1.5)}]
            }
            set half [expr {max($pad, $size) / 2.0}]
            notis_paint $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        }
        set half [expr {$size / 2.0}]
        notis_paint $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# A comparator pin continued down into the channel, where it turns onto m4 at y
proc notis_comp_stub {instance pin y {turn 1}} {
    set x [dict get $::notis_comp_pins $pin]
    set width 0.4
    if {[dict exists $::notis_comp_pin_width $pin]} {
        set width [dict get $::notis_comp_pin_width $pin]
    }
    lassign [notis_at $instance $x 0.0] x_pin y_pin
    set half [expr {$width / 2.0}]
    notis_paint m3 [expr {$x_pin - $half}] [expr {$y - 0.3}] [expr {$x_pin + $half}] [expr {$y_pin + 0.2}]
    if {$turn} {
        notis_stack $x_pin $y m3 m4
    }
    return $x_pin
}

# A ladder pin at its upper edge continued up on m3 to y, or down onto m4 at the edge
proc notis_ladder_up {pin y {layer m2}} {
    set x [dict get $::notis_ladder_pins $pin]
    lassign [notis_at xladder $x $::notis_ladder_top] x_pin y_edge
    set turn [expr {$y_edge + 1.0}]
    if {$layer eq "m2"} {
        notis_paint m2 [expr {$x_pin - 0.13}] [expr {$y_edge - 0.3}] [expr {$x_pin + 0.13}] $turn
        notis_stack $x_pin $turn m2 m3
    } else {
        notis_paint m3 [expr {$x_pin - 0.2}] [expr {$y_edge - 0.3}] [expr {$x_pin + 0.2}] $turn
    }
    notis_wire m3 $x_pin $turn $x_pin $y 0.4
    notis_stack $x_pin $y m3 m4
    return $x_pin
}

# SUPPLY
proc notis_supply {} {
    global notis_width notis_height

    # spines, labelled at the lower edge
    notis_paint m4 0.0 0.0 4.0 $notis_height
    notis_paint m4 [expr {$notis_width - 4.0}] 0.0 $notis_width $notis_height
    notis_port VDD m4 2.0 inout power 4.0
    notis_port VSS m4 [expr {$notis_width - 2.0}] inout ground 4.0

    # core: VDD strap over its upper m2 strap, VSS from its pnp tap ring
    lassign [notis_at xbgr 0.0 96.0] x0 y_vdd
    notis_wire m5 2.0 $y_vdd [expr {$notis_width - 20.0}] $y_vdd 1.6
    notis_stack 2.0 $y_vdd m4 m5
    foreach x {40.0 100.0 150.0 240.0 320.0 360.0} {
        lassign [notis_at xbgr $x 96.0] x_stack
        notis_stack $x_stack $y_vdd m2 m5
    }
    lassign [notis_at xbgr 202.61 30.83] x_vss y_vss
    notis_stack $x_vss $y_vss li m5
    notis_wire m5 $x_vss $y_vss [expr {$notis_width - 2.0}] $y_vss 1.6
    notis_stack [expr {$notis_width - 2.0}] $y_vss m4 m5

    # op-amp: VDD trunk on its left, VSS trunk on its right at the channel's VSS strap
    lassign [notis_at xopamp -88.5 30.0] x_trunk y_trunk
    notis_wire m4 2.0 $y_trunk $x_trunk $y_trunk 1.0
    notis_stack $x_trunk $y_trunk m3 m4

    # channel straps
    set y_vdd 100.0
    set y_vss 96.0
    lassign [notis_at xopamp 88.5 0.0] x_opamp_vss
    notis_wire m5 2.0 $y_vdd 400.0 $y_vdd 1.6
    notis_stack 2.0 $y_vdd m4 m5
    notis_wire m5 $x_opamp_vss $y_vss [expr {$notis_width - 2.0}] $y_vss 1.6
    notis_stack [expr {$notis_width - 2.0}] $y_vss m4 m5
    notis_stack $x_opamp_vss $y_vss m3 m5
    foreach instance {xshdn xwarn} {
        set x [notis_comp_stub $instance VDD $y_vdd 0]
        notis_stack $x $y_vdd m3 m5
        set x [notis_comp_stub $instance VSS $y_vss 0]
        notis_stack $x $y_vss m3 m5
    }
    set x [notis_ladder_up VDD $y_vdd]
    notis_stack $x $y_vdd m4 m5
    lassign [notis_at xladder [dict get $::notis_ladder_pins VSS] 54.33] x y
    notis_stack $x $y m1 m3
    notis_wire m3 $x $y $x $y_vss 0.4
    notis_stack $x $y_vss m3 m5
}

# CORE AND OP-AMP
proc notis_core_wiring {} {
    # VB and VA from the core's tracks down onto the op-amp's input trunks
    foreach {track trunk} {84.0 -83.5 85.6 83.5} {
        lassign [notis_at xopamp $trunk 20.0] x y_trunk
        set y_track [lindex [notis_at xbgr 0.0 $track] 1]
        notis_stack $x $y_trunk m3 m4
        notis_stack $x $y_track m2 m4
        notis_wire m4 $x $y_trunk $x $y_track
    }

    # PG from the op-amp's output trunk up to the core's upper PG strap
    lassign [notis_at xopamp 86.0 50.0] x y_trunk
    set y_strap [lindex [notis_at xbgr 0.0 104.2] 1]
    notis_stack $x $y_trunk m3 m4
    notis_stack $x $y_strap m2 m4
    notis_wire m4 $x $y_trunk $x $y_strap

    # IBOP from the op-amp's IB strip up the gap beside it, over the core on m5
    lassign [notis_at xopamp 89.25 -58.8] x_edge y_ib
    set x_up [expr {$x_edge + 2.5}]
    notis_paint m2 [expr {$x_edge - 0.5}] [expr {$y_ib - 0.5}] [expr {$x_up + 0.3}] [expr {$y_ib + 0.5}]
    notis_stack $x_up $y_ib m2 m4
    lassign [notis_at xbgr 313.0 29.1] x_core y_core
    set y_over [expr {$y_core - 9.0}]
    notis_wire m4 $x_up $y_ib $x_up $y_over
    notis_stack $x_up $y_over m4 m5
    notis_wire m5 $x_up $y_over $x_core $y_over 1.6
    notis_stack $x_core $y_over m4 m5
    notis_wire m4 $x_core $y_over $x_core $y_core
    notis_stack $x_core $y_core m2 m4
}

# CHANNEL
# Tracks from the top: VPTAT, PG, VALID, the two supply straps, the high taps, the low
# taps and VREF. Each comparator pin runs down on m3 to its track.
proc notis_channel {} {
    set y_vptat 109.0
    set y_pg 106.0
    set y_valid 103.0
    set y_high 92.0
    set y_low 89.0
    set y_vref 86.0
    set y_turn 78.0

    # VPTAT from the core's track down the gap beside the op-amp
    lassign [notis_at xbgr 194.0 82.4] x_vptat y_track
    notis_stack $x_vptat $y_track m2 m4
    notis_wire m4 $x_vptat $y_track $x_vptat $y_vptat
    set x_end [notis_comp_stub xwarn IN $y_vptat]
    notis_comp_stub xshdn IN $y_vptat
    notis_wire m4 $x_vptat $y_vptat $x_end $y_vptat

    # VREF down the same gap, onto m3 above the VPTAT track
    lassign [notis_at xbgr 197.0 87.2] x_vref y_track
    notis_stack $x_vref $y_track m2 m4
    set y_drop [expr {$y_vptat + 2.0}]
    notis_wire m4 $x_vref $y_track $x_vref $y_drop
    notis_stack $x_vref $y_drop m3 m4
    notis_wire m3 $x_vref $y_drop $x_vref $y_vref 0.4
    notis_stack $x_vref $y_vref m3 m4
    set x_ladder [notis_ladder_up VREF $y_vref]
    notis_wire m4 $x_vref $y_vref $x_ladder $y_vref

    # PG: straight down over the shutdown comparator onto its BIASP strip, then the track
    set x_biasp [lindex [notis_at xshdn [dict get $::notis_comp_pins BIASP] 8.0] 0]
    set y_strip [lindex [notis_at xshdn 0.0 8.0] 1]
    set y_strap [lindex [notis_at xbgr 0.0 104.2] 1]
    notis_stack $x_biasp $y_strap m2 m4
    notis_wire m4 $x_biasp $y_strap $x_biasp $y_strip
    notis_stack $x_biasp $y_strip m3 m4
    notis_comp_stub xshdn BIASP $y_pg
    set x_end [notis_comp_stub xwarn BIASP $y_pg]
    notis_wire m4 $x_biasp $y_pg $x_end $y_pg

    # VALID: both comparators and the port, from the start-up down the right edge
    set x_valid [expr {$::notis_width - 13.0}]
    notis_comp_stub xshdn VALID $y_valid
    set x_warn [notis_comp_stub xwarn VALID $y_valid]
    notis_wire m4 [lindex [notis_at xshdn [dict get $::notis_comp_pins VALID] 0.0] 0] $y_valid $x_valid $y_valid
    notis_drop $x_valid $y_valid

    # taps
    set x_high [notis_ladder_up TSH $y_high]
    set x_comp [notis_comp_stub xshdn REFH $y_high]
    notis_wire m4 $x_comp $y_high $x_high $y_high
    set x_high [notis_ladder_up TWH $y_high m3]
    set x_comp [notis_comp_stub xwarn REFH $y_high]
    notis_wire m4 $x_high $y_high $x_comp $y_high
    set x_low [notis_ladder_up TWL $y_low m3]
    set x_comp [notis_comp_stub xwarn REFL $y_low]
    notis_wire m4 $x_low $y_low $x_comp $y_low

    # TSL leaves the ladder's lower edge and comes up over it
    lassign [notis_at xladder [dict get $::notis_ladder_pins TSL] 0.0] x_tsl y_edge
    set y_below [expr {$y_edge - 4.0}]
    notis_paint m2 [expr {$x_tsl - 0.13}] $y_below [expr {$x_tsl + 0.13}] [expr {$y_edge + 0.3}]
    notis_stack $x_tsl $y_below m2 m4
    notis_wire m4 $x_tsl $y_below $x_tsl $y_turn
    notis_stack $x_tsl $y_turn m3 m4
    notis_wire m3 $x_tsl $y_turn $x_tsl $y_low 0.4
    notis_stack $x_tsl $y_low m3 m4
    set x_comp [notis_comp_stub xshdn REFL $y_low]
    notis_wire m4 $x_comp $y_low $x_tsl $y_low

    # flags down over the ladder to the lower edge
    foreach {instance port} {xshdn SHDN xwarn WARN} {
        set x [notis_comp_stub $instance OUT $y_turn]
        notis_drop $x $y_turn
        notis_port $port m4 $x output
    }
    notis_port VALID m4 $x_valid output

    # trim inputs straight down from the ladder's upper edge
    foreach pin {TRIM0 TRIM1 TRIM2 TRIM3} {
        lassign [notis_at xladder [dict get $::notis_ladder_pins $pin] [expr {$::notis_ladder_top - 0.4}]] x y
        notis_stack $x $y m2 m4
        notis_drop $x $y
        notis_port $pin m4 $x input
    }
}

# START-UP
# Its pins leave its left edge on m3, one a micron. Each runs left to a riser of its own
# on m4 in the gap beside the core: VDD and PG up, VSS and IBOP down to their straps,
# VREF up to the end of the core's track, and VALID down past the core to a strap under
# it that leads to the right edge.
proc notis_startup_wiring {} {
    set risers {VDD 394.9 VSS 393.4 PG 391.9 VREF 390.4 IBOP 388.9 VALID 387.4}
    set ends {}
    foreach {pin x} $risers {
        lassign [notis_at xstart $::notis_startup_edge [dict get $::notis_startup_pins $pin]] x_edge y
        notis_paint m3 [expr {$x - 0.3}] [expr {$y - 0.25}] [expr {$x_edge + 0.3}] [expr {$y + 0.25}]
        notis_stack $x $y m3 m4
        dict set ends $pin [list $x $y]
    }

    # supplies onto the straps over the core
    lassign [dict get $ends VDD] x y
    set y_vdd [lindex [notis_at xbgr 0.0 96.0] 1]
    notis_wire m4 $x $y $x $y_vdd
    notis_stack $x $y_vdd m4 m5
    lassign [dict get $ends VSS] x y
    set y_vss [lindex [notis_at xbgr 202.61 30.83] 1]
    notis_wire m4 $x $y $x $y_vss
    notis_stack $x $y_vss m4 m5

    # PG from the end of the core's upper strap
    lassign [dict get $ends PG] x y
    lassign [notis_at xbgr 348.0 104.2] x_strap y_strap
    notis_wire m4 $x $y $x $y_strap
    notis_stack $x $y_strap m4 m5
    notis_wire m5 $x_strap $y_strap $x $y_strap 1.6
    notis_stack $x_strap $y_strap m2 m5

    # VREF from the end of the core's track
    lassign [dict get $ends VREF] x y
    lassign [notis_at xbgr 333.0 87.2] x_track y_track
    notis_wire m4 $x $y $x $y_track
    notis_wire m4 $x_track $y_track $x $y_track
    notis_stack $x_track $y_track m2 m4

    # IBOP from the strap that joins the core and the op-amp
    lassign [dict get $ends IBOP] x y
    lassign [notis_at xbgr 313.0 20.1] x_core y_over
    notis_wire m4 $x $y $x $y_over
    notis_stack $x $y_over m4 m5
    notis_wire m5 $x_core $y_over $x $y_over 1.6

    # VALID under the core to the right edge, then down to the channel
    lassign [dict get $ends VALID] x y
    set y_under [expr {[lindex [dict get $::notis_origin xbgr] 1] - 5.0}]
    set x_valid [expr {$::notis_width - 13.0}]
    notis_wire m4 $x $y $x $y_under
    notis_stack $x $y_under m4 m5
    notis_wire m5 $x $y_under $x_valid $y_under 1.6
    notis_stack $x_valid $y_under m4 m5
    notis_wire m4 $x_valid $y_under $x_valid 103.0
}

# Inner nets that a bench names and that LVS merges away (a node between resistors in
# series) keep their names in the flat extraction only through a label in the top cell,
# named as signoff names the flattened net (xladder/base_fine becomes xladder_base_fine)
proc notis_inner_labels {} {
    lassign [notis_at xladder 122.8 2.23] x y
    notis_label xladder_base_fine metal1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc draw_notis {} {
    foreach cell {notis_bgr notis_opamp notis_ladder notis_comp notis_startup} {
        gds read build/layout/$cell.gds
    }
    cellname create notis
    load notis
    foreach {instance cell} {xbgr notis_bgr xopamp notis_opamp xladder notis_ladder
                             xshdn notis_comp xwarn notis_comp xstart notis_startup} {
        notis_place $cell {*}[dict get $::notis_origin $instance]
        identify $instance
    }
    notis_supply
    notis_core_wiring
    notis_channel
    notis_startup_wiring
    notis_inner_labels
}

notis_write notis lef
