# Magic layout of the G3/G4 latch. A macro script sets layout_library before sourcing this
# file, so that only the procedures are defined, and then calls dls_latch::draw.

if {![namespace exists ::layout]} {
    source [file join [file dirname [info script]] common.tcl]
}

namespace eval dls_latch {
    namespace import ::layout::grid ::layout::rect ::layout::label_port

    # Side a is drawn left of the axis and side b is its mirror image. Positions along a row
    # are distances outward from the axis.

    # device blocks: type, w, l, fingers, centre, row
    # The footer and holder rows carry a dummy finger at each end, tied to the row's source.
    variable blocks {
        footer pfet 0.42 0.2  10 4.0   0.0
        switch pfet 0.42 0.25 2  9.95  0.0
        stack  nfet 0.42 0.15 6  10.88 -2.8
        holder pfet 0.42 0.2  20 6.45  -8.9
    }
    variable holder_rows 4
    variable holder_pitch 2.08

    # za rail between the footer and the stack, columns outside the stack
    variable za_y -1.5
    variable enable_column 13.25
    variable hold_column 13.85
    variable edge 14.5

    # channel tracks on metal 3 between the stack and the holders
    variable tracks {vss -4.5 ra -5.3 en -6.1 vdd -6.9}
    variable track_width 0.4
}

# geometry on one side, given outward from the axis

proc dls_latch::at {u} {
    variable side
    return [expr {$side * $u}]
}

proc dls_latch::side_rect {layer u1 y1 u2 y2} {
    rect $layer [at $u1] $y1 [at $u2] $y2
}

proc dls_latch::square {layer u y size} {
    layout::square $layer [at $u] $y $size
}

proc dls_latch::vertical {layer u y1 y2 width} {
    layout::vertical $layer [at $u] $y1 $y2 $width
}

proc dls_latch::horizontal {layer y u1 u2 width} {
    layout::horizontal $layer $y [at $u1] [at $u2] $width
}

proc dls_latch::via {name u y} {
    layout::via $name [at $u] $y
}

# A gate contact sits 0.16 um from the diffusion pads, so its via 1 is moved away from the
# diffusion (direction 1 up, -1 down) and the pad is kept clear on that side.
proc dls_latch::gate_via {u y direction} {
    square mcon $u $y 0.17
    side_rect m1 [expr {$u - 0.16}] [expr {$y - $direction * 0.115}] \
        [expr {$u + 0.16}] [expr {$y + $direction * 0.26}]
    set via_y [expr {$y + $direction * 0.1}]
    square m2 $u $via_y 0.32
    square via1 $u $via_y 0.26
    return $via_y
}

proc dls_latch::place {cell u y} {
    variable side
    layout::place $cell [at $u] $y [expr {$side < 0 ? "h" : ""}]
}

# device cells from the kit generators

proc dls_latch::device_cell {type w l fingers} {
    return [layout::device_cell dls_latch_${type}_w${w}_l${l}_f${fingers} ${type}_01v8 \
        [dict create w $w l $l nf $fingers viagate 0]]
}

# Offsets of the kit's drawing of a fingered transistor with w = 0.42: finger pitch, gate
# contacts (the first finger's below, then alternating), guard ring centre lines. Fingers
# shorter than 0.185 um are drawn at the pitch of 0.185 um.
proc dls_latch::mos_pins {type l fingers} {
    set pitch [expr {max($l, 0.185) + 0.29}]
    if {$type eq "nfet"} {
        set contact_y 0.485
        set ring_y 0.995
    } else {
        set contact_y 0.53
        set ring_y 1.04
    }
    return [dict create \
        pitch $pitch \
        contact_y $contact_y \
        ring_x [expr {$fingers / 2.0 * $pitch + 0.57}] \
        ring_y $ring_y]
}

proc dls_latch::diffusion {center pitch fingers index} {
    return [expr {$center + ($index - $fingers / 2.0) * $pitch}]
}

proc dls_latch::gate {center pitch fingers index} {
    return [expr {$center + ($index - ($fingers + 1) / 2.0) * $pitch}]
}

