# Geometry and device procedures shared by the block scripts, which import them into their
# own namespaces. Coordinates are in um and every edge is snapped to the 5 nm grid.

namespace eval layout {
    namespace export grid rect square vertical horizontal via riser place device_cell \
        bounds outline fingers pins join_channels row_cell place_row draw_tracks label_port \
        label_box write_gds

    # Row fingers are stretched to 0.3 um so that all poly contacts fit in one row above the
    # channel. Gates are then routed up and diffusions down without crossing.
    variable row_finger_length 0.3
    variable row_gate_to_contact 0.32

    # The via 1 pads of a row are narrow across the strips, which sit 0.44 um apart in a
    # single finger.
    variable row_via1_width 0.26

    # Neighbouring pfets of one body abut, so that their n-wells merge.
    variable row_gap 0.3
}

# geometry

proc layout::grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc layout::rect {layer x1 y1 x2 y2} {
    set left [grid [expr {min($x1, $x2)}]]
    set right [grid [expr {max($x1, $x2)}]]
    set bottom [grid [expr {min($y1, $y2)}]]
    set top [grid [expr {max($y1, $y2)}]]
    box ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc layout::square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc layout::vertical {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc layout::horizontal {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# The pads give every via the wider enclosure on all sides. A via 1 can be given narrower
# pads across x, for strips that sit 0.44 um apart in a single finger.
proc layout::via {name x y {via1_width 0.32}} {
    switch $name {
        mcon {
            square li $x $y 0.17
            square m1 $x $y 0.29
            square mcon $x $y 0.17
        }
        via1 {
            set half [expr {$via1_width / 2.0}]
            rect m1 [expr {$x - $half}] [expr {$y - 0.16}] [expr {$x + $half}] [expr {$y + 0.16}]
            rect m2 [expr {$x - $half}] [expr {$y - 0.16}] [expr {$x + $half}] [expr {$y + 0.16}]
            square via1 $x $y 0.26
        }
        via2 {
            square m2 $x $y 0.37
            square m3 $x $y 0.37
            square via2 $x $y 0.28
        }
        via3 {
            square m3 $x $y 0.38
            square m4 $x $y 0.38
            square via3 $x $y 0.32
        }
        via4 {
            square m4 $x $y 1.18
            square m5 $x $y 1.42
            square via4 $x $y 1.18
        }
        default {
            error "no via named $name"
        }
    }
}

# metal 1 pin carried on metal 2 to a metal 3 track
proc layout::riser {x pin_y track_y {via1_width 0.32}} {
    via via1 $x $pin_y $via1_width
    vertical m2 $x $pin_y $track_y 0.2
    via via2 $x $track_y
}

# orientation is empty or one of getcell's, such as h for a mirror about the y axis
proc layout::place {cell x y {orientation ""}} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell {*}$orientation child 0 0
}

# device cells

# One cell is drawn for each name. Settings override the generator's defaults, and device
# is the kit's name without its prefix (nfet_01v8, cap_mim_m3_1).
proc layout::device_cell {name device settings} {
    set name [string map {. p} $name]
    if {[lsearch [cellname list allcells] $name] >= 0} {
        return $name
    }
    load $name
    box 0 0 0 0
    set parameters [sky130::sky130_fd_pr__${device}_defaults]
    dict for {key value} $settings {
        dict set parameters $key $value
    }
    sky130::sky130_fd_pr__${device}_draw $parameters
    return $name
}

# bounding box of one layer in a cell, or in an area of it given in um
proc layout::bounds {cell layer {area {-100 -100 100 100}}} {
    load $cell
    lassign $area left bottom right top
    box ${left}um ${bottom}um ${right}um ${top}um
    select clear
    select area $layer
    set values [select bbox]
    select clear
    return [lmap value $values {expr {$value * 0.005}}]
}

# left, bottom, right and top of a cell
proc layout::outline {cell} {
    load $cell
    select top cell
    return [lmap value [box values] {expr {$value * 0.005}}]
}

# strip and finger x of a fingered transistor, from the outer edges of its diffusion contacts
proc layout::fingers {left right count} {
    set first [expr {$left + 0.085}]
    set pitch [expr {($right - $left - 0.17) / $count}]
    set strips {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend strips [expr {$first + $index * $pitch}]
    }
    set gates {}
    for {set index 0} {$index < $count} {incr index} {
        lappend gates [expr {$first + ($index + 0.5) * $pitch}]
    }
    return [list $strips $gates]
}

# Pin offsets of a fingered transistor from its cell centre, measured from the drawing:
# strip and finger x, the y of the diffusion and poly contacts, the half height of the strip
# metal, the centre lines of the tap ring and the cell outline across x.
proc layout::pins {cell type fingers} {
    set diffusion [bounds $cell [expr {$type eq "nfet" ? "ndiffc" : "pdiffc"}]]
    set poly [bounds $cell polycont]
    set ring [bounds $cell [expr {$type eq "nfet" ? "psubdiffcont" : "nsubdiffcont"}]]
    lassign $diffusion left bottom right top
    lassign [fingers $left $right $fingers] strips gates
    set outline [outline $cell]
    return [dict create \
        strips $strips \
        gates $gates \
        strip_y [expr {($bottom + $top) / 2.0}] \
        strip_half [expr {($top - $bottom) / 2.0 + 0.06}] \
        gate_y [expr {([lindex $poly 1] + [lindex $poly 3]) / 2.0}] \
        ring_bottom [expr {[lindex $ring 1] + 0.085}] \
        ring_top [expr {[lindex $ring 3] - 0.085}] \
        ring_right [expr {[lindex $ring 2] - 0.085}] \
        left [lindex $outline 0] \
        right [lindex $outline 2]]
}

# routing channels

# Nets with a track in both channels are joined on metal 2 by columns from x onward, one
# pitch apart. The columns are added to both pin lists, and the next free x is returned.
proc layout::join_channels {x nets upper_track lower_track pitch upper_pins_name lower_pins_name} {
    upvar 1 $upper_pins_name upper_pins $lower_pins_name lower_pins
    foreach net $nets {
        if {![dict exists $upper_track $net] || ![dict exists $lower_track $net]} {
            continue
        }
        set top [dict get $upper_track $net]
        set bottom [dict get $lower_track $net]
        vertical m2 $x $bottom $top 0.2
        via via2 $x $top
        via via2 $x $bottom
        dict lappend upper_pins $net $x
        dict lappend lower_pins $net $x
        set x [expr {$x + $pitch}]
    }
    return $x
}

# transistor rows

proc layout::row_cell {prefix type w l fingers} {
    variable row_finger_length
    variable row_gate_to_contact
    return [device_cell ${prefix}_${type}_w${w}_l${l}_nf${fingers} ${type}_01v8 [dict create \
        w $w l $l nf $fingers \
        min_allc 0 min_effl $row_finger_length gate_to_polycont $row_gate_to_contact \
        topc 1 botc 0 viagb 100]]
}

# Places a row of transistors, given left to right as name, type, w, l, diffusion strips,
# gates and body, in the cell being edited. Strips and gates alternate, so a device of n
# gates has n + 1 strips. Gates are carried up to the upper channel, and strips and wells
# down to the lower one, on metal 2. Channels hold the nets of each channel (nearest track
# first), track_pitch and channel_gap. The inner nodes of a stack, on one strip, are not
# routed unless they are listed in outside_nets. The tracks and the pins on them are
# returned, for draw_tracks after the block has added its own.
proc layout::place_row {cell prefix devices channels {outside_nets {}}} {
    variable row_gap
    variable row_via1_width
    dict with channels {}

    set uses [dict create]
    foreach {name type w l strips gates body} $devices {
        foreach net [concat $strips $gates [list $body]] {
            dict incr uses $net
        }
    }
    foreach net $outside_nets {
        dict incr uses $net
    }

    # cells, outlines and the channel limits
    set placed {}
    set x 0.0
    set previous ""
    set row_top 0.0
    set row_bottom 0.0
    foreach {name type w l strips gates body} $devices {
        set device [row_cell $prefix $type $w $l [llength $gates]]
        set pins [pins $device $type [llength $gates]]
        if {$previous ne "" && $previous ne "pfet $body"} {
            set x [expr {$x + $row_gap}]
        }
        set center [expr {$x - [dict get $pins left]}]
        lappend placed $device $center $pins $strips $gates $body
        set x [expr {$center + [dict get $pins right]}]
        set row_top [expr {max($row_top, [grid [expr {[dict get $pins ring_top] + 0.085}]])}]
        set row_bottom [expr {min($row_bottom, [grid [expr {[dict get $pins ring_bottom] - 0.085}]])}]
        set previous [expr {$type eq "pfet" ? "pfet $body" : $type}]
    }
    set row_right $x

    set upper_track [dict create]
    set index 0
    foreach net $upper_nets {
        dict set upper_track $net [expr {$row_top + $channel_gap + $index * $track_pitch}]
        incr index
    }
    set lower_track [dict create]
    set index 0
    foreach net $lower_nets {
        dict set lower_track $net [expr {$row_bottom - $channel_gap - $index * $track_pitch}]
        incr index
    }
    set upper_pins [dict create]
    set lower_pins [dict create]

    # gates up and diffusions and wells down
    load $cell
    foreach {device center pins strips gates body} $placed {
        place $device $center 0
        set gate_y [dict get $pins gate_y]
        set strip_y [dict get $pins strip_y]
        set ring_bottom [dict get $pins ring_bottom]
        foreach net $gates pin_x [dict get $pins gates] {
            set pin_x [expr {$center + $pin_x}]
            riser $pin_x $gate_y [dict get $upper_track $net] $row_via1_width
            dict lappend upper_pins $net $pin_x
        }
        foreach net $strips pin_x [dict get $pins strips] {
            if {[dict get $uses $net] < 2} {
                continue
            }
            set pin_x [expr {$center + $pin_x}]
            riser $pin_x $strip_y [dict get $lower_track $net] $row_via1_width
            dict lappend lower_pins $net $pin_x
        }
        set well_x [expr {$center + [lindex [dict get $pins strips] end] + 0.45}]
        riser $well_x $ring_bottom [dict get $lower_track $body] $row_via1_width
        dict lappend lower_pins $body $well_x
    }

    # nets in both channels are joined past the last transistor
    set join_right [join_channels [expr {$row_right + 0.5}] $upper_nets $upper_track $lower_track \
        $track_pitch upper_pins lower_pins]

    return [dict create \
        upper_track $upper_track lower_track $lower_track \
        upper_pins $upper_pins lower_pins $lower_pins \
        row_top $row_top row_bottom $row_bottom row_right $row_right join_right $join_right]
}

# Draws the channel tracks of a row on metal 3, and labels each port, given as name, channel
# and index, at the start of its track.
proc layout::draw_tracks {row track_width ports} {
    set track_start [dict create]
    foreach channel {upper lower} {
        set pins [dict get $row ${channel}_pins]
        dict for {net track_y} [dict get $row ${channel}_track] {
            set xs [lsort -real [dict get $pins $net]]
            horizontal m3 $track_y [expr {[lindex $xs 0] - 0.3}] [expr {[lindex $xs end] + 0.3}] $track_width

            # Close pads of one net are bridged, because the notch between them is under the
            # spacing rule. Metal 2 is bridged only where no other net comes down in between.
            foreach left [lrange $xs 0 end-1] right [lrange $xs 1 end] {
                if {$right - $left >= 1.0} {
                    continue
                }
                horizontal m3 $track_y $left $right 0.37
                set crossing 0
                dict for {other other_xs} $pins {
                    foreach other_x $other_xs {
                        if {$other ne $net && $other_x > $left && $other_x < $right} {
                            set crossing 1
                        }
                    }
                }
                if {!$crossing} {
                    horizontal m2 $track_y $left $right 0.37
                }
            }
            dict set track_start $channel $net [lindex $xs 0]
        }
    }

    foreach {name channel index} $ports {
        set track_y [dict get $row ${channel}_track $name]
        label_port $name m3 [expr {[dict get $track_start $channel $name] - 0.45}] $track_y $index
    }
}

# ports, labelled on metal in the top cell

proc layout::label_port {name layer x y index} {
    square $layer $x $y 0.3
    label_box $name $layer $index
}

# labels the current box, for a port on metal that is already drawn
proc layout::label_box {name layer index} {
    label $name c $layer
    port make $index
}

proc layout::write_gds {cell} {
    file mkdir build/gds
    load $cell
    select top cell
    gds write build/gds/$cell.gds
}
