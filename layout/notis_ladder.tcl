source [file join [file dirname [info script]] common.tcl]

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

notis_write notis_ladder
