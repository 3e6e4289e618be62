source [file join [file dirname [info script]] common.tcl]

# START-UP GEOMETRY

# Every net runs on an m3 track of its own in the channel between the PMOS row above and
# the NMOS row below, and each device pin drops onto its track on an m2 stub of its own.
# A device moves along its row until its stubs clear every stub drawn before.
proc notis_startup_tracks {} {
    return {
        VDD VSS PG VREF IBOP VALID KICK kickb div sbias stail sa sout low holdm hold
        holdb g drs1 drs2 drop vp1 vp2
    }
}

proc notis_startup_track_y {net} {
    return [expr {2.0 + 1.0 * [lsearch -exact [notis_startup_tracks] $net]}]
}

proc notis_startup_channel {} {
    return [list 0.0 [expr {[notis_startup_track_y vp2] + 2.0}]]
}

# Diffusion centres of the two rows
proc notis_startup_row_y {row} {
    lassign [notis_startup_channel] bottom top
    return [dict get [list p [expr {$top + 6.0}] n [expr {$bottom - 6.0}]] $row]
}

proc notis_startup_stub {x y1 y2} {
    notis_paint m2 [expr {$x - 0.13}] [expr {min($y1, $y2) - 0.16}] \
        [expr {$x + 0.13}] [expr {max($y1, $y2) + 0.16}]
}

proc notis_startup_via1 {x y} {
    notis_via via1 $x $y 0.26 0.26 {0 0.03} {0 0.03}
}

proc notis_startup_via2 {x y} {
    notis_via via2 $x $y 0.32 0.32 {0 0.04} 0.09
}

# m2 stub from (x, y) down or up to the net's track
proc notis_startup_drop {net x y} {
    global notis_startup_stubs
    set track [notis_startup_track_y $net]
    notis_startup_stub $x $y $track
    notis_startup_via2 $x $track
    notis_startup_extend $net $x
    lappend notis_startup_stubs [list $x [expr {min($y, $track)}] [expr {max($y, $track)}]]
}

# Whether stubs at these x reaching these tracks from a row stay clear of every stub drawn
proc notis_startup_clear {row pins} {
    global notis_startup_stubs
    set y0 [notis_startup_row_y $row]
    foreach {x net} $pins {
        set track [notis_startup_track_y $net]
        set low [expr {min($y0, $track) - 0.6}]
        set high [expr {max($y0, $track) + 0.6}]
        foreach stub $notis_startup_stubs {
            lassign $stub xs y1 y2
            if {abs($x - $xs) < 0.5 && $y1 < $high && $y2 > $low} {
                return 0
            }
        }
    }
    return 1
}

# Each track spans the pins that reach it
proc notis_startup_extend {net x} {
    global notis_startup_span
    if {[dict exists $notis_startup_span $net]} {
        lassign [dict get $notis_startup_span $net] low high
        dict set notis_startup_span $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set notis_startup_span $net [list $x $x]
    }
}

proc notis_startup_draw_tracks {left} {
    global notis_startup_span
    foreach net [notis_startup_tracks] {
        lassign [dict get $notis_startup_span $net] low high
        if {$net in {VDD VSS PG VREF IBOP VALID}} {
            set low $left
        }
        set y [notis_startup_track_y $net]
        notis_paint m3 [expr {$low - 0.4}] [expr {$y - 0.25}] [expr {$high + 0.4}] [expr {$y + 0.25}]
    }
}

# MOS DEVICES

# One kit device of one finger, generated once for each size. The gate is contacted on
# the side away from the channel. Returns the diffusion's centre and half height and the
# gate contact's centre, relative to the cell's origin.
proc notis_startup_cell {device w l row} {
    global notis_startup_cells
    set cell [string map {. p} "notis_startup_[lindex [split $device _] end-1]_[lindex [split $device _] end]_${row}_${w}_$l"]
    if {[dict exists $notis_startup_cells $cell]} {
        return [dict get $notis_startup_cells $cell]
    }
    set top [expr {$row eq "p" ? 1 : 0}]
    notis_device $cell $device [list w $w l $l nf 1 guard 0 topc $top botc [expr {1 - $top}]]
    pushstack $cell
    set scale [cif scale out]
    box values -100000 -100000 100000 100000
    select area [expr {[string match *pfet* $device] ? "pdiff" : "ndiff"}]
    lassign [select bbox] x1 y1 x2 y2
    select clear
    select area polycont
    lassign [select bbox] gx1 gy1 gx2 gy2
    select clear
    popstack
    set geometry [list $cell [expr {($y1 + $y2) / 2.0 * $scale}] [expr {$w / 2.0}] \
        [expr {($gy1 + $gy2) / 2.0 * $scale}]]
    dict set notis_startup_cells $cell $geometry
    return $geometry
}

