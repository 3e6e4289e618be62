# SHARED HELPERS

# Cell coordinates are drawing coordinates plus this offset
set notis_offset 0.0

proc notis_um {value} {
    return [format %.3f [expr {round(($value + $::notis_offset) / 0.005) * 0.005}]]um
}

proc notis_box {x1 y1 x2 y2} {
    box values [notis_um [expr {min($x1, $x2)}]] [notis_um [expr {min($y1, $y2)}]] \
        [notis_um [expr {max($x1, $x2)}]] [notis_um [expr {max($y1, $y2)}]]
}

proc notis_paint {layers x1 y1 x2 y2} {
    notis_box $x1 $y1 $x2 $y2
    foreach layer $layers {
        paint $layer
    }
}

proc notis_label {name layer x1 y1 x2 y2} {
    notis_box $x1 $y1 $x2 $y2
    label $name c $layer
}

proc notis_place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [notis_um $x] [notis_um $y]
}

# Cuts centred on (x, y), with the metal below and above grown around them by {x y} or by
# one value on all sides. By default the metals grow as the kit's via procs grow them.
proc notis_via {cuts x y width height {below ""} {above ""}} {
    foreach cut $cuts {
        lassign [dict get {mcon {li m1} via1 {m1 m2} via2 {m2 m3} via3 {m3 m4}} $cut] lower upper
        set kit [dict get {
            mcon {0 {0.06 0.03}} via1 {{0.05 0} {0 0.05}}
            via2 {{0 0.05} {0.05 0.025}} via3 {{0.05 0} 0.005}
        } $cut]
        if {$cut eq "mcon" && $width < $height} {
            set kit {0 {0.03 0.06}}
        }

        # Metals first, so that the cut stays on top
        set defaults [concat $kit 0]
        foreach layer [list $lower $upper $cut] grow [list $below $above 0] default $defaults {
            if {$grow eq ""} {
                set grow $default
            }
            lassign [concat $grow $grow] grow_x grow_y
            set half_x [expr {$width / 2.0 + $grow_x}]
            set half_y [expr {$height / 2.0 + $grow_y}]
            notis_paint $layer [expr {$x - $half_x}] [expr {$y - $half_y}] \
                [expr {$x + $half_x}] [expr {$y + $half_y}]
        }
    }
}

# Kit tap ring centred on (x, y), first metal on its left and right sides only: on all four
# sides the corners' mcon cuts would stand too close. The kit's proc sets FIXED_BBOX on the
# edit cell.
proc notis_tap_ring {well x y width height} {
    set kind [dict get {
        nwell {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
        psub {plus_diff_type psd plus_contact_type psc sub_type psub}
    } $well]
    set parameters [dict merge $sky130::ruleset $kind {full_metal 1 viagl 100 viagr 100}]
    notis_box $x $y $x $y
    sky130::guard_ring $width $height $parameters
}

# One kit device in a cell of its own
proc notis_device {cell device parameters} {
    cellname create $cell
    pushstack $cell
    sky130::${device}_draw [dict merge [sky130::${device}_defaults] $parameters]
    popstack
}

# BANDGAP CORE PLACEMENT

proc notis_bgr_origin {part} {
    return [dict get {
        mirrors {11.265 96.2}
        resistors {95.265 40.2}
        bipolars {193.265 30.4}
        bias {289.265 43.2}
    } $part]
}

# Drain tracks under the mirror row, each the full width of the row, VA and
# VB side by side.
proc notis_bgr_drain_track {net} {
    lassign [notis_bgr_origin mirrors] x y
    return [expr {$y + [dict get {VREF -9.0 VA -10.6 VB -12.2 VPTAT -13.8} $net]}]
}

# MIRRORS

# Pairs of fingers share a drain. The pair order gives all four a common
# centroid; M4 and M1, which carry most of the trip error, sit next to the
# centre.
proc notis_bgr_mirror_order {} {
    return {M2 M3 M1 M4 M4 M1 M3 M2}
}

# Drain x of pair k, from the centre of the left dummy.
proc notis_bgr_mirror_drain {k} {
    return [expr {31.125 + 41.27 * $k}]
}

proc notis_bgr_mirror_span {} {
    return [expr {[notis_bgr_mirror_drain 7] + 31.125}]
}

proc notis_bgr_mirror_row {} {
    set pair [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
        w 12.5 l 20 nf 2 guard 0 botc 0]
    set narrow [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
        w 12.25 l 20 nf 2 guard 0 botc 0]
    set dummy [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
        w 12.5 l 20 nf 1 guard 0 botc 0]
    set span [notis_bgr_mirror_span]

    load notis_bgr_mirrors
    notis_place $dummy 0 0
    set k 0
    foreach device [notis_bgr_mirror_order] {
        # M3 fingers are 0.25 um narrower: lift them so that every gate
        # contact lies on one line under the PG bar.
        if {$device == "M3"} {
            notis_place $narrow [notis_bgr_mirror_drain $k] 0.125
        } else {
            notis_place $pair [notis_bgr_mirror_drain $k] 0
        }
        incr k
    }
    notis_place $dummy $span 0

    # dummy gates to their outer sources
    notis_paint m1 -10.26 6.0 -9.9 6.505
    notis_paint m1 [expr {$span + 9.9}] 6.0 [expr {$span + 10.26}] 6.505

    notis_tap_ring nwell [expr {$span / 2}] -0.18 [expr {$span + 22.0}] 14.6
}

proc notis_bgr_mirror_wiring {} {
    lassign [notis_bgr_origin mirrors] x0 y0
    set span [notis_bgr_mirror_span]

    # PG bar over the gate contacts, between the dummies
    set first [expr {$x0 + [notis_bgr_mirror_drain 0] - 20.125}]
    set last [expr {$x0 + [notis_bgr_mirror_drain 7] + 20.125}]
    set bottom [expr {$y0 + 6.275}]
    set top [expr {$y0 + 9.275}]
    notis_paint m1 $first $bottom $last $top
    notis_paint m2 $first [expr {$bottom + 0.5}] $last $top
    for {set x [expr {$first + 2.0}]} {$x < $last - 2.0} {set x [expr {$x + 10.0}]} {
        notis_via via1 $x [expr {$top - 1.0}] 1.5 1.5
    }
    notis_label PG m1 [expr {$first + 1.0}] $bottom [expr {$first + 3.0}] $top

    # VDD strip to every source and the ring sides
    set y [expr {$y0 - 0.2}]
    set left [expr {$x0 - 11.0}]
    set right [expr {$x0 + $span + 11.0}]
    notis_paint m2 $left [expr {$y - 1.0}] $right [expr {$y + 1.0}]
    set sources [list $left $right]
    foreach x [list 0.0 $span] {
        lappend sources [expr {$x0 + $x - 10.145}] [expr {$x0 + $x + 10.145}]
    }
    for {set k 0} {$k < 8} {incr k} {
        set x [expr {$x0 + [notis_bgr_mirror_drain $k]}]
        lappend sources [expr {$x - 20.29}] [expr {$x + 20.29}]
    }
    foreach x $sources {
        notis_via via1 $x $y 0.26 1.6
    }
    notis_label VDD m2 [expr {$left + 1.0}] [expr {$y - 1.0}] [expr {$left + 4.0}] [expr {$y + 1.0}]

    # drains down to their tracks
    set start [expr {$x0 - 2.0}]
    set end [expr {$x0 + [notis_bgr_mirror_drain 7] + 4.0}]
    foreach net {VREF VA VB VPTAT} {
        set y [notis_bgr_drain_track $net]
        notis_paint m2 $start [expr {$y - 0.4}] $end [expr {$y + 0.4}]
        notis_label $net m2 $start [expr {$y - 0.4}] [expr {$start + 2.0}] [expr {$y + 0.4}]
    }
    set k 0
    foreach device [notis_bgr_mirror_order] {
        set x [expr {$x0 + [notis_bgr_mirror_drain $k]}]
        set y [notis_bgr_drain_track [dict get {M1 VA M2 VB M3 VREF M4 VPTAT} $device]]
        notis_paint m1 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y0 - 6.0}]
        notis_via via1 $x $y 0.5 0.5
        incr k
    }
}

# BIAS STACK

