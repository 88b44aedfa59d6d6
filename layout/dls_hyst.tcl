# Magic layout of the hysteretic sensor G1. A macro script sets layout_library before
# sourcing this file, so that only the procedures are defined, and then calls dls_hyst::draw.

if {![namespace exists ::layout]} {
    source [file join [file dirname [info script]] common.tcl]
}

namespace eval dls_hyst {
    namespace import ::layout::*

    # pull-up strips alternate vdd and out, with vdd at both ends and every gate at vdd
    variable pull_width 0.42
    variable pull_length 0.2
    variable pull_fingers 8

    # Both input stacks are drawn as one row of fingers in series, all gated by in:
    # vss, twin3, twin2, twin1, out, stack1, stack2, stack3, vss. The stacks share the out
    # strip in the middle.
    variable input_width 0.42
    variable input_length 0.15
    variable input_fingers 8

    # The fingers are stretched to 0.3 um so that the poly contacts fit in one row
    # instead of alternating above and below the channel.
    variable finger_pitch_length 0.3

    # centre of the pull-up above the input stack, which keeps its n-well 0.44 um from
    # the stack's tap ring
    variable pull_y 2.5

    # Out is charged by picoamperes. The pull-up drains are joined on metal 2 along the
    # pull-up's own strips and the stacks' out strip rises once to them, which gives less
    # wiring capacitance than a bar between the two devices.
    variable out_width 0.14
}

# device cells from the kit generator

proc dls_hyst::device_cell {type w l fingers gate_side} {
    variable finger_pitch_length
    return [layout::device_cell dls_hyst_${type}_w${w}_l${l}_nf${fingers}_${gate_side} ${type}_01v8 [dict create \
        w $w l $l nf $fingers \
        min_allc 0 min_effl $finger_pitch_length \
        topc [expr {$gate_side eq "top"}] botc [expr {$gate_side eq "bottom"}] viagt 100]]
}

# port labels on metal in the top cell, on a box inside the drawn metal

proc dls_hyst::label_port {name layer x1 y1 x2 y2 index} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label_box $name $layer $index
}

proc dls_hyst::draw {} {
    variable pull_width
    variable pull_length
    variable pull_fingers
    variable input_width
    variable input_length
    variable input_fingers
    variable pull_y
    variable out_width

    set pull [device_cell pfet $pull_width $pull_length $pull_fingers top]
    set input [device_cell nfet $input_width $input_length $input_fingers bottom]
    set pull_pins [pins $pull pfet $pull_fingers]
    set input_pins [pins $input nfet $input_fingers]

    load dls_hyst
    place $pull 0 $pull_y
    place $input 0 0

    # pull-up: gates, sources and ring joined on metal 1, drains on metal 2
    dict with pull_pins {
        set bar_left [expr {[lindex $strips 0] - 0.115}]
        set bar_right [expr {[lindex $strips end] + 0.115}]
        rect m1 $bar_left [expr {$pull_y + $gate_y - 0.115}] \
            $bar_right [expr {$pull_y + $ring_top}]
        set drains {}
        foreach {source drain} $strips {
            vertical m1 $source [expr {$pull_y + $strip_y}] [expr {$pull_y + $gate_y}] 0.23
            if {$drain ne ""} {
                lappend drains $drain
            }
        }
        set out_y [expr {$pull_y + $strip_y}]
        foreach x $drains {
            via via1 $x $out_y
        }
        set out_left [expr {[lindex $drains 0] - $out_width / 2.0}]
        set out_right [expr {[lindex $drains end] + $out_width / 2.0}]
        horizontal m2 $out_y $out_left $out_right $out_width
        set vdd_y [expr {$pull_y + $ring_top}]
        set vdd_x $ring_right
    }

    # input stacks: in on one bar under the channel, both vss strips up to the ring, and
    # the shared out strip up to the pull-up drains
    dict with input_pins {
        set in_y $gate_y
        set in_left [expr {[lindex $gates 0] - 0.145}]
        set in_right [expr {[lindex $gates end] + 0.145}]
        horizontal m1 $in_y $in_left $in_right 0.23
        foreach x [list [lindex $strips 0] [lindex $strips end]] {
            vertical m1 $x $strip_y $ring_top 0.23
        }
        set out_x [lindex $strips [expr {$input_fingers / 2}]]
        via via1 $out_x $strip_y
        vertical m2 $out_x $strip_y $out_y $out_width
        set vss_y $ring_top
        set vss_x $ring_right
    }

    label_port in m1 -0.1 [expr {$in_y - 0.1}] 0.1 [expr {$in_y + 0.1}] 1
    label_port out m2 [expr {$out_right - 0.2}] [expr {$out_y - 0.05}] $out_right [expr {$out_y + 0.05}] 2
    label_port vdd m1 [expr {$vdd_x - 0.35}] [expr {$vdd_y - 0.08}] [expr {$vdd_x - 0.15}] [expr {$vdd_y + 0.08}] 3
    label_port vss m1 [expr {$vss_x - 0.35}] [expr {$vss_y - 0.08}] [expr {$vss_x - 0.15}] [expr {$vss_y + 0.08}] 4
}

# main part, skipped when a macro script sources this file

if {![info exists layout_library]} {
    dls_hyst::draw
    layout::write_gds dls_hyst
    quit -noprompt
}
