source [file join [file dirname [info script]] common.tcl]

# FLOORPLAN

# The filter array stands on the left with both capacitors over it, m3 trunks beside it
# carry the nets between blocks, and the pair, its load and the small devices are stacked
# on the right. The filtered nodes sit at high impedance, so their trunks stand between
# the two filter inputs and away from release, which swings the whole supply, and from
# the pair's outputs.
proc notis_comp_trunk {net} {
    return [dict get {
        release 29.5 VSS 31.1 IN 32.7 in_filtered 34.3 ref_filtered 35.9 ref 37.5
        tail 39.1 left 40.7 stage1 42.3 VDD 43.9
    } $net]
}

proc notis_comp_stack_x {} { return 45.5 }

# Points where each trunk is fed, collected while drawing
set notis_comp_feeds [dict create]

proc notis_comp_feed_point {net y} {
    dict lappend ::notis_comp_feeds $net $y
}

# m2 from x to the trunk of net, dropped onto it with via2
proc notis_comp_feed {net x y1 y2} {
    set trunk [notis_comp_trunk $net]
    notis_paint m2 [expr {min($x, $trunk - 0.5)}] $y1 [expr {max($x, $trunk + 0.5)}] $y2
    set height [expr {$y2 - $y1}]
    if {$height > 0.8} {
        notis_via via2 $trunk [expr {($y1 + $y2) / 2.0}] 0.6 [expr {$height - 0.4}] 0.1 0.1
    } else {
        notis_via via2 $trunk [expr {($y1 + $y2) / 2.0}] 0.32 0.32 {0.04 0} 0.04
    }
    notis_comp_feed_point $net [expr {($y1 + $y2) / 2.0}]
}

# m4 from x to the trunk of net, dropped onto it with via3
proc notis_comp_feed_m4 {net x y1 y2} {
    set trunk [notis_comp_trunk $net]
    notis_paint m4 [expr {min($x, $trunk - 0.5)}] $y1 [expr {max($x, $trunk + 0.5)}] $y2
    notis_via via3 $trunk [expr {($y1 + $y2) / 2.0}] 0.6 [expr {$y2 - $y1 - 0.4}] 0.1 0.1
    notis_comp_feed_point $net [expr {($y1 + $y2) / 2.0}]
}

# via1 on a vertical m1 strip under a horizontal m2 wire
proc notis_comp_via1 {x y} {
    notis_via via1 $x $y 0.26 0.26 {0 0.03} {0.03 0}
}

# Channel of a kit MOS cell in um of its own coordinates
proc notis_comp_channel {cell} {
    pushstack $cell
    box values -100000 -100000 100000 100000
    set bounds {}
    foreach type {nmos pmos pmoslvt} {
        select clear
        select area $type
        if {[llength [what -list]] > 0 && [llength [lindex [what -list] 0]] > 0} {
            set bounds [select bbox]
            break
        }
    }
    select clear
    popstack
    set scale [cif scale out]
    return [lmap value $bounds {expr {$value * $scale}}]
}

# Places a MOS cell with its channel centred on (x, y)
proc notis_comp_place_mos {cell x y} {
    lassign [notis_comp_channel $cell] x1 y1 x2 y2
    notis_place $cell [expr {$x - ($x1 + $x2) / 2.0}] [expr {$y - ($y1 + $y2) / 2.0}]
}