# One diffusion, columns IBOP_MID VDD IBOP_MID IBOP IBOP_MID: M5A is the
# first two fingers, M5B the last two.
proc notis_bgr_bias_stack {} {
    set stack [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
        w 20 l 20 nf 4 guard 0 botc 0]
    load notis_bgr_bias
    notis_place $stack 0 0
    notis_tap_ring nwell 0 -0.18 82.8 22.2
}

proc notis_bgr_bias_wiring {} {
    lassign [notis_bgr_origin bias] x0 y0
    set columns {-40.58 -20.29 0.0 20.29 40.58}

    # IBOP_MID and IBOP
    set y [expr {$y0 - 12.5}]
    foreach k {0 2 4} {
        set x [expr {$x0 + [lindex $columns $k]}]
        notis_paint m1 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y0 - 9.8}]
        notis_via via1 $x $y 0.5 0.5
    }
    notis_paint m2 [expr {$x0 - 41.0}] [expr {$y - 0.4}] [expr {$x0 + 41.0}] [expr {$y + 0.4}]
    notis_label IBOP_MID m2 [expr {$x0 - 41.0}] [expr {$y - 0.4}] [expr {$x0 - 39.0}] [expr {$y + 0.4}]
    set x [expr {$x0 + [lindex $columns 3]}]
    set y [expr {$y0 - 14.1}]
    notis_paint m1 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y0 - 9.8}]
    notis_via via1 $x $y 0.5 0.5
    notis_paint m2 [expr {$x - 2.0}] [expr {$y - 0.4}] [expr {$x0 + 41.0}] [expr {$y + 0.4}]
    notis_label IBOP m2 [expr {$x0 + 39.0}] [expr {$y - 0.4}] [expr {$x0 + 41.0}] [expr {$y + 0.4}]

    # VDD: source column and ring sides, up to the row's strip
    set y [expr {$y0 - 0.2}]
    notis_paint m2 [expr {$x0 - 41.4}] [expr {$y - 1.0}] [expr {$x0 + 41.4}] [expr {$y + 1.0}]
    foreach x [list [expr {$x0 - 41.4}] [expr {$x0 + 41.4}] [expr {$x0 - 20.29}]] {
        notis_via via1 $x $y 0.26 1.6
    }
    set x [expr {$x0 - 30.0}]
    set row_y [expr {[lindex [notis_bgr_origin mirrors] 1] - 0.2}]
    notis_paint m3 [expr {$x - 2.0}] [expr {$y - 1.0}] [expr {$x + 2.0}] [expr {$row_y + 1.0}]
    notis_via via2 $x $y 3.6 1.6
    notis_via via2 $x $row_y 3.6 1.6

    # PG strap from the row's bar down to the stack's gates
    set bottom [expr {$y0 + 10.025}]
    set top [expr {$y0 + 12.5}]
    set row_top [expr {[lindex [notis_bgr_origin mirrors] 1] + 9.275}]
    notis_paint m1 [expr {$x0 - 40.415}] $bottom [expr {$x0 + 40.415}] $top
    notis_paint m3 [expr {$x0 - 2.0}] [expr {$bottom + 0.3}] [expr {$x0 + 2.0}] $row_top
    notis_via {via1 via2} $x0 [expr {($bottom + $top) / 2}] 3.6 1.6
    notis_via {via1 via2} $x0 [expr {$row_top - 1.0}] 3.6 1.6
}

# RESISTORS

# Units 0 to 29: D R2 Rs R1 R2 Rs R1 R2 Rs R1 R2 Rs R1 R2 R1 Rs R2 R1 Rs R2 R1 Rs R2 R1
# Rs R2 R1 Rs R2 D. R2 Rs R1 repeats outwards from the centre; the centre pair is R1
# then Rs, so the two odd counts sit 1/18 of a pitch either side of R2's centroid.
proc notis_bgr_resistor_x {unit} {
    return [expr {[lindex [notis_bgr_origin resistors] 0] + ($unit - 14.5) * 6.21}]
}

proc notis_bgr_resistor_array {} {
    set array [magic::gencell_makecell sky130::sky130_fd_pr__res_xhigh_po_5p73 \
        w 5.73 l 60.9 nx 30 guard 1 full_metal 0]
    load notis_bgr_resistors
    notis_place $array 0 0
}

proc notis_bgr_resistor_wiring {} {
    lassign [notis_bgr_origin resistors] x0 y0
    set tracks {T1 35.0 T2 36.6 T3 38.2 T4 39.8 B1 -35.0 B2 -36.6 B3 -38.2 B4 -39.8}

    # Track and units of each join: T on the top heads, B on the bottom.
    # R1 is three strings (3 6 9, 12 14 17, 20 23 26) from VB on T4 to E2
    # on B4; R2 runs 1 to 28 and Rs 2 to 27.
    set joins {
        T1 {4 7} T1 {10 13} T1 {16 19} T1 {22 25}
        T2 {5 8} T2 {11 15} T2 {18 21} T2 {24 27}
        T3 {6 9} T3 {14 17} T3 {23 26}
        T4 {3 12 20}
        B1 {1 4} B1 {7 10} B1 {13 16} B1 {19 22} B1 {25 28}
        B2 {2 5} B2 {8 11} B2 {15 18} B2 {21 24}
        B3 {3 6} B3 {12 14} B3 {20 23}
        B4 {9 17 26}
    }
    foreach {track units} $joins {
        set y [expr {$y0 + [dict get $tracks $track]}]
        set pad [expr {$y0 + ($y > $y0 ? 32.0 : -32.0)}]
        set end [expr {$y + ($y > $y0 ? 0.4 : -0.4)}]
        foreach unit $units {
            set x [notis_bgr_resistor_x $unit]
            notis_paint m1 [expr {$x - 0.5}] $pad [expr {$x + 0.5}] $end
            notis_via via1 $x $y 0.5 0.5
        }
        set left [notis_bgr_resistor_x [lindex $units 0]]
        set right [notis_bgr_resistor_x [lindex $units end]]
        notis_paint m2 [expr {$left - 0.5}] [expr {$y - 0.4}] [expr {$right + 0.5}] [expr {$y + 0.4}]
    }

    # dummies and the foot of Rs to the VSS ring
    foreach {unit side} {0 1 0 -1 29 1 29 -1 27 -1} {
        set x [notis_bgr_resistor_x $unit]
        set ring [expr {$y0 + $side * 33.095}]
        notis_paint m1 [expr {$x - 1.2}] [expr {$y0 + $side * 32.4}] [expr {$x + 1.2}] [expr {$ring + $side * 0.2}]
        notis_via mcon $x $ring 2.0 0.17
    }

    # heads of R2 and Rs, and VB, up to the drain tracks
    foreach {unit net} {1 VREF 2 VPTAT} {
        set x [notis_bgr_resistor_x $unit]
        set y [notis_bgr_drain_track $net]
        notis_paint m1 [expr {$x - 0.5}] [expr {$y0 + 32.0}] [expr {$x + 0.5}] [expr {$y + 0.4}]
        notis_via via1 $x $y 0.5 0.5
    }
    set x [expr {$x0 - 36.0}]
    set y [notis_bgr_drain_track VB]
    notis_paint m1 [expr {$x - 0.5}] [expr {$y0 + 39.4}] [expr {$x + 0.5}] [expr {$y + 0.4}]
    notis_via via1 $x [expr {$y0 + 39.8}] 0.5 0.5
    notis_via via1 $x $y 0.5 0.5
}

# BIPOLARS

proc notis_bgr_bipolar_pitch {} {
    return 6.44
}

# Q1 in the centre of the 3x3, the eight Q2 around it, Q3 on the right of
# the middle row. Each unit's base ring is tied to its collector ring at
# the top and the bottom.
proc notis_bgr_bipolar_array {} {
    load notis_bgr_bipolars
    set pitch [notis_bgr_bipolar_pitch]
    foreach {column row} {0 0 1 0 2 0 0 1 1 1 2 1 0 2 1 2 2 2 3 1} {
        set x [expr {$column * $pitch}]
        set y [expr {$row * $pitch}]
        notis_box $x $y $x $y
        sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40_draw \
            [sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40_defaults]
        notis_paint li [expr {$x + 2.6}] [expr {$y + 0.4}] [expr {$x + 4.1}] [expr {$y + 1.1}]
        notis_paint li [expr {$x + 2.6}] [expr {$y + 5.6}] [expr {$x + 4.1}] [expr {$y + 6.3}]
    }
}

