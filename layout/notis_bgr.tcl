source [file join [file dirname [info script]] common.tcl]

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

notis_write notis_bgr