# Half width of a device's place in its row
proc notis_startup_half {l} {
    return [expr {max($l / 2.0 + 0.6, 1.2)}]
}

# Places one device with its diffusion centred at (x, y0) and drops source, gate and drain
# onto their tracks. The source and drain leave on m1 towards the channel, at least 0.8
# from the gate's stub.
proc notis_startup_mos {device w l row x nets} {
    lassign [notis_startup_cell $device $w $l $row] cell centre half gate
    set y0 [notis_startup_row_y $row]
    notis_place $cell $x [expr {$y0 - $centre}]
    lassign $nets source gate_net drain
    set toward [expr {$row eq "p" ? -1 : 1}]
    set jog [expr {$y0 + $toward * ($half + 0.45)}]
    set strip [expr {$l / 2.0 + 0.23}]
    set pin [expr {max($strip, 0.8)}]
    foreach side {-1 1} net [list $source $drain] {
        set xs [expr {$x + $side * $strip}]
        set xp [expr {$x + $side * $pin}]
        notis_paint m1 [expr {$xs - 0.13}] $y0 [expr {$xs + 0.13}] $jog
        notis_paint m1 [expr {min($xs, $xp) - 0.13}] [expr {$jog - 0.16}] \
            [expr {max($xs, $xp) + 0.13}] [expr {$jog + 0.16}]
        notis_startup_via1 $xp $jog
        notis_startup_drop $net $xp $jog
    }

    # Gate via moved off the contact, clear of the source and drain strips of a short gate
    set yg [expr {$y0 - $centre + $gate}]
    set yv [expr {$yg - $toward * 0.35}]
    notis_paint m1 [expr {$x - 0.13}] [expr {min($yg, $yv)}] [expr {$x + 0.13}] [expr {max($yg, $yv)}]
    notis_startup_via1 $x $yv
    notis_startup_drop $gate_net $x $yv
}

# Lays a row out from x, each entry {name device w l nets}, each device moved on by
# 0.25 until its stubs are clear of those drawn before; returns the x reached
proc notis_startup_row {row x entries} {
    foreach entry $entries {
        lassign $entry name device w l nets
        set half [notis_startup_half $l]
        set x [expr {$x + $half}]
        set pin [expr {max($l / 2.0 + 0.23, 0.8)}]
        lassign $nets source gate drain
        while {![notis_startup_clear $row [list [expr {$x - $pin}] $source $x $gate [expr {$x + $pin}] $drain]]} {
            set x [expr {$x + 0.25}]
        }
        notis_startup_mos $device $w $l $row $x $nets
        set x [expr {$x + $half + 1.0}]
    }
    return $x
}

# Tap ring around a row between x1 and x2, tied to its net on the side given
proc notis_startup_ring {well row x1 x2 net side} {
    set y0 [notis_startup_row_y $row]
    notis_tap_ring $well [expr {($x1 + $x2) / 2.0}] $y0 [expr {$x2 - $x1}] 6.0
    set x [expr {$side eq "left" ? $x1 : $x2}]
    notis_startup_via1 $x $y0
    notis_startup_drop $net $x $y0
}

# ROWS

