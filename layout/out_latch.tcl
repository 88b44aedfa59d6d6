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

    # transistors, left to right: name, type, w, l, diffusion strips, gates, body
    variable transistors {
        up_a        pfet 0.42 0.25 {la ma ra}     {rb sa}    vdd
        down_a      nfet 0.42 0.15 {ka ra ka}     {sa rb}    vss
        down_a_e    nfet 0.42 0.5  {ka vss}       {vdd}      vss
        down_b_e    nfet 0.42 0.5  {vss kb}       {en}       vss
        down_b      nfet 0.42 0.15 {kb rb kb}     {ra sb}    vss
        up_b        pfet 0.42 0.25 {rb mb lb rb}  {sb ra en} vdd
    }

    # routing channels above and below the row, nearest track first
    variable channels {
        upper_nets {sa sb ra rb en vdd}
        lower_nets {la lb ka kb ra rb vss vdd}
        track_pitch 0.7
        channel_gap 0.5
    }
    variable track_width 0.3

    # port order of the schematic
    variable ports {sa upper 1 sb upper 2 ra upper 3 rb upper 4 en upper 5 vdd lower 6 vss lower 7}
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
    variable channels
    variable track_width
    variable ports

    set row [place_row out_latch out_latch [row] $channels]
    draw_tracks $row $track_width $ports
}

# main part, skipped when a macro script sources this file

if {![info exists layout_library]} {
    out_latch::draw
    layout::write_gds out_latch
    quit -noprompt
}