# li bars over the gate contacts of a row whose gates, sources and ring are one net, with
# the sources strapped to the bar on the given side
proc dls_latch::strap_row {center y pins fingers sources direction} {
    dict with pins {}
    foreach bar_y [list $contact_y [expr {-$contact_y}]] {
        horizontal li [expr {$y + $bar_y}] [expr {$center - $ring_x}] [expr {$center + $ring_x}] 0.17
    }
    foreach index $sources {
        set u [diffusion $center $pitch $fingers $index]
        vertical li $u $y [expr {$y + $direction * $contact_y}] 0.17
    }
}

# one side of the latch

proc dls_latch::draw_side {side_sign enable_net} {
    variable side $side_sign
    variable blocks
    variable holder_rows
    variable holder_pitch
    variable za_y
    variable enable_column
    variable hold_column
    variable tracks

    foreach {name type w l fingers center row_y} $blocks {
        dict set cells $name [device_cell $type $w $l $fingers]
        dict set centers $name $center
        dict set rows $name $row_y
        dict set pins $name [mos_pins $type $l $fingers]
    }
    load dls_latch
    set track_y [dict create {*}$tracks]
    set ra_track [dict get $track_y ra]
    set enable_track [dict get $track_y $enable_net]

    # footer: sources, gates and well on a, drains on za
    set center [dict get $centers footer]
    set y [dict get $rows footer]
    set footer [dict get $pins footer]
    dict with footer {}
    place [dict get $cells footer] $center $y
    strap_row $center $y $footer 10 {0 1 3 5 7 9 10} 1
    foreach index {2 4 6 8} {
        vertical m1 [diffusion $center $pitch 10 $index] $y $za_y 0.23
    }
    set za_start [diffusion $center $pitch 10 2]
    set a_tap_u [expr {$center + $ring_x - 0.3}]
    set a_y [expr {$y + $ring_y}]
    via mcon $a_tap_u $a_y
    via via1 $a_tap_u $a_y

    # hold switch and its matching enable switch, well on ka
    set center [dict get $centers switch]
    set y [dict get $rows switch]
    set switch [dict get $pins switch]
    dict with switch {}
    place [dict get $cells switch] $center $y
    foreach index {0 2} ring_u [list [expr {$center - $ring_x}] [expr {$center + $ring_x}]] {
        set u [diffusion $center $pitch 2 $index]
        side_rect li $u [expr {$y - 0.23}] $ring_u [expr {$y + 0.23}]
    }
    via via1 $center $y
    vertical m2 $center $y $a_y 0.2
    horizontal m2 $a_y $a_tap_u $center 0.2

    set ra_u [gate $center $pitch 2 1]
    set ra_via [gate_via $ra_u [expr {$y - $contact_y}] -1]
    vertical m2 $ra_u $ra_via $ra_track 0.2
    via via2 $ra_u $ra_track

    set enable_u [gate $center $pitch 2 2]
    set enable_y [expr {$y + $contact_y}]
    square mcon $enable_u $enable_y 0.17
    horizontal m1 $enable_y [expr {$enable_u - 0.145}] $enable_column 0.23
    via via1 $enable_column $enable_y
    set enable_top $enable_y

    set ka_u [expr {$center + $ring_x}]
    via mcon $ka_u $y
    horizontal m1 $y $ka_u $hold_column 0.23
    via via1 $hold_column $y
    set ka_top $y

    # footer switch, enable switch and the G4 load stack, sharing vss in the middle
    set center [dict get $centers stack]
    set y [dict get $rows stack]
    set stack [dict get $pins stack]
    dict with stack {}
    place [dict get $cells stack] $center $y
    set za_end [diffusion $center $pitch 6 0]
    vertical m1 $za_end $y $za_y 0.23
    horizontal m1 $za_y [expr {$za_start - 0.115}] [expr {$za_end + 0.115}] 0.23

    # ra passes straight down from the hold switch gate to this one
    set u [gate $center $pitch 6 1]
    gate_via $u [expr {$y - $contact_y}] -1

    set u [gate $center $pitch 6 2]
    set gate_y [expr {$y + $contact_y}]
    square mcon $u $gate_y 0.17
    horizontal m1 $gate_y [expr {$u - 0.145}] $enable_column 0.23
    via via1 $enable_column $gate_y

    set u [diffusion $center $pitch 6 2]
    set ring_bottom [expr {$y - $ring_y}]
    vertical m1 $u $y $ring_bottom 0.23
    via mcon $u $ring_bottom
    layout::riser [at $u] $ring_bottom [dict get $track_y vss]

    set ka_end [diffusion $center $pitch 6 6]
    horizontal li [expr {$y + $contact_y}] [expr {[gate $center $pitch 6 4] - 0.165}] [expr {$ka_end + 0.085}] 0.17
    horizontal li [expr {$y - $contact_y}] [expr {[gate $center $pitch 6 3] - 0.165}] [expr {$ka_end + 0.085}] 0.17
    vertical li $ka_end [expr {$y - $contact_y}] [expr {$y + $contact_y}] 0.17
    horizontal m1 $y $ka_end $hold_column 0.23
    via via1 $hold_column $y

    # holders: gates, sources and well on vdd, drains on ka
    set center [dict get $centers holder]
    set top_row [dict get $rows holder]
    set holder [dict get $pins holder]
    dict with holder {}
    set sources {0 1 3 5 7 9 11 13 15 17 19 20}
    set drains {2 4 6 8 10 12 14 16 18}
    for {set row 0} {$row < $holder_rows} {incr row} {
        set y [expr {$top_row - $row * $holder_pitch}]
        place [dict get $cells holder] $center $y
        strap_row $center $y $holder 20 $sources -1
        set rail_y [expr {$y + $ring_y}]
        foreach index $drains {
            vertical m1 [diffusion $center $pitch 20 $index] $y $rail_y 0.23
        }
        horizontal m1 $rail_y [expr {[diffusion $center $pitch 20 2] - 0.115}] $hold_column 0.23
        via via1 $hold_column $rail_y
    }
    set ka_bottom $rail_y

    set vdd_u [expr {$center - $ring_x + 0.45}]
    set vdd_y [expr {$top_row + $ring_y}]
    via mcon $vdd_u $vdd_y
    layout::riser [at $vdd_u] $vdd_y [dict get $track_y vdd]

    # columns on metal 2
    vertical m2 $enable_column $enable_top $enable_track 0.2
    via via2 $enable_column $enable_track
    vertical m2 $hold_column $ka_top $ka_bottom 0.2

    return [dict create ra_u $ra_u a_u $a_tap_u a_y $a_y]
}

