# frequency of both ranges against supply, one single-thread ngspice run for each range and
# supply; with --point, both ranges at the bench supply alone, at each of two time steps
source [file join [file dirname [file normalize [info script]]] measure.tcl]
source [file join [file dirname [file normalize [info script]]] macro_point.tcl]

set supplies {0.5 0.6 0.8 1.0 1.2 1.5 1.8}
set ranges {low 0 high 1}
set parallel 4

# The sweep runs at the gmin and abstol of the other macro benches, one run a point. With
# --point the bench supply alone is run at gmin 1e-17 and checked against a rerun at half the
# time step. At gmin 1e-15 the junction gmin of the devices on a and b draws about half of
# I_DLS at ss and 0 C, and the period there moves by a quarter from gmin 1e-15 to 1e-17.
# An abstol under 1e-15 stalls the first steps of the transient at ss, 0.5 V, 0 C.
set sweep_tolerances {gmin 1e-15 abstol 1e-15}
set point_tolerances {gmin 1e-17 abstol 1e-15 chgtol 1e-15}

# Steps are shares of the first edge's delay, which is eight times longer in the low range, so
# the low range's shares are half the high range's to keep the output drive's edges resolved on
# a similar absolute scale. A frequency that moves by more than step_limit percent when the step
# is halved fails the point. Coarser steps read the low range 20 % fast at ff, 1.8 V, 0 C, and
# the high range 1.2 % slow at ss, 1.8 V, 0 C, and left extra OUT edges in the low range at 1.5 V
# and 1.8 V, where rb slides slowly through the output drive's trip. Such a run fails the uneven
# cycle test below.
set sweep_steps {low {fine 0.01} high {fine 0.01}}
set point_steps {low {coarse 0.00125 fine 0.000625} high {coarse 0.0025 fine 0.00125}}
set step_limit 1.0

# A point's runs stop after ten OUT edges, four full cycles, to save CI time.

# longest less shortest full cycle, in percent of the mean, above which a run is taken to hold
# an extra or a missed OUT edge
set spread_limit 10.0

proc stop {message} {
    puts stderr "Error: $message"
    exit 1
}

if {[catch {measure::check_environment {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD PDK_ROOT}} message]} {
    stop $message
}
switch -- $argv {
    {} {
        set sweep 1
        set tolerances $sweep_tolerances
        set steps $sweep_steps
        set edges {}
    }
    --point {
        set sweep 0
        set supplies [list $env(SIGNOFF_VDD)]
        set tolerances $point_tolerances
        set steps $point_steps
        set edges {count_edges 10}
        set parallel 2
    }
    default {
        stop "usage: tclsh tools/supply_sweep.tcl ?--point?"
    }
}

# one deck for each point and step
set runs {}
foreach {range level} $ranges {
    foreach supply $supplies {
        foreach {step share} [dict get $steps $range] {
            set folder [file join $env(SIGNOFF_DIR) ${range}_${supply}_$step]
            macro_point::write_deck $folder "rastik supply point, $range range, $supply V, $step step" $supply $level \
                [dict merge $tolerances $edges [list step_share $share]]
            lappend runs [list $range $supply $step $folder]
        }
    }
}

# run them, up to four at once in the sweep and two at once for a point
proc finished {channel run} {
    global running results
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status ok
    if {[catch {close $channel} message]} {
        set status "ngspice failed: [string range $message 0 200]"
    }
    dict set results $run $status
    incr running -1
}

set running 0
set results [dict create]
set queue $runs
while {[llength $queue] || $running} {
    while {$running < $parallel && [llength $queue]} {
        set run [lindex $queue 0]
        set queue [lrange $queue 1 end]
        set folder [lindex $run 3]
        set channel [open "|[macro_point::command $folder]" r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list finished $channel $run]
        incr running
    }
    vwait running
}

# measure every run; any run that failed, has too few or uneven cycles, or moves with the
# step fails the bench
set failures {}
foreach run $runs {
    lassign $run range supply step folder
    set name "$range range at $supply V, $step step"
    set status [dict get $results $run]
    if {$status ne "ok"} {
        lappend failures "$name: $status, see [file join $folder run.log]"
        continue
    }
    if {[catch {macro_point::tolerances $folder} lines]} {
        lappend failures "$name: $lines"
        continue
    }
    try {
        set trace [measure::read_raw [file join $folder point.raw] {v(enable) v(out) i(vdd_macro)}]
        set figures [measure::oscillation $trace $supply v(out) i(vdd_macro) v(enable)]
        puts [measure::line full_cycles [dict get $figures full_cycles]]
        set spread [dict get $figures cycle_spread_pct]
        if {$spread > $spread_limit} {
            error "its full cycles spread by [format %.3g $spread] % of their mean, so OUT has an extra or a missed edge"
        }
        set frequency($range,$supply,$step) [dict get $figures freq_hz]
        set current($range,$supply,$step) [dict get $figures idd_pa]
    } trap {MEASURE CYCLES} {message details} {
        puts [measure::line full_cycles [lindex [dict get $details -errorcode] 2]]
        lappend failures "$name: $message"
    } on error {message} {
        lappend failures "$name: $message"
    }
}

set worst_change {}
foreach {range level} $ranges {
    foreach supply $supplies {
        if {![info exists frequency($range,$supply,fine)]} {
            continue
        }
        set line [format "%s range at %s V: %.4g Hz, %.4g pA" $range $supply $frequency($range,$supply,fine) \
            $current($range,$supply,fine)]
        if {[dict exists $steps $range coarse]} {
            if {![info exists frequency($range,$supply,coarse)]} {
                continue
            }
            set change [measure::step_change $frequency($range,$supply,coarse) $frequency($range,$supply,fine)]
            set worst_change [expr {$worst_change eq {} ? $change : max($worst_change, $change)}]
            append line [format ", %.4g Hz at twice the step" $frequency($range,$supply,coarse)]
            if {$change > $step_limit} {
                lappend failures [format "%s range at %s V: the frequency moves by %.3g %% when the step is halved" \
                    $range $supply $change]
            }
        }
        puts $line
    }
}
if {[llength $failures]} {
    foreach failure $failures {
        puts stderr "Error: $failure"
    }
    exit 1
}
puts [join $lines \n]
if {$worst_change ne {}} {
    puts [measure::line step_change_pct $worst_change]
}

# range ratio at the bench supply, from the fine step
if {!$sweep} {
    set supply [lindex $supplies 0]
    puts [measure::line range_ratio [expr {$frequency(high,$supply,fine) / $frequency(low,$supply,fine)}]]
}

# spread over the whole supply range, per volt, against the frequency at 0.6 V
if {$sweep} {
    foreach {range level} $ranges {
        set values {}
        foreach supply $supplies {
            lappend values $frequency($range,$supply,fine)
        }
        set spread [expr {([tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]) / $frequency($range,0.6,fine)}]
        set span [expr {[lindex $supplies end] - [lindex $supplies 0]}]
        puts [measure::line sens_pct_per_v [expr {100.0 * $spread / $span}]]
    }
}
