# Magic layout of the output latch G2. A macro script sets layout_library before sourcing
# this file, so that only the procedures are defined, and then calls out_latch::draw.

if {![namespace exists ::layout]} {
    source [file join [file dirname [info script]] common.tcl]
}

namespace eval out_latch {
    namespace import ::layout::*

    # zero-bias limiter of each pull-up network, drawn as fingers of one device
    variable limiter_units 4
    variable limiter_width 1
    variable limiter_length 0.15

    # The fingers are stretched to 0.3 um so that all poly contacts fit in one row above
    # the channel. Gates are then routed up and diffusions down without crossing.
    variable finger_pitch_length 0.3
    variable gate_to_contact 0.32

    # The via 1 pads are narrow across the strips, which sit 0.44 um apart in a single finger.
    variable via1_width 0.26

    # transistors, left to right: name, type, w, l, diffusion strips, gates, body
    # Strips and gates alternate, so a device of n gates has n + 1 strips.
    variable transistors {
        up_a        pfet 0.42 0.25 {la ma ra}     {rb sa}    vdd
        down_a      nfet 0.42 0.15 {ka ra ka}     {sa rb}    vss
        down_a_e    nfet 0.42 0.5  {ka vss}       {vdd}      vss
        down_b_e    nfet 0.42 0.5  {vss kb}       {en}       vss
        down_b      nfet 0.42 0.15 {kb rb kb}     {ra sb}    vss
        up_b        pfet 0.42 0.25 {rb mb lb rb}  {sb ra en} vdd
    }
    # Neighbouring pfets abut, so that their n-wells merge.
    variable transistor_gap 0.3

    # routing channels above and below the row, nearest track first
    variable upper_nets {sa sb ra rb en vdd}
    variable lower_nets {la lb ka kb ra rb vss vdd}
    variable track_pitch 0.7
    variable track_width 0.3
    variable channel_gap 0.5

    # port order of the schematic
    variable ports {sa upper 1 sb upper 2 ra upper 3 rb upper 4 en upper 5 vdd lower 6 vss lower 7}
}

# device cells from the kit generator

proc out_latch::device_cell {type w l fingers} {
    variable finger_pitch_length
    variable gate_to_contact
    return [layout::device_cell out_latch_${type}_w${w}_l${l}_nf${fingers} ${type}_01v8 [dict create \
        w $w l $l nf $fingers \
        min_allc 0 min_effl $finger_pitch_length gate_to_polycont $gate_to_contact \
        topc 1 botc 0 viagb 100]]
}

# the full row: the limiters outside, mirrored about the enable nfets

proc out_latch::row {} {
    variable transistors
    variable limiter_units
    variable limiter_width
    variable limiter_length
    set strips_a {}
    set gates {}
    for {set index 0} {$index <= $limiter_units} {incr index} {
        lappend strips_a [expr {$index % 2 ? "vdd" : "la"}]
        if {$index < $limiter_units} {
            lappend gates vdd
        }
    }
    set strips_a [lreverse $strips_a]
    set strips_b [lreverse [string map {la lb} $strips_a]]
    return [concat \
        [list limit_a pfet $limiter_width $limiter_length $strips_a $gates vdd] \
        $transistors \
        [list limit_b pfet $limiter_width $limiter_length $strips_b $gates vdd]]
}

proc out_latch::draw {} {
    variable transistor_gap
    variable upper_nets
    variable lower_nets
    variable track_pitch
    variable track_width
    variable channel_gap
    variable ports
    variable via1_width

    set devices [row]

    # pins on two or more places are routed, the inner nodes of a stack are not
    set uses [dict create]
    foreach {name type w l strips gates body} $devices {
        foreach net [concat $strips $gates [list $body]] {
            dict incr uses $net
        }
    }

    # cells, outlines and the channel limits
    set placed {}
    set x 0.0
    set previous ""
    set row_top 0.0
    set row_bottom 0.0
    foreach {name type w l strips gates body} $devices {
        set cell [device_cell $type $w $l [llength $gates]]
        set pins [pins $cell $type [llength $gates]]
        if {$previous ne "" && !($previous eq "pfet" && $type eq "pfet")} {
            set x [expr {$x + $transistor_gap}]
        }
        set center [expr {$x - [dict get $pins left]}]
        lappend placed $cell $center $pins $strips $gates $body
        set x [expr {$center + [dict get $pins right]}]
        set row_top [expr {max($row_top, [grid [expr {[dict get $pins ring_top] + 0.085}]])}]
        set row_bottom [expr {min($row_bottom, [grid [expr {[dict get $pins ring_bottom] - 0.085}]])}]
        set previous $type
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

    # gates up and diffusions and wells down, on metal 2
    load out_latch
    foreach {cell center pins strips gates body} $placed {
        place $cell $center 0
        set gate_y [dict get $pins gate_y]
        set strip_y [dict get $pins strip_y]
        set ring_bottom [dict get $pins ring_bottom]
        foreach net $gates pin_x [dict get $pins gates] {
            set pin_x [expr {$center + $pin_x}]
            riser $pin_x $gate_y [dict get $upper_track $net] $via1_width
            dict lappend upper_pins $net $pin_x
        }
        foreach net $strips pin_x [dict get $pins strips] {
            if {[dict get $uses $net] < 2} {
                continue
            }
            set pin_x [expr {$center + $pin_x}]
            riser $pin_x $strip_y [dict get $lower_track $net] $via1_width
            dict lappend lower_pins $net $pin_x
        }
        set well_x [expr {$center + [lindex [dict get $pins strips] end] + 0.45}]
        riser $well_x $ring_bottom [dict get $lower_track $body] $via1_width
        dict lappend lower_pins $body $well_x
    }

    # nets in both channels are joined past the last transistor
    join_channels [expr {$row_right + 0.5}] $upper_nets $upper_track $lower_track $track_pitch upper_pins lower_pins

    # channel tracks on metal 3
    set track_start [dict create]
    foreach channel {upper lower} tracks [list $upper_track $lower_track] pins [list $upper_pins $lower_pins] {
        dict for {net track_y} $tracks {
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
        set tracks [expr {$channel eq "upper" ? $upper_track : $lower_track}]
        set track_y [dict get $tracks $name]
        label_port $name m3 [expr {[dict get $track_start $channel $name] - 0.45}] $track_y $index
    }
}

# main part, skipped when a macro script sources this file

if {![info exists layout_library]} {
    out_latch::draw
    layout::write_gds out_latch
    quit -noprompt
}