proc dls_latch::draw {} {
    variable tracks
    variable track_width
    variable edge
    variable enable_column

    load dls_latch
    set side_a [draw_side -1 vdd]
    draw_side 1 en
    load dls_latch
    dict with side_a {}

    # channel tracks
    set track_y [dict create {*}$tracks]
    set half [expr {$track_width / 2.0}]
    foreach {name left right} [list \
            vss [expr {-$edge}] $edge \
            vdd [expr {-$edge}] $edge \
            ra [expr {-$edge}] [expr {0.2 - $ra_u}] \
            rb [expr {$ra_u - 0.2}] $edge \
            en [expr {$enable_column - 0.2}] $edge] {
        set y [dict get $track_y [string map {rb ra} $name]]
        rect m3 $left [expr {$y - $half}] $right [expr {$y + $half}]
    }

    set port_x [expr {$edge - 0.15}]
    label_port ra m3 [expr {-$port_x}] [dict get $track_y ra] 1
    label_port rb m3 $port_x [dict get $track_y ra] 2
    label_port en m3 $port_x [dict get $track_y en] 3
    label_port a m2 [expr {-$a_u}] $a_y 4
    label_port b m2 $a_u $a_y 5
    label_port vdd m3 [expr {-$port_x}] [dict get $track_y vdd] 6
    label_port vss m3 [expr {-$port_x}] [dict get $track_y vss] 7
}

# main part, skipped when a macro script sources this file

if {![info exists layout_library]} {
    dls_latch::draw
    layout::write_gds dls_latch
    quit -noprompt
}
