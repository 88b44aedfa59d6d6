# Magic layout of the rastik macro. The G3/G4 latch sits under the range bank's a and b
# pins, and the sensors sit under the latch, each on the output latch's upper channel right
# above its own pair of sa or sb pins. Their outputs reach the output latch through short
# drops, while a and b, which carry the timing capacitors, run the length of the latch down
# to the sensors. Both sides are drawn mirrored about the line between the bank's pins, so
# that a and b carry equal wiring, well away from OUT and the output drive's input.

set layout_library 1
set layout_dir [file dirname [info script]]
foreach block {common range_bank dls_latch dls_hyst out_latch out_drive} {
    source [file join $layout_dir $block.tcl]
}

namespace eval rastik {
    namespace import ::layout::*

    # The bank's a and b pins (its xpeak diffusions) lie either side of this line. Side a is
    # drawn left of it and side b is its mirror image.
    variable axis 26.32

    # block origins
    # The bank's channels and transistors lie below its correction capacitors. The coordinates
    # here were taken with 2.9 um corrections, so the bank is raised by what they grew since.
    variable bank_y [expr {$::range_bank::correction_side - 2.9}]
    variable latch_y -35.2
    variable out_latch_x 13.38
    variable out_latch_y -61.405
    variable out_drive_x 47.925
    variable out_drive_y -67.61

    # Sensor a is placed upside down, so that its pull-up's vdd bar lies on the output latch's
    # vdd track and its input faces the latch. Each sensor is centred between its two pins on
    # the output latch, and sensor b is the mirror image of sensor a.
    variable sensor_offset 5.91
    variable sensor_y -53.065

    # a and b: the bank pin and the latch's switch, outward from the axis
    variable column_offset 10.15
    variable bank_tap_y -23.2
    variable switch_offset 9.95
    variable switch_y 1.04

    # Sensor pins in the frame of sensor a as placed: the middle of the input bar, the middle
    # drain of the pull-up, the pull-up's vdd bar and the input stack's ring. The input via
    # is raised 0.04 um off the bar to keep its pad clear of the stack's strips.
    variable sensor_pins {in {0 0.37} out {0 -2.32} vdd {-0.87 -3.1} vss {1.7 -0.86}}

    # sa and sb tracks of the output latch, nearest its row
    variable sense_tracks {-59.665 -58.965}

    # channel tracks of the blocks as placed
    variable bank_tracks {vss -31.65 vdd -32.45 range -30.85}
    variable bank_vdd_start 20.07
    variable bank_vdd_end 57.16
    variable bank_vss_end 56.36
    variable bank_range_start 18.99
    variable latch_left 11.82
    variable latch_right 40.82
    variable out_latch_tracks {vdd -56.165 en -56.865 rb -57.565 ra -65.945 vss -67.345}
    variable out_latch_vdd_start 14.36
    variable out_latch_ra_start 19.125
    variable out_latch_en_pin 34.69

    # Output drive pins in its own frame, before it is turned on its side: points on its in,
    # out and vss tracks, and the ends of its two vdd tracks at the cell's edge.
    variable drive_pins {
        in {10.0 3.24} out {16.61 -7.44} vss {17.11 -10.24} vdd_upper {34.76 6.04} vdd_lower {34.76 -9.54}
    }

    # Columns on metal 4. The ra and rb columns are kept over a micrometre from the vss strap
    # and the enable column, whose coupling otherwise makes up much of their wiring.
    variable vdd_x 10.8
    variable vss_x 11.5
    variable ra_x 13.6
    variable vss_column_x 25.785
    variable en_x 39.57
    variable rb_x 41.2

    # macro edges that carry the pins
    variable left -11.0
    variable bottom -68.89
}

# x of a point given outward from the axis on one side, -1 for a and 1 for b
proc rastik::side_x {side offset} {
    variable axis
    return [expr {$axis + $side * $offset}]
}

# a pin of the output drive as placed, turned a quarter anticlockwise
proc rastik::drive_pin {name} {
    variable drive_pins
    variable out_drive_x
    variable out_drive_y
    lassign [dict get $drive_pins $name] x y
    return [list [expr {$out_drive_x - $y}] [expr {$out_drive_y + $x}]]
}