proc notis_bgr_bipolar_wiring {} {
    lassign [notis_bgr_origin bipolars] bx by
    lassign [notis_bgr_origin resistors] rx ry
    set pitch [notis_bgr_bipolar_pitch]
    set x0 [expr {$bx + 3.35}]
    set y0 [expr {$by + 3.35}]
    set x1 [expr {$x0 + $pitch}]
    set y1 [expr {$y0 + $pitch}]
    set x2 [expr {$x0 + 2 * $pitch}]
    set y2 [expr {$y0 + 2 * $pitch}]

    # E2 ring through the eight Q2 emitters
    notis_paint m2 [expr {$x0 - 0.5}] [expr {$y0 - 0.5}] [expr {$x2 + 0.5}] [expr {$y0 + 0.5}]
    notis_paint m2 [expr {$x0 - 0.5}] [expr {$y2 - 0.5}] [expr {$x2 + 0.5}] [expr {$y2 + 0.5}]
    notis_paint m2 [expr {$x0 - 0.5}] [expr {$y0 - 0.5}] [expr {$x0 + 0.5}] [expr {$y2 + 0.5}]
    notis_paint m2 [expr {$x2 - 0.5}] [expr {$y0 - 0.5}] [expr {$x2 + 0.5}] [expr {$y2 + 0.5}]
    foreach {column row} {0 0 1 0 2 0 0 1 2 1 0 2 1 2 2 2} {
        notis_via via1 [expr {$x0 + $column * $pitch}] [expr {$y0 + $row * $pitch}] 1.0 1.0
    }

    # E2 from the feet of R1
    set y [expr {$ry - 39.8}]
    notis_paint m2 [notis_bgr_resistor_x 26] [expr {$y - 0.4}] [expr {$x0 + 0.5}] [expr {$y + 0.4}]
    notis_paint m2 [expr {$x0 - 0.5}] [expr {$y - 0.4}] [expr {$x0 + 0.5}] $y0
    notis_label E2 m2 [expr {$x0 - 0.5}] [expr {$y - 0.4}] [expr {$x0 + 0.5}] [expr {$y + 0.4}]

    # Q1 emitter up to the VA track
    set y [notis_bgr_drain_track VA]
    notis_via {via1 via2} $x1 $y1 1.0 1.0
    notis_paint m3 [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] [expr {$x1 + 0.6}] [expr {$y + 0.4}]
    notis_via via2 $x1 $y 0.5 0.5

    # Q3 emitter to the foot of R2
    set x3 [expr {$x0 + 3 * $pitch}]
    set y [expr {$ry + 35.0}]
    set x [notis_bgr_resistor_x 28]
    notis_via via1 $x3 $y1 1.0 1.0
    notis_paint m2 [expr {$x3 - 0.5}] [expr {$y1 - 0.5}] [expr {$x3 + 0.5}] [expr {$y + 0.4}]
    notis_paint m2 [expr {$x - 0.5}] [expr {$y - 0.4}] [expr {$x3 + 0.5}] [expr {$y + 0.4}]
    notis_paint m1 [expr {$x - 0.5}] [expr {$ry + 32.0}] [expr {$x + 0.5}] [expr {$y + 0.4}]
    notis_via via1 $x $y 0.5 0.5
    notis_label E3 m2 [expr {$x3 - 0.5}] [expr {$y - 0.4}] [expr {$x3 + 0.5}] [expr {$y + 0.4}]

    # collector rings to the resistor ring
    set y [expr {$by + 9.0}]
    notis_paint li [expr {$rx + 93.3}] [expr {$y - 1.0}] [expr {$bx + 0.5}] [expr {$y + 1.0}]
    notis_via mcon [expr {$rx + 96.0}] $y 2.0 0.17
    notis_label VSS m1 [expr {$rx + 95.5}] [expr {$y - 0.1}] [expr {$rx + 96.5}] [expr {$y + 0.1}]
}

# TOP

proc draw_notis_bgr {} {
    notis_bgr_mirror_row
    notis_bgr_bias_stack
    notis_bgr_resistor_array
    notis_bgr_bipolar_array

    load notis_bgr
    foreach part {mirrors bias resistors bipolars} {
        notis_place notis_bgr_$part {*}[notis_bgr_origin $part]
    }
    notis_bgr_mirror_wiring
    notis_bgr_bias_wiring
    notis_bgr_resistor_wiring
    notis_bgr_bipolar_wiring
}

# OP-AMP HELPERS

# Vertical m3 trunks beside the rows, 1.5 um wide
proc notis_opamp_trunk {net} {
    return [dict get {
        first -78.5 tail_left -81.0 INP -83.5 pbias -86.0 VDD -88.5
        mirror 78.5 tail_right 81.0 INN 83.5 OUT 86.0 VSS 88.5
    } $net]
}

proc notis_opamp_trunk_run {net y1 y2} {
    set x [notis_opamp_trunk $net]
    notis_paint m3 [expr {$x - 0.75}] $y1 [expr {$x + 0.75}] $y2
}

proc notis_opamp_drop {net y1 y2} {
    set margin [expr {$y2 - $y1 < 1.2 ? 0.25 : 0.3}]
    notis_via via2 [notis_opamp_trunk $net] [expr {($y1 + $y2) / 2.0}] \
        0.7 [expr {$y2 - $y1 - 2 * $margin}] 0.1 0.1
}

# m2 bus from the outer edge of a trunk to 0.5 beyond x, dropped onto the trunk
proc notis_opamp_feed {net y1 y2 x} {
    set trunk [notis_opamp_trunk $net]
    if {$trunk < $x} {
        notis_paint m2 [expr {$trunk - 0.75}] $y1 [expr {$x + 0.5}] $y2
    } else {
        notis_paint m2 [expr {$x - 0.5}] $y1 [expr {$trunk + 0.75}] $y2
    }
    notis_opamp_drop $net $y1 $y2
}

proc notis_opamp_tail_bus {y1 y2} {
    notis_paint m2 [expr {[notis_opamp_trunk tail_left] - 0.75}] $y1 \
        [expr {[notis_opamp_trunk tail_right] + 0.75}] $y2
    notis_opamp_drop tail_left $y1 $y2
    notis_opamp_drop tail_right $y1 $y2
}

# via1 from a vertical m1 strip (a source, a drain or a ring side) up to the bus over it
proc notis_opamp_strip_via {x y1 y2} {
    notis_via via1 $x [expr {($y1 + $y2) / 2.0}] 0.26 [expr {$y2 - $y1 - 0.6}] 0.06 0.06
}

# DEVICES

proc notis_opamp_pitch {l} {
    return [expr {$l + 0.29}]
}

proc notis_opamp_column {l nf k x0} {
    return [expr {$x0 + ($k - $nf / 2.0) * [notis_opamp_pitch $l]}]
}

proc notis_opamp_gate {l nf i x0} {
    return [expr {$x0 + ($i + 0.5 - $nf / 2.0) * [notis_opamp_pitch $l]}]
}

proc notis_opamp_pad {device w} {
    if {[string match *pfet* $device]} {
        return [expr {$w / 2.0 + 0.32}]
    }
    return [expr {$w / 2.0 + 0.275}]
}

# The generator centres the bounding box, top gate contacts included, on the cell's origin,
# so a row is placed this much higher to centre its channels on the row's y
proc notis_opamp_lift {device} {
    if {[string match *pfet* $device]} {
        return 0.18
    }
    return 0.155
}

