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

# DRAW AND WRITE

# With lef, an abstract with the ports as pins and obstructions over the rest
proc notis_write {cell {views gds}} {
    snap internal
    drc off
    file mkdir build/layout
    draw_$cell
    load $cell
    select top cell
    gds write build/layout/$cell.gds
    if {"lef" in $views} {
        lef write build/layout/$cell.lef -hide
    }
    quit -noprompt
}
