source [file join [file dirname [info script]] common.tcl]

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

notis_write notis_opamp
