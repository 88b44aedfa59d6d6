# Magic layout of the hysteretic sensor G1. A macro script sets layout_library before
# sourcing this file, so that only the procedures are defined, and then calls dls_hyst::draw.

namespace eval dls_hyst {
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

# geometry helpers

proc dls_hyst::grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc dls_hyst::rect {layer x1 y1 x2 y2} {
    set left [grid [expr {min($x1, $x2)}]]
    set right [grid [expr {max($x1, $x2)}]]
    set bottom [grid [expr {min($y1, $y2)}]]
    set top [grid [expr {max($y1, $y2)}]]
    box ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc dls_hyst::square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc dls_hyst::vertical {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc dls_hyst::horizontal {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc dls_hyst::via1 {x y} {
    square m1 $x $y 0.32
    square m2 $x $y 0.32
    square via1 $x $y 0.26
}

proc dls_hyst::place {cell x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
}

# device cells from the kit generator, with their contacts measured from the drawing

proc dls_hyst::device_cell {type w l gate_side} {
    variable fingers
    variable finger_pitch_length
    set name [string map {. p} "dls_hyst_${type}_w${w}_l${l}_${gate_side}"]
    if {[lsearch [cellname list allcells] $name] >= 0} {
        return $name
    }
    load $name
    box 0 0 0 0
    set parameters [sky130::sky130_fd_pr__${type}_01v8_defaults]
    dict set parameters w $w
    dict set parameters l $l
    dict set parameters nf $fingers
    dict set parameters min_allc 0
    dict set parameters min_effl $finger_pitch_length
    dict set parameters topc [expr {$gate_side eq "top"}]
    dict set parameters botc [expr {$gate_side eq "bottom"}]
    dict set parameters viagt 100
    sky130::sky130_fd_pr__${type}_01v8_draw $parameters
    return $name
}

proc dls_hyst::bounds {cell layer} {
    load $cell
    box -100um -100um 100um 100um
    select clear
    select area $layer
    set values [select bbox]
    select clear
    return [lmap value $values {expr {$value * 0.005}}]
}

# Pin offsets from the cell centre: strip and finger x, the y of the diffusion and poly
# contacts, the half height of the strip metal, and the centre line of the tap ring.
proc dls_hyst::pins {cell type} {
    variable fingers
    set diffusion [bounds $cell [expr {$type eq "nfet" ? "ndiffc" : "pdiffc"}]]
    set poly [bounds $cell polycont]
    set ring [bounds $cell [expr {$type eq "nfet" ? "psubdiffcont" : "nsubdiffcont"}]]
    lassign $diffusion left bottom right top
    set first [expr {$left + 0.085}]
    set pitch [expr {($right - $left - 0.17) / $fingers}]
    set strips {}
    for {set index 0} {$index <= $fingers} {incr index} {
        lappend strips [expr {$first + $index * $pitch}]
    }
    set gates {}
    for {set index 0} {$index < $fingers} {incr index} {
        lappend gates [expr {$first + ($index + 0.5) * $pitch}]
    }
    return [dict create \
        strips $strips \
        gates $gates \
        strip_y [expr {($bottom + $top) / 2.0}] \
        strip_half [expr {($top - $bottom) / 2.0 + 0.06}] \
        gate_y [expr {([lindex $poly 1] + [lindex $poly 3]) / 2.0}] \
        ring_top [expr {[lindex $ring 3] - 0.085}] \
        ring_right [expr {[lindex $ring 2] - 0.085}]]
}

# port labels on metal in the top cell

proc dls_hyst::label_port {name layer x1 y1 x2 y2 index} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $name c $layer
    port make $index
}

proc dls_hyst::draw {} {
    variable pull_width
    variable pull_length
    variable input_width
    variable input_length
    variable pull_y
    variable out_y

    set pull [device_cell pfet $pull_width $pull_length top]
    set input [device_cell nfet $input_width $input_length bottom]
    set pull_pins [pins $pull pfet]
    set input_pins [pins $input nfet]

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
            via1 $x [expr {$pull_y + $strip_y}]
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
        via1 $out_x $strip_y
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
    file mkdir build/gds
    load dls_hyst
    select top cell
    gds write build/gds/dls_hyst.gds
    quit -noprompt
}
