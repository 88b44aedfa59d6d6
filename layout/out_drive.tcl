# Magic layout of the output drive. A macro script sets layout_library before sourcing this
# file, so that only the procedures are defined, and then calls out_drive::draw.

if {![namespace exists ::layout]} {
    source [file join [file dirname [info script]] common.tcl]
}

namespace eval out_drive {
    namespace import ::layout::*

    # transistors, left to right: name, type, w, l, diffusion strips, gates, body
    # The lower limiter sits at the left end, so that its own well is clear of the vdd well.
    variable transistors {
        limit_low   pfet 4    0.15 {lower0 vss lower0 vss lower0 vss lower0 vss lower0}
                                   {lower0 lower0 lower0 lower0 lower0 lower0 lower0 lower0} lower0
        first_n     nfet 0.42 0.15 {vss lower0 inverted}   {buffered in}       vss
        second_n    nfet 0.42 0.15 {vdd lower buffered}    {buffered inverted} vss
        bottom_n    nfet 0.42 0.15 {lower limit1_1}        {inverted}          vss
        out_n       nfet 0.42 0.15 {limit2_1 out}          {buffered}          vss
        out_p       pfet 0.42 0.25 {out vdd upper0}        {buffered buffered} vdd
        first_p     pfet 0.42 0.2  {upper0 inverted}       {in}                vdd
        second_p    pfet 0.42 0.2  {buffered upper vdd}    {inverted inverted} vdd
        feedback_p  pfet 0.42 0.2  {upper limit1_1}        {buffered}          vdd
        limit_high  pfet 4    0.15 {vdd upper0 vdd upper0 vdd} {vdd vdd vdd vdd}   vdd
    }

    # routing channels above and below the row, nearest track first
    # The nets of the long stacks take the lower tracks nearest the stacks.
    variable channels {
        upper_nets {in inverted buffered lower0 vdd}
        lower_nets {lower0 inverted buffered lower upper upper0 out limit1_1 limit2_1 vdd vss}
        track_pitch 0.7
        channel_gap 0.5
    }
    variable track_width 0.3

    # Both long stacks of 0.42/8 nfets are drawn as one array below the lower channel, four
    # fingers to a row and a row to every four devices, the short stack on top. Neighbouring
    # fingers of a row share their diffusion, so each row is four devices in series.
    variable stack_width 0.42
    variable stack_length 8
    variable stack_fingers 4
    variable stack_gap 0.8

    # The first strip sits left of every pin of the row, so that the limit2_1 riser
    # crosses no riser of a deeper track.
    variable stack_left -0.5

    # chains of the array: the net at the first strip, its side, and the rows from the top
    # Each chain ends on vss at the guard ring.
    variable chains {
        limit2_1 left  {0}
        limit1_1 right {1 2 3 4 5 6 7 8}
    }

    # port order of the schematic
    variable ports {in upper 1 out lower 2 vdd lower 3 vss lower 4}
}

proc out_drive::stack_rows {} {
    variable chains
    set rows 0
    foreach {net side chain_rows} $chains {
        incr rows [llength $chain_rows]
    }
    return $rows
}

proc out_drive::stack_cell {} {
    variable stack_width
    variable stack_length
    variable stack_fingers
    set rows [stack_rows]
    return [device_cell out_drive_stack_w${stack_width}_l${stack_length}_nf${stack_fingers}_m${rows} \
        nfet_01v8 [dict create \
        w $stack_width l $stack_length nf $stack_fingers m $rows \
        topc 1 botc 0 viagt 100]]
}

# Offsets of the array from its centre, measured from the drawing: strip x, the y of the
# diffusion and poly contacts of each row from the top, the guard ring's centre lines and
# the outline.
proc out_drive::stack_pins {cell fingers rows} {
    lassign [bounds $cell ndiffc] left bottom right top
    lassign [bounds $cell ndiffc [list $left $bottom $right [expr {$bottom + 0.6}]]] - row_bottom - row_top
    set contact [expr {$row_top - $row_bottom}]
    set row_pitch [expr {($top - $bottom - $contact) / ($rows - 1)}]
    lassign [bounds $cell polycont] poly_left poly_bottom poly_right
    lassign [bounds $cell polycont [list $left $poly_bottom $right [expr {$poly_bottom + 0.6}]]] - - - poly_top
    set gate_offset [expr {($poly_bottom + $poly_top - $row_bottom - $row_top) / 2.0}]

    set strips [lindex [layout::fingers $left $right $fingers] 0]
    set strip_ys {}
    set gate_ys {}
    for {set row [expr {$rows - 1}]} {$row >= 0} {incr row -1} {
        set y [expr {($row_bottom + $row_top) / 2.0 + $row * $row_pitch}]
        lappend strip_ys $y
        lappend gate_ys [expr {$y + $gate_offset}]
    }
    set ring [bounds $cell psubdiffcont]
    return [dict create \
        strips $strips \
        strip_ys $strip_ys \
        gate_ys $gate_ys \
        poly_left $poly_left \
        ring_left [expr {[lindex $ring 0] + 0.085}] \
        ring_right [expr {[lindex $ring 2] - 0.085}] \
        ring_top [expr {[lindex $ring 3] - 0.085}] \
        outline [outline $cell]]
}