# A lone metal 3 pad between via 2 and via 3 is drawn at 0.5 um for the minimum area.
proc rastik::stack {x y} {
    via via2 $x $y
    square m3 $x $y 0.5
    via via3 $x $y
}

# a track of the G3/G4 latch as placed
proc rastik::latch_track {net} {
    variable latch_y
    return [expr {$latch_y + [dict get $::dls_latch::tracks $net]}]
}

# a point of a sensor as placed, given in the frame of sensor a
proc rastik::sensor_point {side name} {
    variable sensor_offset
    variable sensor_y
    variable sensor_pins
    lassign [dict get $sensor_pins $name] x y
    return [list [side_x $side [expr {$sensor_offset - $x}]] [expr {$sensor_y + $y}]]
}

# a or b with its sensor

proc rastik::draw_side {side} {
    variable latch_y
    variable column_offset
    variable bank_tap_y
    variable switch_offset
    variable switch_y
    variable sense_tracks
    variable sensor_offset

    # bank pin down to the latch's switch, then over the latch to the sensor input
    set column [side_x $side $column_offset]
    set pin_y [expr {$latch_y + $switch_y}]
    stack $column $bank_tap_y
    vertical m4 $column $bank_tap_y $pin_y 0.3
    stack $column $pin_y
    horizontal m2 $pin_y $column [side_x $side $switch_offset] 0.2

    lassign [sensor_point $side in] in_x in_y
    horizontal m4 $pin_y $column [side_x $side [expr {$sensor_offset - 0.15}]] 0.3
    vertical m4 $in_x [expr {$pin_y + 0.15}] $in_y 0.3
    stack $in_x $in_y
    via via1 $in_x $in_y

    # Sensor output straight down from the middle drain onto the sa or sb track. The drop is
    # drawn at the minimum width, as it is the only wire that the macro adds to the sensor's load.
    lassign [sensor_point $side out] out_x out_y
    set track_y [lindex $sense_tracks [expr {$side > 0}]]
    vertical m2 $out_x $out_y $track_y 0.14
    via via2 $out_x $track_y

    # vdd from the track under the pull-up, vss over to the axis column on metal 3
    lassign [sensor_point $side vdd] x y
    via via1 $x $y
    via via2 $x $y
    lassign [sensor_point $side vss] x y
    via via1 $x $y
    via via2 $x $y
}

# nets between the blocks below the latch

proc rastik::draw_links {} {
    variable out_latch_tracks
    variable out_latch_ra_start
    variable out_latch_en_pin
    variable ra_x
    variable vss_column_x
    variable en_x
    variable rb_x
    variable latch_right
    variable bottom

    set output [dict create {*}$out_latch_tracks]

    # ra from the output latch's lower channel up the left side to the latch
    set top [latch_track ra]
    set end [dict get $output ra]
    via via3 $ra_x $top
    vertical m4 $ra_x $top $end 0.3
    via via3 $ra_x $end
    horizontal m3 $end $ra_x $out_latch_ra_start 0.3

    # rb from the latch down to the output latch and across to the output drive
    set top [latch_track ra]
    set end [dict get $output rb]
    set in_x [lindex [drive_pin in] 0]
    horizontal m3 $top [expr {$latch_right - 0.2}] [expr {$rb_x + 0.19}] 0.4
    via via3 $rb_x $top
    vertical m4 $rb_x $top $end 0.3
    via via3 $rb_x $end
    horizontal m4 $end $rb_x $in_x 0.3
    via via3 $in_x $end

    # enable from the latch to the output latch and on to the bottom edge
    set top [latch_track en]
    set track_y [dict get $output en]
    via via3 $en_x $top
    vertical m4 $en_x $top $bottom 0.3
    via via3 $en_x $track_y
    horizontal m3 $track_y $out_latch_en_pin $en_x 0.3

    # out to the bottom edge
    lassign [drive_pin out] out_x out_y
    via via3 $out_x $out_y
    vertical m4 $out_x $out_y $bottom 0.3

    # vss of the output latch and the sensors from the latch, near the axis
    set top [latch_track vss]
    set end [dict get $output vss]
    via via3 $vss_column_x $top
    vertical m4 $vss_column_x $top $end 0.3
    via via3 $vss_column_x $end
    set sensor_a [lindex [sensor_point -1 vss] 0]
    lassign [sensor_point 1 vss] sensor_b y
    horizontal m3 $y $sensor_a $sensor_b 0.3
    via via3 $vss_column_x $y
}

