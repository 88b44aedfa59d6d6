# one macro in one range at one supply, as a deck of its own, for the osc bench and the supply sweep
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval macro_point {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# The run control is written inline, because ngspice fails to parse 'stop when time' in a
# .control block of an included file. The settings give the solver tolerances (gmin, abstol
# and chgtol) and the run control's step_share and count_edges.
proc macro_point::write_deck {folder title supply level {settings {}}} {
    global env
    variable root
    set settings [dict merge {gmin 1e-15 abstol 1e-15} $settings]
    set options {}
    set controls {}
    dict for {name value} $settings {
        if {![string is double -strict $value] || $value <= 0} {
            error "deck setting $name must be a positive number, not $value"
        }
        switch -- $name {
            gmin - abstol - chgtol {
                lappend options $name=$value
            }
            step_share - count_edges {
                lappend controls "set $name = $value"
            }
            default {
                error "unknown deck setting $name"
            }
        }
    }
    set cells [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    file mkdir $folder
    set deck [open [file join $folder run.sp] w]
    puts $deck $title
    puts $deck ".include $env(SIGNOFF_HEADER)"
    puts $deck ".include $env(SIGNOFF_NETLIST)"
    puts $deck ".include $cells"
    puts $deck ".param supply=$supply range_level=$level"
    puts $deck ".option [join $options]"
    puts $deck [measure::read_text [file join $root benches supply_point.spice]]
    if {[llength $controls]} {
        puts $deck ".control\n[join $controls \n]\n.endc"
    }
    puts $deck [measure::read_text [file join $root benches run_from_preset.inc]]
    puts $deck ".end"
    close $deck
}

# the command line that runs a written deck, for exec or open
proc macro_point::command {folder} {
    return [list sh -c "cd [list $folder] && exec ngspice -b run.sp > run.log 2>&1"]
}

# the gmin, abstol and any chgtol lines that the run control echoes, from a finished run's log
proc macro_point::tolerances {folder} {
    set log [measure::read_text [file join $folder run.log]]
    set lines {}
    foreach name {gmin abstol chgtol} {
        if {[regexp -line "^$name = (\\S+)\$" $log line]} {
            lappend lines $line
        } elseif {$name ne "chgtol"} {
            error "[file join $folder run.log] does not give $name"
        }
    }
    return $lines
}

# figures printed as "name = number" in a log, each number checked
proc macro_point::figures {text source} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^([a-z][a-z_0-9]*) = (.*)$} $line -> name value]} {
            if {![string is double -strict $value] || ![measure::finite $value]} {
                error "unparsed line in $source: $line"
            }
            dict set values $name $value
        }
    }
    return $values
}

# one ngspice run of a written deck and the figures of its log, each number checked
# It fails on an error line (but for the measures in may_fail, which the deck checks itself),
# on a time step too small, on a transient operating point in place of a failed one, on a run
# at another temperature than SIGNOFF_TEMP, and on gmin or abstol above 1e-15.
proc macro_point::run_deck {folder {may_fail {}}} {
    global env
    set log [file join $folder run.log]
    set failed [catch {exec {*}[command $folder]} message]
    if {[catch {measure::read_text $log} text]} {
        error "ngspice left no log in $folder"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error: measure\s+(\w+)\s} $line -> name] && [string tolower $name] in $may_fail} {
            continue
        }
        if {[regexp -nocase {^\s*error\M} $line] || [string match -nocase "*timestep too small*" $line]
                || [string match -nocase "*warning from checkvalid*" $line]} {
            error "ngspice reported '[string trim $line]', see $log"
        }
        if {[string match "*Transient op started*" $line]} {
            error "an operating point did not converge and ngspice took a transient one, see $log"
        }
        if {[info exists env(SIGNOFF_TEMP)] && [regexp {^Doing analysis at TEMP = (\S+)} $line -> simulated]
                && abs($simulated - $env(SIGNOFF_TEMP)) > 1e-6} {
            error "$log simulated at $simulated C, not at $env(SIGNOFF_TEMP) C"
        }
    }
    if {$failed} {
        error "ngspice failed in $folder: [string range $message 0 200], see $log"
    }
    set values [figures $text $log]
    foreach name {gmin abstol} {
        if {![dict exists $values $name] || [dict get $values $name] > 1e-15} {
            error "$log does not give $name at 1e-15 or less"
        }
    }
    return $values
}