# Draws the array with the top of its outline at top_y and its first strip at left_x, and
# returns the pins that it carries up to the lower channel as net, x and y.
proc out_drive::draw_stack {left_x top_y} {
    variable stack_fingers
    variable chains
    set cell [stack_cell]
    set pins [stack_pins $cell $stack_fingers [stack_rows]]
    dict with pins {}
    set center_x [expr {$left_x - [lindex $strips 0]}]
    set center_y [expr {$top_y - [lindex $outline 3]}]
    load out_drive
    place $cell $center_x $center_y

    set x [dict create \
        left [expr {$center_x + [lindex $strips 0]}] \
        right [expr {$center_x + [lindex $strips end]}]]
    set ring_x [dict create \
        left [expr {$center_x + $ring_left}] \
        right [expr {$center_x + $ring_right}]]
    set y [lmap value $strip_ys {expr {$center_y + $value}}]
    set risers {}

    # rows in series, turning at alternate ends
    foreach {net side chain_rows} $chains {
        lappend risers $net [dict get $x $side] [lindex $y [lindex $chain_rows 0]]
        foreach row $chain_rows next [lrange $chain_rows 1 end] {
            set side [expr {$side eq "left" ? "right" : "left"}]
            set row_y [lindex $y $row]
            if {$next eq ""} {
                horizontal li $row_y [dict get $x $side] [dict get $ring_x $side] 0.17
                break
            }
            set next_y [lindex $y $next]
            set link_x [dict get $x $side]
            via via1 $link_x $row_y $layout::row_via1_width
            via via1 $link_x $next_y $layout::row_via1_width
            vertical m2 $link_x $next_y $row_y 0.2
        }
    }

    # every gate on one bar a row, the bars joined outside the right end on metal 2
    set vdd_x [dict get $ring_x right]
    foreach gate_y $gate_ys {
        set gate_y [expr {$center_y + $gate_y}]
        horizontal m1 $gate_y [expr {$center_x + $poly_left}] [expr {$vdd_x + 0.16}] 0.23
        via via1 $vdd_x $gate_y
    }
    set gate_top [expr {$center_y + [lindex $gate_ys 0]}]
    set gate_bottom [expr {$center_y + [lindex $gate_ys end]}]
    vertical m2 $vdd_x $gate_bottom $gate_top 0.2
    lappend risers vdd $vdd_x $gate_top

    # guard ring to vss from the middle of its top side
    lappend risers vss $center_x [expr {$center_y + $ring_top}]
    return $risers
}

proc out_drive::draw {} {
    variable transistors
    variable channels
    variable track_width
    variable ports
    variable stack_left
    variable stack_gap

    set row [place_row out_drive out_drive $transistors $channels {limit1_1 limit2_1}]

    # stacks below the lower channel, carried up on metal 2
    set lower_track [dict get $row lower_track]
    set lowest [tcl::mathfunc::min {*}[dict values $lower_track]]
    set risers [draw_stack $stack_left [expr {$lowest - $stack_gap}]]
    set lower_pins [dict get $row lower_pins]
    foreach {net x y} $risers {
        set track_y [dict get $lower_track $net]
        if {$net eq "vdd"} {
            vertical m2 $x $y $track_y 0.2
            via via2 $x $track_y
        } else {
            riser $x $y $track_y $layout::row_via1_width
        }
        dict lappend lower_pins $net $x
    }
    dict set row lower_pins $lower_pins
    draw_tracks $row $track_width $ports
}

# main part, skipped when a macro script sources this file

if {![info exists layout_library]} {
    out_drive::draw
    layout::write_gds out_drive
    quit -noprompt
}
