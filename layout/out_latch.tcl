# Magic layout of the output latch G2. A macro script sets layout_library before sourcing
# this file, so that only the procedures are defined, and then calls out_latch::draw.

namespace eval out_latch {
    # zero-bias limiter of each pull-up network, drawn as fingers of one device
    variable limiter_units 4
    variable limiter_width 1
    variable limiter_length 0.15

    # The fingers are stretched to 0.3 um so that all poly contacts fit in one row above
    # the channel. Gates are then routed up and diffusions down without crossing.
    variable finger_pitch_length 0.3
    variable gate_to_contact 0.32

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

# geometry helpers

proc out_latch::grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc out_latch::rect {layer x1 y1 x2 y2} {
    set left [grid [expr {min($x1, $x2)}]]
    set right [grid [expr {max($x1, $x2)}]]
    set bottom [grid [expr {min($y1, $y2)}]]
    set top [grid [expr {max($y1, $y2)}]]
    box ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc out_latch::square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc out_latch::vertical {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc out_latch::horizontal {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# The via1 pads are narrow across the strips, which sit 0.44 um apart in a single finger.
proc out_latch::via {name x y} {
    switch $name {
        via1 {
            rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
            rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
            square via1 $x $y 0.26
        }
        via2 {
            square m2 $x $y 0.37
            square m3 $x $y 0.37
            square via2 $x $y 0.28
        }
    }
}

proc out_latch::place {cell x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
}

# device cells from the kit generator, with their contacts measured from the drawing

proc out_latch::device_cell {type w l fingers} {
    variable finger_pitch_length
    variable gate_to_contact
    set name [string map {. p} "out_latch_${type}_w${w}_l${l}_nf${fingers}"]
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
    dict set parameters gate_to_polycont $gate_to_contact
    dict set parameters topc 1
    dict set parameters botc 0
    dict set parameters viagb 100
    sky130::sky130_fd_pr__${type}_01v8_draw $parameters
    return $name
}

proc out_latch::bounds {cell layer} {
    load $cell
    box -100um -100um 100um 100um
    select clear
    select area $layer
    set values [select bbox]
    select clear
    return [lmap value $values {expr {$value * 0.005}}]
}

# Pin offsets from the cell centre: strip and finger x, the y of the diffusion and poly
# contacts, the centre line of the tap ring and the cell's outline.
proc out_latch::pins {cell type fingers} {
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
    load $cell
    select top cell
    set outline [lmap value [box values] {expr {$value * 0.005}}]
    return [dict create \
        strips $strips \
        gates $gates \
        strip_y [expr {($bottom + $top) / 2.0}] \
        gate_y [expr {([lindex $poly 1] + [lindex $poly 3]) / 2.0}] \
        ring_bottom [expr {[lindex $ring 1] + 0.085}] \
        ring_top [expr {[lindex $ring 3] - 0.085}] \
        left [lindex $outline 0] \
        right [lindex $outline 2]]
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

# port labels on metal in the top cell

proc out_latch::label_port {name layer x y index} {
    square $layer $x $y 0.3
    label $name c $layer
    port make $index
}

proc out_latch::draw {} {
    variable transistor_gap
    variable upper_nets
    variable lower_nets
    variable track_pitch
    variable track_width
    variable channel_gap
    variable ports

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
            set track_y [dict get $upper_track $net]
            set pin_x [expr {$center + $pin_x}]
            via via1 $pin_x $gate_y
            vertical m2 $pin_x $gate_y $track_y 0.2
            via via2 $pin_x $track_y
            dict lappend upper_pins $net $pin_x
        }
        foreach net $strips pin_x [dict get $pins strips] {
            if {[dict get $uses $net] < 2} {
                continue
            }
            set track_y [dict get $lower_track $net]
            set pin_x [expr {$center + $pin_x}]
            via via1 $pin_x $strip_y
            vertical m2 $pin_x $strip_y $track_y 0.2
            via via2 $pin_x $track_y
            dict lappend lower_pins $net $pin_x
        }
        set well_x [expr {$center + [lindex [dict get $pins strips] end] + 0.45}]
        set track_y [dict get $lower_track $body]
        via via1 $well_x $ring_bottom
        vertical m2 $well_x $ring_bottom $track_y 0.2
        via via2 $well_x $track_y
        dict lappend lower_pins $body $well_x
    }

    # nets in both channels are joined past the last transistor
    set x [expr {$row_right + 0.5}]
    foreach net $upper_nets {
        if {[dict exists $lower_track $net]} {
            set top [dict get $upper_track $net]
            set bottom [dict get $lower_track $net]
            vertical m2 $x $bottom $top 0.2
            via via2 $x $top
            via via2 $x $bottom
            dict lappend upper_pins $net $x
            dict lappend lower_pins $net $x
            set x [expr {$x + $track_pitch}]
        }
    }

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
    file mkdir build/gds
    load out_latch
    select top cell
    gds write build/gds/out_latch.gds
    quit -noprompt
}
