# Magic layout of the range bank. A macro script sets layout_library before sourcing this
# file, so that only the procedures are defined, and then calls range_bank::draw.

if {![namespace exists ::layout]} {
    source [file join [file dirname [info script]] common.tcl]
}

namespace eval range_bank {
    namespace import ::layout::*

    variable unit_side 8.5
    variable correction_side 7.9

    # The top plate contact covers a quarter of the plate width, because metal 4 over the
    # whole plate adds coupling between the plates that the MIM model already holds.
    variable contact_cover 25

    # capacitor array, top row first, inside a ring of dummies
    # A and B are the switched halves toward a and b, F_a and F_b the fixed C_H.
    variable arrangement {
        {B A A B}
        {A F_a F_b A}
        {B B B B}
        {A B A A}
    }
    variable plates {
        A {top_a bottom_a}
        B {top_b bottom_b}
        F_a {a b}
        F_b {b a}
    }
    variable column_pitch 11.56
    variable dummy_pitch 10.5
    variable row_pitch 12.8
    variable track_offsets {-4.8 -1.6 1.6 4.8}
    variable track_order {a top_a bottom_a top_b bottom_b b}

    # transistors, left to right: name, type, w, l, left and right diffusion, gate, body
    variable transistors {
        xsw_a_top_n     nfet 0.42 0.35 a        top_a    gate_n   vss
        xsw_a_top_p     pfet 1    0.18 a        top_a    gate_p   peak
        xsw_a_bottom_n  nfet 0.42 0.35 a        bottom_b gate_n   vss
        xsw_a_bottom_p  pfet 1    0.18 a        bottom_b gate_p   peak
        xpeak_a         pfet 0.42 0.5  peak     a        peak     peak
        xup1            pfet 0.42 0.5  gate_n   vdd      range    vdd
        xdown1          nfet 0.42 1    gate_n   vss      range    vss
        xup2            pfet 0.42 0.5  gate_p   vdd      gate_n   vdd
        xdown2          nfet 0.42 1    gate_p   vss      gate_n   vss
        xpeak_b         pfet 0.42 0.5  peak     b        peak     peak
        xsw_b_top_n     nfet 0.42 0.35 b        top_b    gate_n   vss
        xsw_b_top_p     pfet 1    0.18 b        top_b    gate_p   peak
        xsw_b_bottom_n  nfet 0.42 0.35 b        bottom_a gate_n   vss
        xsw_b_bottom_p  pfet 1    0.18 b        bottom_a gate_p   peak
    }
    variable transistor_gap 1.4

    # routing channels above and below the transistors
    variable upper_nets {a top_a bottom_b b top_b bottom_a vss gate_p peak vdd gate_n}
    variable lower_nets {gate_n gate_p peak range vss vdd}
    variable track_pitch 0.8
    variable track_width 0.4
}

# device cells from the kit generators

proc range_bank::device_cell {type w l} {
    variable contact_cover
    set name range_bank_${type}_w${w}_l${l}
    if {$type eq "mim"} {
        return [layout::device_cell $name cap_mim_m3_1 [dict create w $w l $l ccov $contact_cover]]
    }
    return [layout::device_cell $name ${type}_01v8 [dict create w $w l $l viagb 100]]
}

proc range_bank::cell_width {name} {
    lassign [outline $name] left bottom right top
    return [expr {$right - $left}]
}

# Offsets of the kit's MIM drawing from its centre: the plate contact sits left of centre
# and the bottom plate is reached through a narrow strip at the right edge.
proc range_bank::mim_pins {side} {
    variable contact_cover
    set half [expr {$side / 2.0 + 0.93}]
    set plate_x [expr {0.2 + $side / 2.0 - $half}]
    set contact [expr {max(0.32, $contact_cover / 100.0 * ($side - 0.4)) / 2.0 + 0.005}]
    return [dict create \
        half_width $half \
        half_height [expr {$side / 2.0 + 0.2}] \
        plate_x $plate_x \
        plate_left [expr {$plate_x - $contact}] \
        plate_right [expr {$plate_x + $contact}] \
        plate_half_height [expr {$side / 2.0 - 0.195}] \
        strip_x [expr {$half - 0.26}] \
        strip_right [expr {$half - 0.02}]]
}

# Offsets of the kit's transistor drawing: diffusion pads either side of the gate, the gate
# contact below the channel and the guard ring's metal below that. The gate pad is moved
# down to keep its via clear of the diffusion metal.
proc range_bank::mos_pins {type w l} {
    if {$type eq "nfet"} {
        set gate_y [expr {-($w / 2.0 + 0.275)}]
    } else {
        set gate_y [expr {-($w / 2.0 + 0.32)}]
    }
    return [dict create \
        top_gate_y [expr {-$gate_y}] \
        diffusion_x [expr {$l / 2.0 + 0.19}] \
        gate_y [expr {$gate_y - 0.045}] \
        ring_y [expr {$gate_y - 0.51}] \
        ring_x [expr {$l / 2.0 + 0.53}]]
}