# supplies: straps down the left side, and the output drive from the bank's lower channel

proc rastik::draw_supplies {} {
    variable bank_tracks
    variable bank_vdd_start
    variable bank_vdd_end
    variable bank_vss_end
    variable latch_left
    variable out_latch_tracks
    variable out_latch_vdd_start
    variable vdd_x
    variable vss_x
    variable bottom

    set bank [dict create {*}$bank_tracks]
    set bank_vdd [dict get $bank vdd]
    set bank_vss [dict get $bank vss]

    # The bank's lower vdd track ends short of the strap, so it is carried over.
    horizontal m3 $bank_vdd [expr {$vdd_x - 0.19}] $bank_vdd_start 0.4
    via via3 $vdd_x $bank_vdd
    vertical m4 $vdd_x $bank_vdd $bottom 0.3
    via via3 $vss_x $bank_vss
    vertical m4 $vss_x $bank_vss $bottom 0.3

    foreach {net strap} [list vss $vss_x vdd $vdd_x] {
        set y [latch_track $net]
        horizontal m3 $y [expr {$strap - 0.19}] $latch_left 0.4
        via via3 $strap $y
    }
    set y [dict get $out_latch_tracks vdd]
    horizontal m3 $y [expr {$vdd_x - 0.19}] $out_latch_vdd_start 0.3
    via via3 $vdd_x $y

    # Both vdd tracks of the output drive end under the bank's lower vdd track, which is
    # carried on over the second, as the gaps would be under the spacing rule.
    foreach pin {vdd_upper vdd_lower} {
        lassign [drive_pin $pin] x y
        vertical m3 $x $y $bank_vdd 0.3
    }
    horizontal m3 $bank_vdd $bank_vdd_end [expr {$x + 0.15}] 0.4
    lassign [drive_pin vss] x y
    horizontal m3 $bank_vss $bank_vss_end [expr {$x + 0.19}] 0.4
    via via3 $x $bank_vss
    vertical m4 $x $bank_vss $y 0.3
    via via3 $x $y
}

proc rastik::draw {} {
    variable axis
    variable sensor_offset
    variable sensor_y
    variable latch_y
    variable out_latch_x
    variable out_latch_y
    variable out_drive_x
    variable out_drive_y
    variable bank_tracks
    variable bank_range_start
    variable en_x
    variable vdd_x
    variable vss_x
    variable left
    variable bottom
    variable bank_y

    range_bank::draw
    dls_latch::draw
    dls_hyst::draw
    out_latch::draw
    out_drive::draw

    load rastik
    place range_bank 0 $bank_y
    place dls_latch $axis $latch_y
    place dls_hyst [side_x -1 $sensor_offset] $sensor_y v
    place dls_hyst [side_x 1 $sensor_offset] $sensor_y 180
    place out_latch $out_latch_x $out_latch_y
    place out_drive $out_drive_x $out_drive_y 270

    foreach side {-1 1} {
        draw_side $side
    }
    draw_links
    draw_supplies

    # range out of the bank's lower channel to the left edge
    set range_y [dict get $bank_tracks range]
    horizontal m3 $range_y $left $bank_range_start 0.3

    # macro ports, in the schematic's order
    set pin_y [expr {$bottom + 0.15}]
    label_port enable m4 $en_x $pin_y 1
    label_port range m3 [expr {$left + 0.15}] $range_y 2
    label_port out m4 [lindex [drive_pin out] 0] $pin_y 3
    label_port vdd m4 $vdd_x $pin_y 4
    label_port vss m4 $vss_x $pin_y 5
}

rastik::draw
layout::write_gds rastik
quit -noprompt
