# one macro in one range at one supply, as a deck of its own, for the osc bench and the supply sweep
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval macro_point {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# The run control is written inline, because ngspice fails to parse 'stop when time' in a
# .control block of an included file.
proc macro_point::write_deck {folder title supply level} {
    global env
    variable root
    set cells [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    file mkdir $folder
    set deck [open [file join $folder run.sp] w]
    puts $deck $title
    puts $deck ".include $env(SIGNOFF_HEADER)"
    puts $deck ".include $env(SIGNOFF_NETLIST)"
    puts $deck ".include $cells"
    puts $deck ".param supply=$supply range_level=$level"
    puts $deck [measure::read_text [file join $root benches supply_point.spice]]
    puts $deck [measure::read_text [file join $root benches run_from_preset.inc]]
    puts $deck ".end"
    close $deck
}

# the command line that runs a written deck, for exec or open
proc macro_point::command {folder} {
    return [list sh -c "cd [list $folder] && exec ngspice -b run.sp > run.log 2>&1"]
}

# the gmin and abstol lines that the run control echoes, from a finished run's log
proc macro_point::tolerances {folder} {
    set log [measure::read_text [file join $folder run.log]]
    set lines {}
    foreach name {gmin abstol} {
        if {![regexp -line "^$name = (\\S+)\$" $log line]} {
            error "[file join $folder run.log] does not give $name"
        }
        lappend lines $line
    }
    return $lines
}