# capacitor array

proc range_bank::draw_array {} {
    variable arrangement
    variable plates
    variable unit_side
    variable column_pitch
    variable dummy_pitch
    variable row_pitch
    variable track_offsets
    variable track_order
    variable drops

    set unit [device_cell mim $unit_side $unit_side]
    load range_bank
    set pins [mim_pins $unit_side]
    dict with pins {}

    set columns [expr {[llength [lindex $arrangement 0]] + 2}]
    set rows [expr {[llength $arrangement] + 2}]
    set last_column [expr {$columns - 1}]
    set last_row [expr {$rows - 1}]

    # row centres, bottom dummy row at zero
    set row_y [list 0.0]
    for {set row 1} {$row < $rows} {incr row} {
        if {$row == 1 || $row == $last_row} {
            set step $dummy_pitch
        } else {
            set step $row_pitch
        }
        lappend row_y [expr {[lindex $row_y end] + $step}]
    }

    set left_edge [expr {-$half_width}]
    set right_edge [expr {$last_column * $column_pitch + $half_width}]
    set bus_x [dict create \
        a [expr {$left_edge - 1.82}] top_a [expr {$left_edge - 3.42}] bottom_a [expr {$left_edge - 5.02}] \
        b [expr {$right_edge + 1.82}] top_b [expr {$right_edge + 3.42}] bottom_b [expr {$right_edge + 5.02}]]

    for {set row 0} {$row < $rows} {incr row} {
        set y [lindex $row_y $row]
        for {set column 0} {$column < $columns} {incr column} {
            set x [expr {$column * $column_pitch}]
            place $unit $x $y
            set dummy [expr {$row == 0 || $row == $last_row || $column == 0 || $column == $last_column}]
            if {$dummy} {
                rect m4 [expr {$x + $plate_right - 0.1}] [expr {$y - $plate_half_height}] \
                    [expr {$x + $strip_x}] [expr {$y + $plate_half_height}]
                if {$column < $last_column && ($row == 0 || $row == $last_row)} {
                    rect m4 [expr {$x + $strip_x}] [expr {$y - $plate_half_height}] \
                        [expr {$x + $column_pitch + $plate_left + 0.1}] [expr {$y + $plate_half_height}]
                }
                if {$row < $last_row && ($column == 0 || $column == $last_column)} {
                    rect m4 [expr {$x + $plate_left}] [expr {$y + $plate_half_height - 0.1}] \
                        [expr {$x + $plate_right}] [expr {[lindex $row_y [expr {$row + 1}]] - $plate_half_height + 0.1}]
                }
            }
        }
    }

    # plate tracks on metal 5, one for each net in a row
    set track_ends [dict create]
    for {set row 1} {$row < $last_row} {incr row} {
        set y [lindex $row_y $row]
        set kinds [lindex $arrangement [expr {$last_row - 1 - $row}]]
        set nets {}
        foreach kind $kinds {
            foreach net [dict get $plates $kind] {
                if {[lsearch $nets $net] < 0} {
                    lappend nets $net
                }
            }
        }
        set slots [dict create]
        set slot 0
        foreach net $track_order {
            if {[lsearch $nets $net] >= 0} {
                dict set slots $net [expr {$y + [lindex $track_offsets $slot]}]
                incr slot
            }
        }

        set column 1
        set reach [dict create]
        foreach kind $kinds {
            set x [expr {$column * $column_pitch}]
            foreach net [dict get $plates $kind] pin_x [list [expr {$x + $plate_x}] [expr {$x + $strip_x}]] {
                set track_y [dict get $slots $net]
                vertical m4 $pin_x $y $track_y 1.18
                via via4 $pin_x $track_y
                dict lappend reach $net $pin_x
            }
            incr column
        }

        dict for {net track_y} $slots {
            set bus [dict get $bus_x $net]
            set xs [lsort -real [concat [dict get $reach $net] $bus]]
            horizontal m5 $track_y [expr {[lindex $xs 0] - 0.8}] [expr {[lindex $xs end] + 0.8}] 1.6
            via via4 $bus $track_y
            if {![dict exists $track_ends $net] || $track_y > [dict get $track_ends $net]} {
                dict set track_ends $net $track_y
            }
        }
    }

    # buses on metal 4 beside the array, carried down to the upper channel
    dict for {net x} $bus_x {
        dict lappend drops $net [list $x [expr {[dict get $track_ends $net] + 0.6}] 1.2]
    }

    # dummy ring to vss
    dict lappend drops vss [list $plate_x [expr {-$plate_half_height + 0.1}] 1.2]

    return [list $left_edge [expr {-$half_height}] $right_edge [expr {[lindex $row_y end] + $half_height}]]
}

# correction halves