proc notis_startup_pmos {x} {
    set pfet sky130_fd_pr__pfet_01v8
    set lvt sky130_fd_pr__pfet_01v8_lvt
    return [notis_startup_row p $x [list \
        [list XP $lvt 0.42 8 {VDD VREF KICK}] \
        [list XKBP $pfet 0.42 1 {VDD KICK kickb}] \
        [list XIB $pfet 1 20 {VDD kickb IBOP}] \
        [list XMSBP $pfet 1 20 {VDD PG sbias}] \
        [list XMLD1 $lvt 1 1 {VDD VDD VDD}] \
        [list XMLA $lvt 1 1 {VDD sa sa}] \
        [list XMLB $lvt 1 1 {VDD sa sout}] \
        [list XMLD2 $lvt 1 1 {VDD VDD VDD}] \
        [list XMLOWP $pfet 0.42 0.5 {VDD sout low}] \
        [list XMHOLDA $pfet 1 20 {VDD PG holdm}] \
        [list XMHOLDB $pfet 1 20 {holdm PG hold}] \
        [list XMHOLDBP $pfet 0.42 2 {VDD hold holdb}] \
        [list XDRD $pfet 1 2 {VDD g g}] \
        [list XMVP1 $pfet 1 0.15 {VDD holdb vp1}] \
        [list XMVP2 $pfet 1 0.15 {vp1 low vp2}] \
        [list XMVP3 $pfet 1 0.15 {vp2 KICK VALID}]]]
}

proc notis_startup_nmos {x} {
    set nfet sky130_fd_pr__nfet_01v8
    return [notis_startup_row n $x [list \
        [list XN $nfet 0.42 8 {VSS VREF KICK}] \
        [list XKBN $nfet 0.42 1 {VSS KICK kickb}] \
        [list XMSBN $nfet 0.42 4 {VSS sbias sbias}] \
        [list XMSTAIL $nfet 0.42 6 {VSS sbias stail}] \
        [list XMSD1 $nfet 2 1 {VSS VSS VSS}] \
        [list XMSA $nfet 2 1 {stail div sa}] \
        [list XMSB $nfet 2 1 {stail VREF sout}] \
        [list XMSD2 $nfet 2 1 {VSS VSS VSS}] \
        [list XMLOWN $nfet 0.42 0.5 {VSS sout low}] \
        [list XMRSTK $nfet 0.42 1 {VSS KICK hold}] \
        [list XMRSTL $nfet 0.42 1 {VSS low hold}] \
        [list XMHOLDBN $nfet 0.42 2 {VSS hold holdb}] \
        [list XDRS1 $nfet 0.5 20 {drs1 sbias g}] \
        [list XDRS2 $nfet 0.5 20 {drs2 sbias drs1}] \
        [list XDRS3 $nfet 0.5 20 {VSS sbias drs2}] \
        [list XDRL $nfet 0.42 8 {VSS sbias drop}] \
        [list XMVDROP $nfet 0.5 0.15 {VSS drop VALID}] \
        [list XMVN1 $nfet 0.5 0.15 {VSS holdb VALID}] \
        [list XMVN2 $nfet 0.5 0.15 {VSS low VALID}] \
        [list XMVN3 $nfet 0.5 0.15 {VSS KICK VALID}]]]
}

# SUPPLY SENSE DIVIDER

# Eleven res_xhigh_po units of w 0.35 and l 100 in one column each, all of one orientation,
# with a dummy at each end on VSS. They run in series, joined head to head at alternate
# ends, from VDD at the top of unit 1 to VSS at the bottom of unit 11, with div between
# units 3 and 4. The bodies pass under the channel.
proc notis_startup_divider {x0 yc} {
    set pitch 1.4
    notis_device notis_startup_divider_unit sky130_fd_pr__res_xhigh_po_0p35 {l 100 guard 0}
    for {set k 0} {$k <= 12} {incr k} {
        notis_place notis_startup_divider_unit [expr {$x0 + $k * $pitch}] $yc
    }

    # Joins: unit k to unit k + 1 at the bottom for odd k, at the top for even k
    set top [expr {$yc + 51.0}]
    set bottom [expr {$yc - 51.0}]
    for {set k 1} {$k < 11} {incr k} {
        set y [expr {$k % 2 ? $bottom : $top}]
        notis_paint m1 [expr {$x0 + $k * $pitch - 0.125}] [expr {$y - 0.5}] \
            [expr {$x0 + ($k + 1) * $pitch + 0.125}] [expr {$y + 0.5}]
    }
    set x [expr {$x0 + $pitch}]
    notis_startup_via1 $x $top
    notis_startup_drop VDD $x $top
    set x [expr {$x0 + 3.5 * $pitch}]
    notis_startup_via1 $x $bottom
    notis_startup_drop div $x $bottom
    set x [expr {$x0 + 11 * $pitch}]
    notis_startup_via1 $x $bottom
    notis_startup_drop VSS $x $bottom

    # Substrate ring, with the dummies' heads on its sides
    set left [expr {$x0 - 1.6}]
    set right [expr {$x0 + 12 * $pitch + 1.6}]
    notis_tap_ring psub [expr {($left + $right) / 2.0}] $yc [expr {$right - $left}] 106.0
    foreach x [list $x0 [expr {$x0 + 12 * $pitch}]] side [list $left $right] {
        foreach y [list $top $bottom] {
            notis_paint m1 [expr {min($x, $side) - 0.125}] [expr {$y - 0.5}] \
                [expr {max($x, $side) + 0.125}] [expr {$y + 0.5}]
        }
    }
    set y [notis_startup_track_y VSS]
    notis_startup_via1 $right $y
    notis_startup_drop VSS $right $y
    return $right
}