# Substrate or well tap strip with its local interconnect, no metal
proc notis_comp_tap {diff contact x1 x2 y} {
    notis_paint $diff $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    notis_paint $contact [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    notis_paint locali [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
}

# FILTER ARRAY

# Units of 87.5 um: columns 0 and 29 are dummies, odd columns carry XRFIN and even ones
# XRFREF, both in series from the top of their first column. Each head takes its vias on
# one of four levels, so that the links of the two resistors and the four ends never meet.
proc notis_comp_array_x {column} { expr {2.0 + $column * 0.83} }
proc notis_comp_array_y {} { return 49.5 }

proc notis_comp_level {side level} {
    set sign [expr {$side eq "top" ? 1 : -1}]
    return [expr {[notis_comp_array_y] + $sign * (43.75 + [lindex {0.25 0.8 1.35 1.9} $level])}]
}

# Via from the head of a column on a level, and an m2 wire from it to x
proc notis_comp_head_wire {column side level x} {
    set x_column [notis_comp_array_x $column]
    set y [notis_comp_level $side $level]
    notis_comp_via1 $x_column $y
    notis_paint m2 [expr {min($x_column, $x) - 0.16}] [expr {$y - 0.13}] \
        [expr {max($x_column, $x) + 0.16}] [expr {$y + 0.13}]
}

proc notis_comp_array {} {
    set y0 [notis_comp_array_y]
    notis_device notis_comp_filter_unit sky130_fd_pr__res_xhigh_po_0p35 {l 87.5 guard 0}
    for {set column 0} {$column < 30} {incr column} {
        notis_place notis_comp_filter_unit [notis_comp_array_x $column] $y0
    }

    # Series links, bottom first
    for {set unit 1} {$unit < 14} {incr unit} {
        set side [expr {$unit % 2 ? "bottom" : "top"}]
        foreach resistor {0 1} {
            set column [expr {2 * $unit - 1 + $resistor}]
            notis_comp_head_wire $column $side $resistor [notis_comp_array_x [expr {$column + 2}]]
            notis_comp_via1 [notis_comp_array_x [expr {$column + 2}]] [notis_comp_level $side $resistor]
        }
    }

    # Ends to the trunks
    set right [notis_comp_array_x 29]
    foreach {net column level} {in_filtered 27 0 ref_filtered 28 1 IN 1 2 ref 2 3} {
        set y [notis_comp_level top $level]
        notis_comp_head_wire $column top $level $right
        notis_comp_feed $net $right [expr {$y - 0.13}] [expr {$y + 0.13}]
    }

    # Substrate ring, with the dummies' heads on its sides
    set ring_left [expr {[notis_comp_array_x 0] - 1.5}]
    set ring_right [expr {[notis_comp_array_x 29] + 1.5}]
    notis_tap_ring psub [expr {($ring_left + $ring_right) / 2.0}] $y0 \
        [expr {$ring_right - $ring_left}] 95.0
    foreach side {1 -1} {
        set y [expr {$y0 + $side * 44.75}]
        notis_paint m1 [expr {$ring_left - 0.115}] [expr {$y - 0.3}] [notis_comp_array_x 0] [expr {$y + 0.3}]
        notis_paint m1 [notis_comp_array_x 29] [expr {$y - 0.3}] [expr {$ring_right + 0.115}] [expr {$y + 0.3}]
    }
    notis_via via1 $ring_right [expr {$y0 - 30.0}] 0.26 1.2 0.06 0.06
    notis_comp_feed VSS $ring_right [expr {$y0 - 30.8}] [expr {$y0 - 29.2}]
}

# CAPACITORS

# Both MIM capacitors stand over the array. The kit names the top plate first, so the
# filter's top plate is in_filtered and the delay's is release, with its bottom plate on
# VSS. Each bottom plate is reached through the kit's m4 strip on the right side.
proc notis_comp_mim {cell w l x y top bottom} {
    notis_device $cell sky130_fd_pr__cap_mim_m3_1 [list w $w l $l]
    notis_place $cell $x $y
    set plate [expr {$x - 0.73}]
    set rise [expr {$y + $l / 2.0 + 0.9}]
    notis_paint m4 [expr {$plate - 1.0}] [expr {$y + $l / 2.0 - 1.5}] [expr {$plate + 1.0}] [expr {$rise + 1.0}]
    notis_comp_feed_m4 $top $plate $rise [expr {$rise + 1.0}]
    set strip [expr {$x + $w / 2.0 + 0.43}]
    notis_comp_feed_m4 $bottom $strip [expr {$y - 0.5}] [expr {$y + 0.5}]
}

# INPUT PAIR

# XMIN (A) and XMREF (B) as four units each of two fingers, w 7.5, sharing a drain in the
# middle: ABBA above BAAB, with a dummy at each end of each row.
proc notis_comp_pair_width {device} {
    return [dict get {A 7.5 B 7.5} $device]
}

proc notis_comp_pair_centre {} { return [list [expr {[notis_comp_stack_x] + 34.765}] 70.0] }

proc notis_comp_pair_row {order y0} {
    lassign [notis_comp_pair_centre] x0
    set gate_top [expr {$y0 + 4.5}]
    for {set k 0} {$k < 4} {incr k} {
        set device [string index $order $k]
        set w [notis_comp_pair_width $device]
        set x [expr {$x0 + ($k - 1.5) * 13.5}]
        notis_comp_place_mos notis_comp_pair_$device $x $y0

        # Gate bar over both fingers, to the gate bus of its device
        notis_paint m1 [expr {$x - 6.125}] [expr {$y0 + $w / 2.0 + 0.205}] [expr {$x + 6.125}] $gate_top
        if {$device eq "A"} {
            set bus_top [expr {$y0 + 6.5}]
        } else {
            set bus_top [expr {$y0 + 5.5}]
        }
        notis_paint m1 [expr {$x - 3.15}] [expr {$gate_top - 0.2}] [expr {$x - 2.85}] $bus_top
        notis_comp_via1 [expr {$x - 3.0}] [expr {$bus_top - 0.25}]

        # Drain in the middle, tail on both sides, each column down to its bus
        set drain [expr {$device eq "A" ? "left" : "stage1"}]
        foreach column [list [expr {$x - 6.29}] $x [expr {$x + 6.29}]] \
                net [list tail $drain tail] {
            set bus [notis_comp_pair_bus $net $y0]
            notis_paint m1 [expr {$column - 0.115}] [expr {$bus - 0.16}] [expr {$column + 0.115}] $y0
            notis_comp_via1 $column $bus
        }
    }

    # Dummies, gate, source and drain tied to the ring
    set offset [expr {1.5 * 13.5 + 10.325}]
    set half [expr {$offset + 3.29 + 0.6}]
    foreach side {-1 1} {
        set x [expr {$x0 + $side * $offset}]
        notis_comp_place_mos notis_comp_pair_dummy $x $y0
        notis_paint m1 [expr {$x - 3.26}] [expr {$y0 + 3.25}] [expr {$x + 3.26}] [expr {$y0 + 4.185}]
        notis_paint m1 [expr {$x + $side * 3.03}] [expr {$y0 - 1.0}] [expr {$x0 + $side * ($half + 0.115)}] [expr {$y0 + 1.0}]
    }

    # Buses to the trunks
    set end [expr {$x0 + 1.5 * 13.5 + 6.8}]
    foreach net {left tail stage1} {
        set bus [notis_comp_pair_bus $net $y0]
        notis_comp_feed $net $end [expr {$bus - 0.25}] [expr {$bus + 0.25}]
    }
    notis_comp_feed ref_filtered $end [expr {$y0 + 4.95}] [expr {$y0 + 5.55}]
    notis_comp_feed in_filtered $end [expr {$y0 + 5.95}] [expr {$y0 + 6.55}]

    # XMREF's drains couple about 6 fF of stage1 onto ref_filtered, which the first stage's
    # gain multiplies into the filter near the trip. This stage1 strip beside the in_filtered
    # bus couples as much onto the other side, so that the two cancel in the difference.
    notis_comp_feed stage1 [notis_comp_neutral_end] [expr {$y0 + 6.9}] [expr {$y0 + 7.2}]
    return $half
}

proc notis_comp_neutral_end {} { return 76.0 }

# Drain and tail buses run under each row, clear of the gates, so that no output crosses
# the filtered nodes
proc notis_comp_pair_bus {net y0} {
    return [expr {$y0 - [dict get {left 4.5 tail 5.5 stage1 6.5} $net]}]
}

proc notis_comp_pair {} {
    lassign [notis_comp_pair_centre] x0 y0
    foreach device {A B} {
        notis_device notis_comp_pair_$device sky130_fd_pr__pfet_01v8_lvt \
            [list w [notis_comp_pair_width $device] l 6 nf 2 guard 0 topc 1 botc 0]
    }
    notis_device notis_comp_pair_dummy sky130_fd_pr__pfet_01v8_lvt {w 7.5 l 6 nf 1 guard 0 topc 1 botc 0}
    set lower [expr {$y0 - 8.5}]
    set upper [expr {$y0 + 8.5}]
    notis_comp_pair_row ABBA $upper
    set half [notis_comp_pair_row BAAB $lower]

    set bottom [expr {$lower - 7.5}]
    set top [expr {$upper + 7.9}]
    notis_tap_ring nwell $x0 [expr {($bottom + $top) / 2.0}] [expr {2.0 * $half}] [expr {$top - $bottom}]

    # Well tie
    set y $y0
    notis_via via1 [expr {$x0 - $half}] $y 0.26 1.0 0.06 0.06
    notis_comp_feed VDD [expr {$x0 - $half}] [expr {$y - 0.7}] [expr {$y + 0.7}]
}

# MIRROR LOAD

# XMLOADD and XMLOAD as the two fingers of one device around a shared source, gates on
# one bar, a dummy at each end
proc notis_comp_load {} {
    set x0 [expr {[notis_comp_stack_x] + 42.515}]
    set y0 48.0
    notis_device notis_comp_load sky130_fd_pr__nfet_01v8 {w 2 l 20 nf 2 guard 0 topc 1 botc 0}
    notis_device notis_comp_load_dummy sky130_fd_pr__nfet_01v8 {w 2 l 20 nf 1 guard 0 topc 1 botc 0}
    notis_comp_place_mos notis_comp_load $x0 $y0

    # Gate bar with the diode
    notis_paint m1 [expr {$x0 - 20.405}] [expr {$y0 + 1.16}] [expr {$x0 + 20.125}] [expr {$y0 + 1.6}]
    notis_paint m1 [expr {$x0 - 20.405}] [expr {$y0 + 0.5}] [expr {$x0 - 20.175}] [expr {$y0 + 1.6}]

    # Columns down to their buses
    set end [expr {$x0 + 21.0}]
    foreach {net column y} {left -20.29 -2.2 VSS 0 -3.2 stage1 20.29 -4.2} {
        set x [expr {$x0 + $column}]
        set bus [expr {$y0 + $y}]
        notis_paint m1 [expr {$x - 0.115}] [expr {$bus - 0.3}] [expr {$x + 0.115}] $y0
        notis_via via1 $x $bus 0.26 0.26 {0 0.03} {0.03 0}
        notis_comp_feed $net $end [expr {$bus - 0.3}] [expr {$bus + 0.3}]
    }

    set offset 31.325
    set half [expr {$offset + 10.29 + 0.6}]
    foreach side {-1 1} {
        set x [expr {$x0 + $side * $offset}]
        notis_comp_place_mos notis_comp_load_dummy $x $y0
        notis_paint m1 [expr {$x - 10.26}] [expr {$y0 + 0.5}] [expr {$x + 10.26}] [expr {$y0 + 1.39}]
        notis_paint m1 [expr {$x + $side * 10.03}] [expr {$y0 - 0.6}] [expr {$x0 + $side * ($half + 0.115)}] [expr {$y0 + 0.6}]
    }
    set bottom [expr {$y0 - 4.5 - 0.75}]
    set top [expr {$y0 + 1.6 + 0.715}]
    notis_tap_ring psub $x0 [expr {($bottom + $top) / 2.0}] [expr {2.0 * $half}] [expr {$top - $bottom}]

    # Ring onto the VSS bus
    set bus [expr {$y0 - 3.2}]
    foreach side {-1 1} {
        notis_via via1 [expr {$x0 + $side * $half}] $bus 0.26 0.26 {0 0.03} {0.03 0}
    }
    notis_paint m2 [expr {$x0 - $half - 0.2}] [expr {$bus - 0.3}] [expr {$x0 + $half + 0.2}] [expr {$bus + 0.3}]
}

# SMALL DEVICES

# One row of pfets over one row of nfets. Sources and drains reach m2 tracks in the
# channel outside their row, gates reach tracks in the channel between the rows, and a
# net on more than one channel climbs on an m3 jumper or on its trunk. Every net has a
# track of its own in each channel, so tracks never share a height.
proc notis_comp_slots {} {
    # pfet and nfet of each slot as {w l source gate drain}
    return {
        {{2.5 5 VDD BIASP tail} {}}
        {{2.5 5 VDD BIASP stage2} {}}
        {{} {1.1 5 VSS stage1 stage2}}
        {{0.42 1 VDD stage2 sharp1} {0.42 1 VSS stage2 sharp1}}
        {{0.42 1 VDD sharp1 sharp2} {0.42 1 VSS sharp1 sharp2}}
        {{1 0.15 VDD sharp2 state} {0.5 0.15 VSS sharp2 state}}
        {{0.42 0.15 VDD state outb} {0.42 0.15 VSS state outb}}
        {{0.42 0.15 REFL outb ref} {0.42 0.15 REFH outb ref}}
        {{0.42 0.15 REFH state ref} {0.42 0.15 REFL state ref}}
        {{} {0.42 0.15 IN validb in_filtered}}
        {{} {0.42 0.15 ref validb ref_filtered}}
        {{0.42 0.15 IN valid_buf in_filtered} {}}
        {{0.42 0.15 ref valid_buf ref_filtered} {}}
        {{0.42 0.15 VDD VALID validb} {0.42 0.15 VSS VALID validb}}
        {{0.42 0.15 VDD validb valid_buf} {0.42 0.15 VSS validb valid_buf}}
        {{0.42 8 VDD validb release} {0.42 0.15 VSS validb release}}
        {{0.42 1 VDD release releaseb} {0.42 1 VSS release releaseb}}
        {{0.42 0.15 VDD releaseb armed} {0.42 0.15 VSS releaseb armed}}
        {{1 0.15 VDD outb OUT} {1 0.15 outn outb OUT}}
        {{1 0.15 VDD armed OUT} {1 0.15 VSS armed outn}}
    }
}

# Tracks of each channel, nearest the devices first. The filtered nodes run between
# their own inputs, away from the tracks that switch.
proc notis_comp_tracks {channel} {
    return [dict get {
        top {tail stage2 sharp1 sharp2 state outb REFL REFH IN in_filtered ref_filtered ref
             validb valid_buf release releaseb armed OUT}
        middle {BIASP stage1 stage2 sharp1 sharp2 state outb validb valid_buf VALID release
                releaseb armed}
        bottom {stage2 sharp1 sharp2 state outb REFH REFL IN in_filtered ref_filtered ref
                validb valid_buf release releaseb armed OUT outn}
    } $channel]
}

# Jumpers right of the slots; the other nets that leave a channel climb on their trunks
proc notis_comp_jumpers {} {
    return {stage2 sharp1 sharp2 state outb REFL REFH validb valid_buf VALID releaseb armed OUT BIASP}
}

proc notis_comp_ports {} { return {IN REFH REFL OUT BIASP VALID VDD VSS} }

proc notis_comp_logic {} {
    set x_start [expr {[notis_comp_stack_x] + 0.5}]
    set pitch 0.6
    set vss_rail 2.3
    set bottom_first [expr {$vss_rail + 0.7 + ([llength [notis_comp_tracks bottom]] - 1) * $pitch}]
    set ptap [expr {$bottom_first + 0.8}]
    set y_n [expr {$ptap + 0.205 + 0.35 + 0.55}]
    set middle_first [expr {$y_n + 0.55 + 0.39 + 0.6}]
    set middle_last [expr {$middle_first + ([llength [notis_comp_tracks middle]] - 1) * $pitch}]
    set y_p [expr {$middle_last + 0.6 + 0.435 + 1.25}]
    set ntap [expr {$y_p + 1.25 + 0.35 + 0.205}]
    set top_first [expr {$ntap + 0.8}]
    set vdd_rail [expr {$top_first + ([llength [notis_comp_tracks top]] - 1) * $pitch + 0.7}]

    set track_y [dict create]
    foreach channel {top middle bottom} first [list $top_first $middle_first $bottom_first] \
            direction {1 1 -1} {
        set index 0
        foreach net [notis_comp_tracks $channel] {
            dict set track_y $channel $net [expr {$first + $direction * $index * $pitch}]
            incr index
        }
    }

    # Devices, stubs and the points each track must reach
    set reach [dict create]
    set x $x_start
    foreach entry [notis_comp_slots] {
        lassign $entry pfet nfet
        set half 0.0
        foreach device [list $pfet $nfet] {
            if {$device ne ""} {
                set half [expr {max($half, [lindex $device 1] / 2.0 + 0.29)}]
            }
        }
        set x [expr {$x + $half + 0.6}]

        foreach device [list $pfet $nfet] kind {p n} {
            if {$device eq ""} { continue }
            lassign $device w l source gate drain
            set cell notis_comp_${kind}_[string map {. p} $w]_[string map {. p} $l]
            if {[cellname list exists $cell] == 0} {
                if {$kind eq "p"} {
                    notis_device $cell sky130_fd_pr__pfet_01v8 [list w $w l $l guard 0 topc 0 botc 1]
                } else {
                    notis_device $cell sky130_fd_pr__nfet_01v8 [list w $w l $l guard 0 topc 1 botc 0]
                }
            }
            set column [expr {($l + 0.29) / 2.0}]
            if {$kind eq "p"} {
                notis_comp_place_mos $cell $x $y_p
                set outer top
                set row $y_p
                set rail $vdd_rail
                set supply VDD
                set gate_edge [expr {$y_p - $w / 2.0 - 0.32}]
            } else {
                notis_comp_place_mos $cell $x $y_n
                set outer bottom
                set row $y_n
                set rail $vss_rail
                set supply VSS
                set gate_edge [expr {$y_n + $w / 2.0 + 0.275}]
            }

            # Sources and drains
            foreach net [list $source $drain] side {-1 1} {
                set x_pin [expr {$x + $side * $column}]
                if {$net eq $supply} {
                    set end $rail
                    set tap [expr {$kind eq "p" ? $ntap : $ptap}]
                    notis_via mcon $x_pin $tap 0.17 0.17
                } else {
                    set end [dict get $track_y $outer $net]
                    notis_comp_via1 $x_pin $end
                    dict lappend reach [list $outer $net] $x_pin
                }
                notis_paint m1 [expr {$x_pin - 0.115}] [expr {min($row, $end) - 0.15}] \
                    [expr {$x_pin + 0.115}] [expr {max($row, $end) + 0.15}]
            }

            # Gate
            set end [dict get $track_y middle $gate]
            notis_paint m1 [expr {$x - 0.115}] [expr {min($gate_edge - 0.115, $end - 0.15)}] \
                [expr {$x + 0.115}] [expr {max($gate_edge + 0.115, $end + 0.15)}]
            notis_comp_via1 $x $end
            dict lappend reach [list middle $gate] $x
        }
        set x [expr {$x + $half + 0.6}]
    }
    set x_end $x

    # Rails and taps
    set left [notis_comp_trunk VSS]
    notis_paint m1 [expr {$left - 0.5}] [expr {$vss_rail - 0.3}] $x_end [expr {$vss_rail + 0.3}]
    notis_via via1 $left $vss_rail 0.26 0.26 {0.03 0} {0.03 0}
    notis_via via2 $left $vss_rail 0.32 0.32 {0.04 0} 0.04
    notis_comp_feed_point VSS $vss_rail
    set left [notis_comp_trunk VDD]
    notis_paint m1 [expr {$left - 0.5}] [expr {$vdd_rail - 0.3}] $x_end [expr {$vdd_rail + 0.3}]
    notis_via via1 $left $vdd_rail 0.26 0.26 {0.03 0} {0.03 0}
    notis_via via2 $left $vdd_rail 0.32 0.32 {0.04 0} 0.04
    notis_comp_feed_point VDD $vdd_rail
    notis_comp_tap psd psc $x_start $x_end $ptap
    notis_comp_tap nsd nsc $x_start $x_end $ntap
    notis_paint nwell [expr {$x_start - 0.4}] [expr {$middle_last + 0.45}] [expr {$x_end + 0.4}] [expr {$ntap + 0.6}]

    # Jumpers
    set jumper_x [dict create]
    set x [expr {$x_end + 0.8}]
    foreach net [notis_comp_jumpers] {
        dict set jumper_x $net $x
        set x [expr {$x + 1.0}]
    }

    # Tracks to their jumper or trunk
    set climbs [dict create]
    dict for {key points} $reach {
        lassign $key channel net
        if {[dict exists $jumper_x $net]} {
            set x_climb [dict get $jumper_x $net]
        } elseif {![catch {notis_comp_trunk $net}]} {
            set x_climb [notis_comp_trunk $net]
        } else {
            set x_climb ""
        }
        set y [dict get $track_y $channel $net]
        set low [tcl::mathfunc::min {*}$points]
        set high [tcl::mathfunc::max {*}$points]
        if {$x_climb ne ""} {
            set low [expr {min($low, $x_climb)}]
            set high [expr {max($high, $x_climb)}]
            notis_via via2 $x_climb $y 0.32 0.32 {0.04 0} 0.04
            dict lappend climbs $net $y
        }
        notis_paint m2 [expr {$low - 0.16}] [expr {$y - 0.13}] [expr {$high + 0.16}] [expr {$y + 0.13}]
    }
    dict for {net heights} $climbs {
        if {[dict exists $jumper_x $net]} {
            set x_climb [dict get $jumper_x $net]
            set low [tcl::mathfunc::min {*}$heights]
            set high [tcl::mathfunc::max {*}$heights]
            if {$net in [notis_comp_ports]} { set low 0.2 }
            notis_paint m3 [expr {$x_climb - 0.2}] [expr {$low - 0.2}] [expr {$x_climb + 0.2}] [expr {$high + 0.2}]
            if {$net in [notis_comp_ports]} {
                notis_label $net m3 [expr {$x_climb - 0.2}] 0.0 [expr {$x_climb + 0.2}] 0.4
                port make
            } else {
                notis_label $net m3 [expr {$x_climb - 0.2}] [expr {$high - 0.2}] [expr {$x_climb + 0.2}] [expr {$high + 0.2}]
            }
        } else {
            foreach y $heights { notis_comp_feed_point $net $y }
        }
    }
    set y [dict get $track_y bottom outn]
    set x [lindex [dict get $reach {bottom outn}] 0]
    notis_label outn m2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# TOP

proc draw_notis_comp {} {
    load notis_comp
    notis_comp_array
    set centre [notis_comp_array_x 14.5]
    notis_comp_mim notis_comp_filter_cap 15 15 [expr {$centre + 0.2}] [expr {[notis_comp_array_y] + 14.0}] in_filtered ref_filtered
    notis_comp_mim notis_comp_release_cap 10 10 [expr {$centre + 0.2}] [expr {[notis_comp_array_y] - 12.0}] release VSS
    notis_comp_pair
    notis_comp_load
    notis_comp_logic

    # Trunks, the ports down to the bottom edge
    dict for {net heights} $::notis_comp_feeds {
        set x [notis_comp_trunk $net]
        set low [tcl::mathfunc::min {*}$heights]
        set high [tcl::mathfunc::max {*}$heights]
        set bottom [expr {$net in [notis_comp_ports] ? 0.0 : $low - 0.5}]
        notis_paint m3 [expr {$x - 0.5}] $bottom [expr {$x + 0.5}] [expr {$high + 0.5}]
        if {$net in [notis_comp_ports]} {
            notis_label $net m3 [expr {$x - 0.5}] 0.0 [expr {$x + 0.5}] 0.5
            port make
        } else {
            notis_label $net m3 [expr {$x - 0.5}] [expr {$high - 0.5}] [expr {$x + 0.5}] [expr {$high}]
        }
    }
}

notis_write notis_comp