proc range_bank::draw_small_capacitors {center_y} {
    variable correction_side
    variable column_pitch
    variable drops

    set correction [device_cell mim $correction_side $correction_side]
    load range_bank

    foreach {cell side x top bottom} [list \
            $correction $correction_side $column_pitch top_a bottom_a \
            $correction $correction_side [expr {4 * $column_pitch}] top_b bottom_b] {
        set pins [mim_pins $side]
        place $cell $x $center_y
        set plate [expr {$x + [dict get $pins plate_x]}]
        set strip [expr {$x + [dict get $pins strip_x]}]
        set edge [expr {$center_y - [dict get $pins plate_half_height] + 0.1}]
        dict lappend drops $top [list $plate $edge 0.5]
        dict lappend drops $bottom [list $strip $edge 0.48]
    }
}

# transistors and their channels

proc range_bank::draw_transistors {row_y upper_y lower_y} {
    variable transistors
    variable transistor_gap
    variable upper_nets
    variable lower_nets
    variable track_pitch
    variable track_width
    variable drops

    set upper_track [dict create]
    set index 0
    foreach net $upper_nets {
        dict set upper_track $net [expr {$upper_y - $index * $track_pitch}]
        incr index
    }
    set lower_track [dict create]
    set index 0
    foreach net $lower_nets {
        dict set lower_track $net [expr {$lower_y - $index * $track_pitch}]
        incr index
    }
    set upper_pins [dict create]
    set lower_pins [dict create]
    variable track_start [dict create]

    # transistors with their pins carried to the channels on metal 2
    set x 0.0
    foreach {name type w l left right gate body} $transistors {
        set cell [device_cell $type $w $l]
        set width [cell_width $cell]
        load range_bank
        set x [expr {$x + $width / 2.0}]
        place $cell $x $row_y
        set pins [mos_pins $type $w $l]
        dict with pins {}

        # The kit draws the upper gate contact under the minimum metal 1 area.
        rect m1 [expr {$x - 0.16}] [expr {$row_y + $top_gate_y - 0.115}] \
            [expr {$x + 0.16}] [expr {$row_y + $top_gate_y + 0.165}]

        foreach net [list $left $right] side {-1 1} {
            set pin_x [expr {$x + $side * $diffusion_x}]
            riser $pin_x $row_y [dict get $upper_track $net]
            dict lappend upper_pins $net $pin_x
        }
        foreach net [list $gate $body] pin_x [list $x [expr {$x + $ring_x}]] pin_y [list $gate_y $ring_y] {
            riser $pin_x [expr {$row_y + $pin_y}] [dict get $lower_track $net]
            dict lappend lower_pins $net $pin_x
        }
        set x [expr {$x + $width / 2.0 + $transistor_gap}]
    }

    # nets in both channels are joined past the last transistor
    join_channels [expr {$x + 0.5}] $lower_nets $upper_track $lower_track $track_pitch upper_pins lower_pins

    # capacitor nets come down on metal 4
    dict for {net pieces} $drops {
        set track_y [dict get $upper_track $net]
        foreach piece $pieces {
            lassign $piece drop_x drop_y width
            vertical m4 $drop_x $drop_y $track_y $width
            via via3 $drop_x $track_y
            dict lappend upper_pins $net $drop_x
        }
    }

    # channel tracks on metal 3
    foreach tracks [list $upper_track $lower_track] pins [list $upper_pins $lower_pins] {
        dict for {net track_y} $tracks {
            set xs [lsort -real [dict get $pins $net]]
            horizontal m3 $track_y [expr {[lindex $xs 0] - 0.3}] [expr {[lindex $xs end] + 0.3}] $track_width
            dict set track_start $track_y [lindex $xs 0]
        }
    }

    return [list $upper_track $lower_track]
}

proc range_bank::draw {} {
    variable drops
    variable track_start
    variable upper_nets
    variable track_pitch
    set drops [dict create]

    load range_bank
    lassign [draw_array] array_left array_bottom array_right array_top

    variable correction_side
    set small_half [expr {$correction_side / 2.0 + 1.15}]
    set small_y [expr {$array_bottom - 1.6 - $small_half}]
    draw_small_capacitors $small_y

    set upper_y [expr {$small_y - $small_half - 1.2}]
    set upper_bottom [expr {$upper_y - ([llength $upper_nets] - 1) * $track_pitch}]
    set row_y [expr {$upper_bottom - 1.0 - 3.0}]
    set lower_y [expr {$row_y - 3.0 - 1.0}]
    lassign [draw_transistors $row_y $upper_y $lower_y] upper_track lower_track
    load range_bank

    set bus_bottom [expr {[dict get $upper_track a] + 2.0}]
    label_port a m4 [expr {$array_left - 1.82}] $bus_bottom 1
    label_port b m4 [expr {$array_right + 1.82}] $bus_bottom 2
    foreach {name tracks index} [list range $lower_track 3 vdd $upper_track 4 vss $upper_track 5] {
        set track_y [dict get $tracks $name]
        label_port $name m3 [expr {[dict get $track_start $track_y] - 0.45}] $track_y $index
    }
}

# main part, skipped when a macro script sources this file

if {![info exists layout_library]} {
    range_bank::draw
    layout::write_gds range_bank
    quit -noprompt
}