# One matched row: the finger array, a separate dummy at each end tied to the ring, and
# the ring. The arrays are centred on their origins, gates contacted at the top only. top is
# the highest inner feature above the row's centre. Returns the ring's half width. The
# callers run every m2 bus over the whole row, so that all fingers carry the same metal.
proc notis_opamp_row {cell device w l nf x0 y0 top} {
    set pitch [notis_opamp_pitch $l]
    set pad [notis_opamp_pad $device $w]
    set fingers [list w $w l $l guard 0 topc 1 botc 0]
    notis_device $cell $device [concat $fingers nf $nf]
    notis_device ${cell}_dummy $device [concat $fingers nf 1]
    set lift [notis_opamp_lift $device]
    notis_place $cell $x0 [expr {$y0 + $lift}]

    set offset [expr {$nf / 2.0 * $pitch + 0.145 + 0.3 + $pitch / 2.0 + 0.145}]
    set half [expr {$offset + $pitch / 2.0 + 0.145 + 0.6}]
    foreach side {-1 1} {
        set x_dummy [expr {$x0 + $side * $offset}]
        notis_place ${cell}_dummy $x_dummy [expr {$y0 + $lift}]

        # Gate, source and drain of the dummy on one net, tied to the ring
        notis_paint m1 [expr {$x_dummy - $pitch / 2.0 - 0.115}] [expr {$y0 + $w / 2.0 - 0.5}] \
            [expr {$x_dummy + $pitch / 2.0 + 0.115}] [expr {$y0 + $pad + 0.115}]
        notis_paint m1 [expr {$x_dummy + $side * ($pitch / 2.0 - 0.115)}] [expr {$y0 - 1.0}] \
            [expr {$x0 + $side * ($half + 0.115)}] [expr {$y0 + 1.0}]
    }

    # Height rounded up to 10 nm, so that the ring's centre stays on the 5 nm grid
    set bottom [expr {-$w / 2.0 - 0.75}]
    set height [expr {ceil(($top + 0.715 - $bottom) * 100.0 - 1e-6) / 100.0}]
    set well [expr {[string match *pfet* $device] ? "nwell" : "psub"}]
    notis_tap_ring $well $x0 [expr {$y0 + $bottom + $height / 2.0}] [expr {2.0 * $half}] $height
    return $half
}

# Gate bar over all top gate contacts of a row whose gates share one net
proc notis_opamp_gate_bar {device w l nf x0 y0 top} {
    set pad [notis_opamp_pad $device $w]
    set reach [expr {($nf / 2.0 - 0.5) * [notis_opamp_pitch $l] + $l / 2.0 - 0.02}]
    notis_paint m1 [expr {$x0 - $reach}] [expr {$y0 + $pad - 0.115}] \
        [expr {$x0 + $reach}] [expr {$y0 + $top}]
}

# Diode connection: a source or drain strip joined to the gate bar above it
proc notis_opamp_diode {device w x y0} {
    set pad [notis_opamp_pad $device $w]
    notis_paint m1 [expr {$x - 0.115}] [expr {$y0 + $w / 2.0 - 0.1}] \
        [expr {$x + 0.115}] [expr {$y0 + $pad}]
}

# INPUT PAIR

# M1 (A, INP, drain first) and M2 (B, INN, drain mirror) in two rows of 16 fingers of w 20,
# ABBA ABBA ABBA ABBA above BAAB BAAB BAAB BAAB, so that the pair is cross-coupled and each
# device has one end finger in each row. Fingers of w 20 keep every point of the diffusion
# within 15 um of a well tap. Every finger is crossed by the same three buses, and both
# rows are drawn alike.
proc notis_opamp_pair_row {cell order y0} {
    set device sky130_fd_pr__pfet_01v8_lvt
    set w 20
    set l 8
    set nf 16
    set half [notis_opamp_row $cell $device $w $l $nf 0 $y0 14.0]
    set pad [notis_opamp_pad $device $w]

    # Gates to the INP and INN tracks
    set inp {}
    for {set i 0} {$i < $nf} {incr i} {
        set x [notis_opamp_gate $l $nf $i 0]
        if {[string index $order [expr {$i % 4}]] eq "A"} {
            lappend inp $x
            set reach 12.2
            set cut 11.3
        } else {
            set reach 14.0
            set cut 13.1
        }
        notis_paint m1 [expr {$x - 0.5}] [expr {$y0 + $pad - 0.115}] \
            [expr {$x + 0.5}] [expr {$y0 + $reach}]
        notis_via via1 $x [expr {$y0 + $cut + 0.3}] 0.6 0.6 0.06 0.06
    }
    notis_opamp_feed INP [expr {$y0 + 11.0}] [expr {$y0 + 12.2}] [lindex $inp end]
    notis_opamp_feed INN [expr {$y0 + 12.8}] [expr {$y0 + 14.0}] [notis_opamp_gate $l $nf 0 0]

    # Drain and tail buses; a drain column takes the device of the fingers beside it
    set buses [dict create \
        first [list [expr {$y0 + 4.0}] [expr {$y0 + 7.5}]] \
        tail [list [expr {$y0 - 1.75}] [expr {$y0 + 1.75}]] \
        mirror [list [expr {$y0 - 7.5}] [expr {$y0 - 4.0}]]]
    notis_opamp_feed first {*}[dict get $buses first] [notis_opamp_column $l $nf $nf 0]
    notis_opamp_tail_bus {*}[dict get $buses tail]
    notis_opamp_feed mirror {*}[dict get $buses mirror] [notis_opamp_column $l $nf 0 0]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [notis_opamp_column $l $nf $k 0]
        if {$k % 2} {
            set net tail
        } elseif {[string index $order [expr {$k % 4}]] eq "A"} {
            set net first
        } else {
            set net mirror
        }
        notis_opamp_strip_via $x {*}[dict get $buses $net]
    }

    # Well tie
    notis_paint m2 [expr {[notis_opamp_trunk VDD] - 0.75}] [expr {$y0 + 8.3}] \
        [expr {-$half + 0.3}] [expr {$y0 + 9.5}]
    notis_opamp_strip_via [expr {-$half}] [expr {$y0 + 8.3}] [expr {$y0 + 9.5}]
    notis_opamp_drop VDD [expr {$y0 + 8.3}] [expr {$y0 + 9.5}]
}

# TAIL, BIAS AND SECOND-STAGE SOURCE

# M10, M5 and M7 as 2, 4 and 18 fingers of w 25 on one diffusion, M10 in the centre with
# M5 on both sides of it. Odd columns are the VDD sources.
proc notis_opamp_bias_row {y0} {
    set device sky130_fd_pr__pfet_01v8_lvt
    set w 25
    set l 2
    set nf 24
    set half [notis_opamp_row notis_opamp_bias $device $w $l $nf 0 $y0 13.2]
    notis_opamp_gate_bar $device $w $l $nf 0 $y0 13.2
    notis_opamp_diode $device $w 0 $y0

    set buses [dict create \
        VDD [list [expr {$y0 + 8.0}] [expr {$y0 + 11.5}]] \
        OUT [list [expr {$y0 + 2.5}] [expr {$y0 + 6.5}]] \
        tail [list [expr {$y0 - 3.0}] [expr {$y0 + 1.0}]] \
        pbias [list [expr {$y0 - 8.5}] [expr {$y0 - 4.5}]]]
    set column_low [notis_opamp_column $l $nf 0 0]
    set column_high [notis_opamp_column $l $nf $nf 0]
    notis_opamp_feed VDD {*}[dict get $buses VDD] $column_high
    notis_opamp_strip_via [expr {-$half}] {*}[dict get $buses VDD]
    notis_opamp_feed OUT {*}[dict get $buses OUT] $column_low
    notis_opamp_tail_bus {*}[dict get $buses tail]
    notis_opamp_feed pbias {*}[dict get $buses pbias] $column_high

    for {set k 0} {$k <= $nf} {incr k} {
        set x [notis_opamp_column $l $nf $k 0]
        if {$k % 2} {
            set net VDD
        } elseif {$k == 12} {
            set net pbias
        } elseif {$k == 10 || $k == 14} {
            set net tail
        } else {
            set net OUT
        }
        notis_opamp_strip_via $x {*}[dict get $buses $net]
    }
}

# MIRROR LOAD

# M4 (A, drain first) and M3 (B, drain mirror, diode) as ABBA, fingers of w 15
proc notis_opamp_load_row {y0} {
    set device sky130_fd_pr__nfet_01v8
    set w 15
    set l 20
    set nf 4
    set half [notis_opamp_row notis_opamp_load $device $w $l $nf 0 $y0 8.2]
    notis_opamp_gate_bar $device $w $l $nf 0 $y0 8.2
    set columns [lmap k {0 1 2 3 4} {notis_opamp_column $l $nf $k 0}]
    notis_opamp_diode $device $w [lindex $columns 2] $y0

    notis_opamp_feed first [expr {$y0 + 2.5}] [expr {$y0 + 5.5}] [lindex $columns 4]
    notis_opamp_strip_via [lindex $columns 0] [expr {$y0 + 2.5}] [expr {$y0 + 5.5}]
    notis_opamp_strip_via [lindex $columns 4] [expr {$y0 + 2.5}] [expr {$y0 + 5.5}]

    notis_opamp_feed VSS [expr {$y0 - 1.5}] [expr {$y0 + 1.5}] [lindex $columns 0]
    notis_opamp_strip_via [lindex $columns 1] [expr {$y0 - 1.5}] [expr {$y0 + 1.5}]
    notis_opamp_strip_via [lindex $columns 3] [expr {$y0 - 1.5}] [expr {$y0 + 1.5}]
    notis_opamp_strip_via $half [expr {$y0 - 1.5}] [expr {$y0 + 1.5}]

    notis_opamp_feed mirror [expr {$y0 - 5.5}] [expr {$y0 - 2.5}] [lindex $columns 0]
    notis_opamp_strip_via [lindex $columns 2] [expr {$y0 - 5.5}] [expr {$y0 - 2.5}]
}

