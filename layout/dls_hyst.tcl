# Magic layout of the hysteretic sensor G1. A macro script sets layout_library before
# sourcing this file, so that only the procedures are defined, and then calls dls_hyst::draw.

if {![namespace exists ::layout]} {
    source [file join [file dirname [info script]] common.tcl]
}

namespace eval dls_hyst {
    namespace import ::layout::*

    # pull-up fingers: out, vdd, out, vdd, out with every gate at vdd
    variable pull_width 0.42
    variable pull_length 0.2

    # input stack fingers in series: out, stack1, stack2, stack3, vss, all gated by in
    variable input_width 0.42
    variable input_length 0.15
    variable fingers 4

    # The fingers are stretched to 0.3 um so that the poly contacts fit in one row
    # instead of alternating above and below the channel.
    variable finger_pitch_length 0.3

    # centre of the pull-up above the input stack, which keeps its n-well 0.44 um from
    # the stack's tap ring
    variable pull_y 2.5
    variable out_y 1.25
}

# device cells from the kit generator

proc dls_hyst::device_cell {type w l gate_side} {
    variable fingers
    variable finger_pitch_length
    return [layout::device_cell dls_hyst_${type}_w${w}_l${l}_${gate_side} ${type}_01v8 [dict create \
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
    variable input_width
    variable input_length
    variable pull_y
    variable out_y
    variable fingers

    set pull [device_cell pfet $pull_width $pull_length top]
    set input [device_cell nfet $input_width $input_length bottom]
    set pull_pins [pins $pull pfet $fingers]
    set input_pins [pins $input nfet $fingers]

    load dls_hyst
    place $pull 0 $pull_y
    place $input 0 0

    # pull-up: gates, sources and ring joined on metal 1
    dict with pull_pins {
        set bar_left [expr {[lindex $gates 0] - 0.145}]
        set bar_right [expr {[lindex $gates end] + 0.145}]
        rect m1 $bar_left [expr {$pull_y + $gate_y - 0.115}] \
            $bar_right [expr {$pull_y + $ring_top}]
        foreach x [list [lindex $strips 1] [lindex $strips 3]] {
            vertical m1 $x [expr {$pull_y + $strip_y}] [expr {$pull_y + $gate_y}] 0.23
        }
        set drains [list [lindex $strips 0] [lindex $strips 2] [lindex $strips 4]]
        foreach x $drains {
            via via1 $x [expr {$pull_y + $strip_y}]
            vertical m2 $x [expr {$pull_y + $strip_y}] $out_y 0.2
        }
        set vdd_y [expr {$pull_y + $ring_top}]
        set vdd_x $ring_right
    }

    # input stack: in on one bar under the channel, vss strip up to the ring
    dict with input_pins {
        set in_y $gate_y
        set in_left [expr {[lindex $gates 0] - 0.145}]
        set in_right [expr {[lindex $gates end] + 0.145}]
        horizontal m1 $in_y $in_left $in_right 0.23
        vertical m1 [lindex $strips end] $strip_y $ring_top 0.23
        set out_x [lindex $strips 0]
        via via1 $out_x $strip_y
        vertical m2 $out_x $strip_y $out_y 0.2
        set vss_y $ring_top
        set vss_x $ring_right
    }

    # out between the two devices
    set out_left [expr {[lindex $drains 0] - 0.1}]
    set out_right [expr {[lindex $drains end] + 0.1}]
    horizontal m2 $out_y $out_left $out_right 0.3

    label_port in m1 -0.1 [expr {$in_y - 0.1}] 0.1 [expr {$in_y + 0.1}] 1
    label_port out m2 [expr {$out_right - 0.25}] [expr {$out_y - 0.1}] [expr {$out_right - 0.05}] [expr {$out_y + 0.1}] 2
    label_port vdd m1 [expr {$vdd_x - 0.35}] [expr {$vdd_y - 0.08}] [expr {$vdd_x - 0.15}] [expr {$vdd_y + 0.08}] 3
    label_port vss m1 [expr {$vss_x - 0.35}] [expr {$vss_y - 0.08}] [expr {$vss_x - 0.15}] [expr {$vss_y + 0.08}] 4
}

# main part, skipped when a macro script sources this file

if {![info exists layout_library]} {
    dls_hyst::draw
    layout::write_gds dls_hyst
    quit -noprompt
}