# CAPACITORS

# A kit MIM capacitor of side w centred at (x, y). The kit names the top plate (m4) first;
# the bottom plate is the m3 sheet, also brought up on an m4 strip at the right edge.
# Returns the x of the top plate's strap and of the bottom plate's strip.
proc notis_startup_mim {cell w x y} {
    notis_device $cell sky130_fd_pr__cap_mim_m3_1 [list w $w l $w]
    notis_place $cell $x $y
    return [list [expr {$x - 1.0}] [expr {$x + $w / 2.0 + 0.67}]]
}

# m4 strap from a plate at (x, y) up to the net's track
proc notis_startup_strap {net x y half} {
    set track [notis_startup_track_y $net]
    notis_paint m4 [expr {$x - $half}] $y [expr {$x + $half}] [expr {$track + 0.3}]
    notis_via via3 $x $track 0.32 0.32 0.04 0.04
    notis_startup_extend $net $x
}

# TOP

proc draw_notis_startup {} {
    global notis_startup_span notis_startup_cells notis_startup_stubs
    set notis_startup_span [dict create]
    set notis_startup_cells [dict create]
    set notis_startup_stubs {}
    load notis_startup

    set left 0.0
    set pmos_end [notis_startup_pmos [expr {$left + 3.0}]]
    notis_startup_ring nwell p [expr {$left + 1.0}] [expr {$pmos_end + 1.0}] VDD left

    # XDRP in a well of its own, on the hold
    set x [expr {$pmos_end + 5.0}]
    set drp_end [notis_startup_row p [expr {$x + 2.0}] \
        [list [list XDRP sky130_fd_pr__pfet_01v8 1 2 {hold g drop}]]]
    notis_startup_ring nwell p $x [expr {$drp_end + 1.0}] hold right

    set nmos_end [notis_startup_nmos [expr {$left + 3.0}]]
    notis_startup_ring psub n [expr {$left + 1.0}] [expr {$nmos_end + 1.0}] VSS right

    notis_startup_divider [expr {max($drp_end, $nmos_end) + 5.0}] -18.0

    # Hold and fall capacitors below the NMOS row
    lassign [notis_startup_mim notis_startup_hold_cap 23.5 16.0 -24.0] top bottom
    notis_startup_strap hold $top -24.0 0.5
    notis_startup_strap VSS $bottom -24.0 0.2
    lassign [notis_startup_mim notis_startup_fall_cap 8.5 44.0 -17.0] top bottom
    notis_startup_strap g $top -17.0 0.5
    notis_startup_strap VDD $bottom -17.0 0.2

    notis_startup_draw_tracks [expr {$left - 2.0}]

    foreach net {VDD VSS PG VREF IBOP VALID} {
        set y [notis_startup_track_y $net]
        notis_label $net m3 [expr {$left - 2.0}] [expr {$y - 0.2}] [expr {$left - 1.0}] [expr {$y + 0.2}]
    }
}

notis_write notis_startup