# SECOND STAGE, NULLING RESISTOR AND IB MIRROR

# M6 on the left, XRZ in the middle, M8 (A, diode on IB) and M9 (B, drain pbias) as ABBA on
# the right. M6's buses stay clear of the band that the IB mirror's buses cross.
proc notis_opamp_second_row {y0} {
    set device sky130_fd_pr__nfet_01v8

    # M6
    set x_stage -50.0
    set w 20
    set l 4
    set nf 4
    set half [notis_opamp_row notis_opamp_stage $device $w $l $nf $x_stage $y0 11.0]
    notis_opamp_gate_bar $device $w $l $nf $x_stage $y0 11.0
    set columns [lmap k {0 1 2 3 4} {notis_opamp_column $l $nf $k $x_stage}]
    notis_via via1 $x_stage [expr {$y0 + 10.58}] 12.0 0.36 0.06 0.06

    set x_res -26.0
    notis_opamp_feed first [expr {$y0 + 10.2}] [expr {$y0 + 11.0}] $x_res
    notis_opamp_feed OUT [expr {$y0 + 4.5}] [expr {$y0 + 8.5}] [lindex $columns 0]
    notis_opamp_feed VSS [expr {$y0 - 8.5}] [expr {$y0 - 4.5}] [lindex $columns 0]
    foreach k {0 2 4} {
        notis_opamp_strip_via [lindex $columns $k] [expr {$y0 + 4.5}] [expr {$y0 + 8.5}]
    }
    foreach k {1 3} {
        notis_opamp_strip_via [lindex $columns $k] [expr {$y0 - 8.5}] [expr {$y0 - 4.5}]
    }
    notis_opamp_strip_via [expr {$x_stage + $half}] [expr {$y0 - 8.5}] [expr {$y0 - 4.5}]

    # XRZ, first at the top end, zero at the bottom end
    notis_device notis_opamp_rz sky130_fd_pr__res_xhigh_po_1p41 {l 4 viagb 100}
    notis_place notis_opamp_rz $x_res $y0
    notis_via via1 $x_res [expr {$y0 + 3.0}] 0.7 1.2 0.06 0.06
    notis_via via2 $x_res [expr {$y0 + 3.0}] 0.6 1.0 0.1 0.1
    notis_paint m3 [expr {$x_res - 0.5}] [expr {$y0 + 2.4}] [expr {$x_res + 0.5}] [expr {$y0 + 11.0}]
    notis_via via2 $x_res [expr {$y0 + 10.6}] 0.6 0.4 0.1 0.1
    notis_via via1 $x_res [expr {$y0 - 3.0}] 0.7 1.2 0.06 0.06
    notis_via {via2 via3} $x_res [expr {$y0 - 3.0}] 0.6 1.0 0.1 0.1

    # Guard ring onto the VSS bus
    notis_via via1 $x_res [expr {$y0 - 4.645}] 2.0 0.26 0.06 0.06

    # M8 and M9
    set x_ibias 20.0
    set w 5
    set l 10
    set half [notis_opamp_row notis_opamp_ibias $device $w $l $nf $x_ibias $y0 3.2]
    set columns [lmap k {0 1 2 3 4} {notis_opamp_column $l $nf $k $x_ibias}]
    set pad [notis_opamp_pad $device $w]

    # Gate bar reaching over both IB drains
    notis_paint m1 [expr {[lindex $columns 0] - 0.115}] [expr {$y0 + $pad - 0.115}] \
        [expr {[lindex $columns 4] + 0.115}] [expr {$y0 + 3.2}]
    notis_opamp_diode $device $w [lindex $columns 0] $y0
    notis_opamp_diode $device $w [lindex $columns 4] $y0

    notis_paint m2 [expr {[lindex $columns 0] - 0.5}] [expr {$y0 + 1.2}] \
        [expr {[notis_opamp_trunk VSS] + 0.75}] [expr {$y0 + 2.2}]
    notis_opamp_strip_via [lindex $columns 0] [expr {$y0 + 1.15}] [expr {$y0 + 2.25}]
    notis_opamp_strip_via [lindex $columns 4] [expr {$y0 + 1.15}] [expr {$y0 + 2.25}]
    notis_paint m2 [expr {[notis_opamp_trunk pbias] - 0.75}] [expr {$y0 - 0.5}] \
        [expr {[lindex $columns 4] + 0.5}] [expr {$y0 + 0.5}]
    notis_opamp_drop pbias [expr {$y0 - 0.6}] [expr {$y0 + 0.6}]
    notis_opamp_strip_via [lindex $columns 2] [expr {$y0 - 0.55}] [expr {$y0 + 0.55}]
    notis_paint m2 [expr {[lindex $columns 0] - 0.5}] [expr {$y0 - 2.2}] \
        [expr {[notis_opamp_trunk VSS] + 0.75}] [expr {$y0 - 1.2}]
    notis_opamp_drop VSS [expr {$y0 - 2.3}] [expr {$y0 - 1.1}]
    notis_opamp_strip_via [lindex $columns 1] [expr {$y0 - 2.25}] [expr {$y0 - 1.15}]
    notis_opamp_strip_via [lindex $columns 3] [expr {$y0 - 2.25}] [expr {$y0 - 1.15}]
    notis_opamp_strip_via [expr {$x_ibias + $half}] [expr {$y0 - 2.25}] [expr {$y0 - 1.15}]
}

# COMPENSATION CAPACITOR

# Six 30 x 30 units in two rows of three. The kit names the top plate (m4) first, so zero
# is on the top plates and OUT on the bottom plates, which share one m3 sheet. The top
# plates join on an m4 bar between the rows.
proc notis_opamp_cc_array {x0 y0 x_zero y_zero} {
    notis_device notis_opamp_cc_unit sky130_fd_pr__cap_mim_m3_1 {w 30 l 30}

    set pitch_x 33.0
    set pitch_y 33.4
    notis_paint m3 [expr {$x0 - 15.93}] [expr {$y0 - 15.2}] \
        [expr {$x0 + 2 * $pitch_x + 15.93}] [expr {$y0 + $pitch_y + 15.2}]
    for {set i 0} {$i < 3} {incr i} {
        set x [expr {$x0 + $i * $pitch_x}]
        notis_place notis_opamp_cc_unit $x $y0
        notis_place notis_opamp_cc_unit $x [expr {$y0 + $pitch_y}]
        notis_paint m4 [expr {$x - 10.0}] [expr {$y0 + 14.7}] \
            [expr {$x + 10.0}] [expr {$y0 + $pitch_y - 14.7}]
    }
    notis_paint m4 [expr {$x_zero - 0.75}] [expr {$y0 + 15.7}] \
        [expr {$x0 + 2 * $pitch_x + 10.0}] [expr {$y0 + 17.7}]
    notis_paint m4 [expr {$x_zero - 0.75}] [expr {$y0 + 15.7}] \
        [expr {$x_zero + 0.75}] $y_zero
    return [expr {$y0 + $pitch_y + 15.2}]
}

# TOP

