# Geometry and device procedures shared by the block scripts, which import them into their
# own namespaces. Coordinates are in um and every edge is snapped to the 5 nm grid.

namespace eval layout {
    namespace export grid rect square vertical horizontal via riser place device_cell \
        bounds outline pins join_channels label_port label_box write_gds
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

proc layout::bounds {cell layer} {
    load $cell
    box -100um -100um 100um 100um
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

# Pin offsets of a fingered transistor from its cell centre, measured from the drawing:
# strip and finger x, the y of the diffusion and poly contacts, the half height of the strip
# metal, the centre lines of the tap ring and the cell outline across x.
proc layout::pins {cell type fingers} {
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