# Coordinates are in um, with the input pair's centre at the origin
proc draw_notis_opamp {} {
    load notis_opamp

    set y_bias 45.5
    set y_upper 14.25
    set y_lower -14.25
    set y_load -37.5
    set y_second -60.5
    notis_opamp_bias_row $y_bias
    notis_opamp_pair_row notis_opamp_pair_upper ABBA $y_upper
    notis_opamp_pair_row notis_opamp_pair_lower BAAB $y_lower
    notis_opamp_load_row $y_load
    notis_opamp_second_row $y_second
    set plate_top [notis_opamp_cc_array 5.0 [expr {$y_second - 62.6}] -26.0 [expr {$y_second - 2.3}]]

    # Trunks
    notis_opamp_trunk_run first [expr {$y_second + 10.2}] [expr {$y_upper + 7.5}]
    notis_opamp_trunk_run tail_left [expr {$y_lower - 1.75}] [expr {$y_bias + 1.0}]
    notis_opamp_trunk_run tail_right [expr {$y_lower - 1.75}] [expr {$y_bias + 1.0}]
    notis_opamp_trunk_run INP [expr {$y_lower - 10.0}] [expr {$y_upper + 14.0}]
    notis_opamp_trunk_run INN [expr {$y_lower - 10.0}] [expr {$y_upper + 14.0}]
    notis_opamp_trunk_run pbias [expr {$y_second - 0.6}] [expr {$y_bias - 4.5}]
    notis_opamp_trunk_run VDD [expr {$y_lower + 8.3}] [expr {$y_bias + 14.0}]
    notis_opamp_trunk_run mirror [expr {$y_load - 5.5}] [expr {$y_upper - 4.0}]
    notis_opamp_trunk_run OUT [expr {$plate_top - 5.0}] [expr {$y_bias + 6.5}]
    notis_opamp_trunk_run VSS [expr {$y_second - 8.5}] [expr {$y_load + 1.5}]

    # Ports and named inner nets
    foreach {net y} [list VDD [expr {$y_bias + 13.0}] INP [expr {$y_lower - 9.0}] \
                         INN [expr {$y_lower - 9.0}] OUT [expr {$y_lower - 9.0}] \
                         VSS [expr {$y_second - 7.5}] first [expr {$y_lower - 9.0}] \
                         mirror [expr {$y_lower - 9.0}] tail_left [expr {$y_bias - 12.0}] \
                         pbias [expr {$y_lower - 9.0}]] {
        set x [notis_opamp_trunk $net]
        notis_label [lindex [split $net _] 0] m3 [expr {$x - 0.5}] [expr {$y - 0.5}] \
            [expr {$x + 0.5}] [expr {$y + 0.5}]
    }
    set x [notis_opamp_trunk VSS]
    notis_label IB m2 [expr {$x + 0.25}] [expr {$y_second + 1.3}] \
        [expr {$x + 0.75}] [expr {$y_second + 2.1}]
    notis_label zero m4 -26.5 [expr {$y_second - 20.0}] -25.5 [expr {$y_second - 19.0}]
}

# LADDER HELPERS

# Coordinates start at the outer edge of the tap ring, whose implant reaches 0.125 further;
# draw_notis_ladder offsets them by that much.

# Via1 with the wider metal enclosure along y, so that it sits in a vertical metal2 wire
proc notis_ladder_via1 {x y} {
    notis_via via1 $x $y 0.26 0.26 {0 0.03} {0 0.03}
}

proc notis_ladder_via2 {x y} {
    notis_via via2 $x $y 0.32 0.32 {0 0.04} 0.04
}

proc notis_ladder_wire2 {x y1 y2} {
    notis_paint metal2 [expr {$x - 0.13}] [expr {min($y1, $y2) - 0.16}] \
        [expr {$x + 0.13}] [expr {max($y1, $y2) + 0.16}]
}

# Substrate or well tap: diff, contact row, local interconnect and metal1 along the long side
proc notis_ladder_tap {diff contact x1 y1 x2 y2} {
    notis_paint $diff $x1 $y1 $x2 $y2
    if {$x2 - $x1 >= $y2 - $y1} {
        set middle [expr {($y1 + $y2) / 2.0}]
        notis_paint "$contact viali" [expr {$x1 + 0.2}] [expr {$middle - 0.085}] [expr {$x2 - 0.2}] [expr {$middle + 0.085}]
        notis_paint locali [expr {$x1 + 0.12}] [expr {$middle - 0.085}] [expr {$x2 - 0.12}] [expr {$middle + 0.085}]
        notis_paint metal1 [expr {$x1 + 0.1}] [expr {$middle - 0.15}] [expr {$x2 - 0.1}] [expr {$middle + 0.15}]
    } else {
        set middle [expr {($x1 + $x2) / 2.0}]
        notis_paint "$contact viali" [expr {$middle - 0.085}] [expr {$y1 + 0.2}] [expr {$middle + 0.085}] [expr {$y2 - 0.2}]
        notis_paint locali [expr {$middle - 0.085}] [expr {$y1 + 0.12}] [expr {$middle + 0.085}] [expr {$y2 - 0.12}]
        notis_paint metal1 [expr {$middle - 0.15}] [expr {$y1 + 0.1}] [expr {$middle + 0.15}] [expr {$y2 - 0.1}]
    }
}

# DEVICE CELLS

# Each kind of device as {cell y}, y of its gate centre in the cell (zero for resistors).
# Gates reach one poly contact only, on the side of the line that carries their control.
proc notis_ladder_devices {} {
    set cells [dict create]
    foreach {kind cell device parameters gate} {
        long notis_ladder_unit_long sky130_fd_pr__res_xhigh_po_1p41 {w 1.41 l 48.23 guard 0} ""
        short notis_ladder_unit_short sky130_fd_pr__res_xhigh_po_1p41 {w 1.41 l 6.0 guard 0} ""
        ntop notis_ladder_gate_ntop sky130_fd_pr__nfet_01v8 {w 0.42 l 1 guard 0 topc 1 botc 0} nmos
        nbot notis_ladder_gate_nbot sky130_fd_pr__nfet_01v8 {w 0.42 l 1 guard 0 topc 0 botc 1} nmos
        ptop notis_ladder_gate_ptop sky130_fd_pr__pfet_01v8 {w 0.42 l 1 guard 0 topc 1 botc 0} pmos
        pbot notis_ladder_gate_pbot sky130_fd_pr__pfet_01v8 {w 0.42 l 1 guard 0 topc 0 botc 1} pmos
        ninv notis_ladder_inv_n sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15 guard 0 topc 1 botc 0} nmos
        pinv notis_ladder_inv_p sky130_fd_pr__pfet_01v8 {w 0.42 l 0.15 guard 0 topc 0 botc 1} pmos
    } {
        notis_device $cell $device $parameters
        set y 0.0
        if {$gate ne ""} {
            pushstack $cell
            box values -100000 -100000 100000 100000
            select area $gate
            set bounds [select bbox]
            select clear
            popstack
            set y [expr {([lindex $bounds 1] + [lindex $bounds 3]) / 2.0 * [cif scale out]}]
        }
        dict set cells $kind [list $cell $y]
    }
    return $cells
}

proc notis_ladder_place {cells kind x y} {
    lassign [dict get $cells $kind] cell gate
    notis_place $cell $x [expr {$y - $gate}]
}

# GEOMETRY

# Columns 0 and 79 are the dummies; the ring of substrate taps lies outside them
proc notis_ladder_size {} { return {152.74 54.41} }
proc notis_ladder_column_x {column} { expr {1.01 + $column * 1.89 + 0.705} }
proc notis_ladder_gap_x {column} { expr {1.01 + ($column + 1) * 1.89 - 0.24} }
proc notis_ladder_node_x {node} { notis_ladder_gap_x [expr {15 + 2 * (19 - $node)}] }
proc notis_ladder_centre_y {} { return 27.205 }

# Metal1 of a head from the column centre: near edge, far edge, via
proc notis_ladder_head {kind} {
    if {$kind eq "long"} { return {24.06 26.165 25.1} }
    return {2.945 5.05 4.0}
}

proc notis_ladder_head_y {kind side} {
    set sign [expr {$side eq "top" ? 1 : -1}]
    set head [notis_ladder_head $kind]
    set centre [notis_ladder_centre_y]
    return [list [expr {$centre + $sign * [lindex $head 0]}] [expr {$centre + $sign * [lindex $head 1]}] \
        [expr {$centre + $sign * [lindex $head 2]}]]
}

# Control risers cross the ladder between the short units of the warning taps
proc notis_ladder_riser_x {net} {
    set order {TRIM0 trim0_b TRIM1 trim1_b TRIM2 trim2_b TRIM3 trim3_b}
    notis_ladder_gap_x [expr {54 + [lsearch -exact $order $net]}]
}

# LADDER

# Columns in chain order: column kind top bottom
proc notis_ladder_chain {} {
    set stages {}
    set nodes {VREF}
    for {set i 1} {$i <= 13} {incr i} { lappend stages {long 1} }
    for {set i 1} {$i <= 12} {incr i} { lappend nodes topl$i }
    lappend nodes fine20
    for {set i 19} {$i >= 0} {incr i -1} { lappend stages {short 2}; lappend nodes fine$i }
    for {set i 1} {$i <= 10} {incr i} { lappend stages {short 1} }
    lappend nodes mid1 mid2 TWH whyst1 TWL bases1 bases2 bases3 bases4 base_fine
    for {set i 1} {$i <= 15} {incr i} { lappend stages {long 1} }
    for {set i 1} {$i <= 14} {incr i} { lappend nodes basel$i }
    lappend nodes VSS

    set columns [list {0 long VSS VSS}]
    set column 1
    set entry top
    foreach stage $stages near [lrange $nodes 0 end-1] far [lrange $nodes 1 end] {
        lassign $stage kind count
        for {set i 0} {$i < $count} {incr i} {
            if {$entry eq "top"} {
                lappend columns [list $column $kind $near $far]
            } else {
                lappend columns [list $column $kind $far $near]
            }
            incr column
        }
        set entry [expr {$entry eq "top" ? "bottom" : "top"}]
    }
    lappend columns [list $column long VSS VSS]
    return $columns
}

# Places the units and joins their heads; returns {net {x y}} of one via point for each net
proc notis_ladder_resistors {cells} {
    set heads [dict create]
    foreach entry [notis_ladder_chain] {
        lassign $entry column kind top bottom
        notis_ladder_place $cells $kind [notis_ladder_column_x $column] [notis_ladder_centre_y]
        dict lappend heads $top [list $column top $kind]
        dict lappend heads $bottom [list $column bottom $kind]
    }

    set points [dict create]
    dict for {net list} $heads {
        # Runs of neighbouring heads of one kind on one side
        set groups {}
        foreach head [lsort -integer -index 0 $list] {
            lassign $head column side kind
            set last [lindex $groups end]
            if {$last ne "" && [lindex $last 1] == $column - 1 && [lindex $last 2] eq $side && [lindex $last 3] eq $kind} {
                lset groups end 1 $column
            } else {
                lappend groups [list $column $column $side $kind]
            }
        }
        foreach group $groups {
            lassign $group first last side kind
            lassign [notis_ladder_head_y $kind $side] near far
            notis_paint metal1 [expr {[notis_ladder_column_x $first] - 0.655}] $near \
                [expr {[notis_ladder_column_x $last] + 0.655}] $far
        }

        if {$net eq "VSS"} {
            # Dummies and the foot of the ladder go to the tap ring
            foreach group $groups {
                lassign $group first last side kind
                set via [lindex [notis_ladder_head_y $kind $side] 2]
                if {$first == 0} {
                    notis_paint metal1 0.1 [expr {$via - 0.3}] [notis_ladder_column_x 0] [expr {$via + 0.3}]
                } else {
                    set right [expr {[lindex [notis_ladder_size] 0] - 0.1}]
                    notis_paint metal1 [notis_ladder_column_x $last] [expr {$via - 0.3}] $right [expr {$via + 0.3}]
                }
            }
        } elseif {[llength $groups] == 2} {
            # Long unit to short unit: a metal2 link in the gap between them
            lassign [lindex $groups 0] left_first left_last left_side left_kind
            lassign [lindex $groups 1] right_first right_last right_side right_kind
            set x [notis_ladder_gap_x $left_last]
            set left_via [lindex [notis_ladder_head_y $left_kind $left_side] 2]
            set right_via [lindex [notis_ladder_head_y $right_kind $right_side] 2]
            notis_paint metal1 [notis_ladder_column_x $left_last] [expr {$left_via - 0.3}] [expr {$x + 0.2}] [expr {$left_via + 0.3}]
            notis_paint metal1 [expr {$x - 0.2}] [expr {$right_via - 0.3}] [notis_ladder_column_x $right_first] [expr {$right_via + 0.3}]
            notis_ladder_via1 $x $left_via
            notis_ladder_via1 $x $right_via
            notis_ladder_wire2 $x $left_via $right_via
            dict set points $net [list [notis_ladder_column_x $right_first] $right_via]
        } else {
            lassign [lindex $groups 0] first last side kind
            set via [lindex [notis_ladder_head_y $kind $side] 2]
            if {[regexp {^fine([0-9]+)$} $net -> node] && $node < 20} {
                dict set points $net [list [notis_ladder_node_x $node] $via]
            } else {
                dict set points $net [list [notis_ladder_column_x $first] $via]
            }
        }
    }
    return $points
}

# TRIM SELECTOR

# Rows of one level as distances from the edge of the short units; the even levels
# have the nfets nearer, the odd ones the pfets, so that neighbours share taps
proc notis_ladder_level_rows {level} {
    set base [expr {6.9 * ($level / 2)}]
    if {$level % 2 == 0} { return [list [expr {$base + 1.05}] [expr {$base + 2.35}]] }
    return [list [expr {$base + 5.85}] [expr {$base + 4.55}]]
}

# Substrate taps 1.05 beyond the nfet row, well taps 1.1 beyond the pfet row
proc notis_ladder_ground_strip {n s} {
    notis_ladder_tap psd psc 28.5 [expr {$n - $s * 1.255}] 120.5 [expr {$n - $s * 0.845}]
    notis_paint metal1 27.06 [expr {$n - $s * 1.2}] 28.6 [expr {$n - $s * 0.9}]
}

proc notis_ladder_supply_strip {p s} {
    notis_ladder_tap nsd nsc 28.5 [expr {$p + $s * 0.895}] 120.5 [expr {$p + $s * 1.305}]
    notis_paint metal1 27.95 [expr {$p + $s * 0.95}] 28.6 [expr {$p + $s * 1.25}]
    notis_paint nwell 28.3 [expr {$p - $s * 0.71}] 120.7 [expr {$p + $s * 1.485}]
}

# Strips, wells and control lines of one row pair; returns the riser vias
proc notis_ladder_row_pair {n p left line_b line_ac} {
    set s [expr {$p > $n ? 1 : -1}]
    notis_ladder_ground_strip $n $s
    notis_ladder_supply_strip $p $s

    set end_b [expr {[notis_ladder_riser_x $line_b] + 0.2}]
    set end_ac [expr {[notis_ladder_riser_x $line_ac] + 0.2}]
    notis_paint metal1 $left [expr {$n - $s * 0.37}] $end_ac [expr {$n - $s * 0.6}]
    notis_paint metal1 $left [expr {$n + $s * 0.37}] $end_b [expr {$n + $s * 0.885}]
    notis_paint metal1 $left [expr {$p + $s * 0.415}] $end_ac [expr {$p + $s * 0.645}]

    set risers {}
    foreach {net y} [list $line_ac [expr {$n - $s * 0.485}] $line_b [expr {$n + $s * 0.625}] \
                         $line_ac [expr {$p + $s * 0.53}]] {
        notis_ladder_via1 [notis_ladder_riser_x $net] $y
        lappend risers [list $net $y]
    }
    return $risers
}

# One binary tree of transmission gates. Inputs are {x y}, y where the feed arrives,
# in the schematic's order, which puts the even input of each pair on the right.
# Returns {output_x output_y risers}.
proc notis_ladder_tree {cells direction edge inputs} {
    set risers {}
    for {set level 0} {$level < 4} {incr level} {
        lassign [notis_ladder_level_rows $level] n_distance p_distance
        set n [expr {$edge + $direction * $n_distance}]
        set p [expr {$edge + $direction * $p_distance}]
        set near [expr {$n_distance < $p_distance ? $n : $p}]
        set s [expr {$p > $n ? 1 : -1}]
        if {$level < 3} {
            set line_b trim${level}_b
            set line_ac TRIM$level
        } else {
            # The code is two's complement, so the last stage runs on the inverted sign bit
            set line_b TRIM3
            set line_ac trim3_b
        }
        set ntoward_b [expr {$s > 0 ? "ntop" : "nbot"}]
        set ntoward_a [expr {$s > 0 ? "nbot" : "ntop"}]
        set ptoward_b [expr {$s > 0 ? "pbot" : "ptop"}]
        set ptoward_c [expr {$s > 0 ? "ptop" : "pbot"}]

        set outputs {}
        set left_end 1e9
        foreach {right left} $inputs {
            lassign $right right_x right_y
            lassign $left left_x left_y
            set left_end [expr {min($left_end, $left_x - 0.3)}]

            # Gate of the odd input on the left, facing the even one on the right
            notis_ladder_place $cells $ntoward_a [expr {$left_x + 0.645}] $n
            notis_ladder_place $cells $ptoward_b [expr {$left_x + 0.645}] $p
            notis_ladder_place $cells $ntoward_b [expr {$right_x - 0.645}] $n
            notis_ladder_place $cells $ptoward_c [expr {$right_x - 0.645}] $p

            foreach {x y} [list $left_x $left_y $right_x $right_y] {
                notis_ladder_via1 $x $n
                notis_ladder_via1 $x $p
                notis_ladder_wire2 $x $y [expr {$direction > 0 ? max($n, $p) : min($n, $p)}]
            }

            set middle [expr {($left_x + $right_x) / 2.0}]
            foreach y [list $n $p] {
                notis_paint metal1 [expr {$left_x + 1.29}] [expr {$y - 0.07}] [expr {$right_x - 1.29}] [expr {$y + 0.07}]
                notis_ladder_via1 $middle $y
            }
            notis_ladder_wire2 $middle $n $p
            lappend outputs [list $middle $near]
        }
        lappend risers {*}[notis_ladder_row_pair $n $p $left_end $line_b $line_ac]
        set inputs $outputs
    }
    lassign [lindex $inputs 0] x y
    return [list $x $y $risers]
}

# The four inverters on the pins, one over each pair of risers; returns the riser vias
proc notis_ladder_inverters {cells edge} {
    # The two gate contacts of an inverter face each other, so its rows stand wider apart
    set n [expr {$edge + 14.85}]
    set p [expr {$n + 1.6}]
    notis_ladder_supply_strip $p 1

    set risers {}
    for {set bit 0} {$bit < 4} {incr bit} {
        set x [notis_ladder_riser_x TRIM$bit]
        set output [notis_ladder_riser_x trim${bit}_b]
        notis_ladder_place $cells ninv $x $n
        notis_ladder_place $cells pinv $x $p

        # Gates
        notis_paint metal1 [expr {$x - 0.145}] [expr {$n + 0.37}] [expr {$x + 0.145}] [expr {$p - 0.415}]
        notis_ladder_via1 $x [expr {$n + 0.775}]
        lappend risers [list TRIM$bit [expr {$n + 0.775}]]

        # Sources to the rails
        notis_paint metal1 [expr {$x - 0.335}] [expr {$n - 1.2}] [expr {$x - 0.105}] [expr {$n + 0.21}]
        notis_paint metal1 [expr {$x - 0.335}] [expr {$p - 0.21}] [expr {$x - 0.105}] [expr {$p + 1.25}]

        # Drains to the inverted riser
        foreach y [list $n $p] {
            notis_paint metal1 [expr {$x + 0.105}] [expr {$y - 0.07}] $output [expr {$y + 0.07}]
            notis_ladder_via1 $output $y
            lappend risers [list trim${bit}_b $y]
        }
    }
    return $risers
}

# TOP

proc draw_notis_ladder {} {
    set ::notis_offset 0.125
    set cells [notis_ladder_devices]
    load notis_ladder
    lassign [notis_ladder_size] width top
    set centre [notis_ladder_centre_y]

    # Units and heads
    set points [notis_ladder_resistors $cells]

    # Substrate tap ring
    notis_ladder_tap psd psc 0 0 $width 0.41
    notis_ladder_tap psd psc 0 [expr {$top - 0.41}] $width $top
    notis_ladder_tap psd psc 0 0 0.41 $top
    notis_ladder_tap psd psc [expr {$width - 0.41}] 0 $width $top

    # Selector trees, shutdown high above the fine section and shutdown low below it
    set above [expr {$centre + 5.08 + 0.85}]
    set below [expr {$centre - 5.08 - 0.85}]
    set high {}
    set low {}
    for {set node 0} {$node < 20} {incr node} {
        # Taps to their trunks
        set point [dict get $points fine$node]
        notis_ladder_via1 {*}$point
        if {$node >= 4} { lappend high $point }
        if {$node < 16} { lappend low $point }
    }
    lassign [notis_ladder_tree $cells 1 $above $high] high_x high_y high_risers
    lassign [notis_ladder_tree $cells -1 $below $low] low_x low_y low_risers
    set risers [concat $high_risers $low_risers [notis_ladder_inverters $cells $above]]

    # Control risers
    set spans [dict create]
    foreach riser $risers {
        lassign $riser net y
        if {![dict exists $spans $net]} { dict set spans $net [list $y $y] }
        lassign [dict get $spans $net] low high
        dict set spans $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    }
    dict for {net span} $spans {
        lassign $span low high
        if {[string match TRIM* $net]} { set high [expr {$top - 0.16}] }
        notis_ladder_wire2 [notis_ladder_riser_x $net] $low $high
    }

    # Supply risers: VDD to the well taps, VSS from the row taps to the ring
    set vdd_x [notis_ladder_gap_x 14]
    notis_ladder_wire2 $vdd_x [expr {$below - 10.35}] [expr {$top - 0.16}]
    foreach u {3.45 10.35} { notis_ladder_via1 $vdd_x [expr {$below - $u}] }
    foreach u {3.45 10.35 17.55} { notis_ladder_via1 $vdd_x [expr {$above + $u}] }
    set vss_high_x [notis_ladder_gap_x 13]
    notis_ladder_wire2 $vss_high_x $above [expr {$top - 0.205}]
    foreach y [list $above [expr {$above + 6.9}] [expr {$above + 13.8}] [expr {$top - 0.205}]] {
        notis_ladder_via1 $vss_high_x $y
    }
    set vss_low_x [notis_ladder_gap_x 16]
    notis_ladder_wire2 $vss_low_x $below 0.205
    foreach y [list $below [expr {$below - 6.9}] [expr {$below - 13.8}] 0.205] {
        notis_ladder_via1 $vss_low_x $y
    }

    # Outputs and taps to the edges
    notis_ladder_wire2 $high_x $high_y [expr {$top - 0.16}]
    notis_ladder_wire2 $low_x $low_y 0.16
    lassign [dict get $points VREF] vref_x vref_y
    notis_ladder_via1 $vref_x $vref_y
    notis_ladder_wire2 $vref_x $vref_y [expr {$top - 0.16}]
    foreach net {TWH TWL} {
        lassign [dict get $points $net] x y
        notis_ladder_via1 $x $y
        notis_ladder_via2 $x $y
        notis_paint metal3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $top
    }

    # PORTS AND NET LABELS
    set edge [expr {$top - 0.26}]
    set ports [list VDD metal2 $vdd_x VSS metal1 70.5 VREF metal2 $vref_x]
    foreach net {TRIM0 TRIM1 TRIM2 TRIM3} { lappend ports $net metal2 [notis_ladder_riser_x $net] }
    lappend ports TSH metal2 $high_x TSL metal2 $low_x
    foreach net {TWH TWL} { lappend ports $net metal3 [lindex [dict get $points $net] 0] }
    foreach {net layer x} $ports {
        if {$net eq "TSL"} {
            notis_label $net $layer [expr {$x - 0.13}] 0 [expr {$x + 0.13}] 0.26
        } elseif {$net eq "VSS"} {
            notis_label $net $layer [expr {$x - 0.13}] [expr {$top - 0.33}] [expr {$x + 0.13}] [expr {$top - 0.08}]
        } else {
            notis_label $net $layer [expr {$x - 0.13}] $edge [expr {$x + 0.13}] $top
        }
        port make
    }
    for {set node 0} {$node <= 20} {incr node} {
        lassign [dict get $points fine$node] x y
        notis_label fine$node metal1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
    lassign [dict get $points base_fine] x y
    notis_label base_fine metal1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]

    set ::notis_offset 0.0
}

# DRAW AND WRITE

snap internal
drc off
file mkdir build/layout
foreach cell {notis_bgr notis_opamp notis_ladder} {
    draw_$cell
    load $cell
    select top cell
    gds write build/layout/$cell.gds
}
quit -noprompt
