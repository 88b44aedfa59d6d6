# frequency against supply, one single-thread ngspice run for each range and supply
source [file join [file dirname [file normalize [info script]]] measure.tcl]
source [file join [file dirname [file normalize [info script]]] macro_point.tcl]

set supplies {0.5 0.6 0.8 1.0 1.2 1.5 1.8}
set ranges {low 0 high 1}
set parallel 4

proc stop {message} {
    puts stderr "Error: $message"
    exit 1
}

if {[catch {measure::check_environment {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT}} message]} {
    stop $message
}

# one deck for each point
set points {}
foreach {range level} $ranges {
    foreach supply $supplies {
        set folder [file join $env(SIGNOFF_DIR) ${range}_$supply]
        macro_point::write_deck $folder "rastik supply point, $range range, $supply V" $supply $level
        lappend points [list $range $supply $folder]
    }
}

# run them, at most four at once
proc finished {channel point} {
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
    dict set results $point $status
    incr running -1
}

set running 0
set results [dict create]
set queue $points
while {[llength $queue] || $running} {
    while {$running < $parallel && [llength $queue]} {
        set point [lindex $queue 0]
        set queue [lrange $queue 1 end]
        set folder [lindex $point 2]
        set channel [open "|[macro_point::command $folder]" r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list finished $channel $point]
        incr running
    }
    vwait running
}

# measure every point; any point that failed or has too few cycles fails the bench
set failures {}
foreach point $points {
    lassign $point range supply folder
    set status [dict get $results $point]
    if {$status ne "ok"} {
        lappend failures "$range range at $supply V: $status, see [file join $folder run.log]"
        continue
    }
    if {[catch {macro_point::tolerances $folder} tolerances]} {
        lappend failures "$range range at $supply V: $tolerances"
        continue
    }
    try {
        set trace [measure::read_raw [file join $folder point.raw] {v(enable) v(out) i(vdd_macro)}]
        set figures [measure::oscillation $trace $supply v(out) i(vdd_macro) v(enable)]
        set frequency($range,$supply) [dict get $figures freq_hz]
        puts [measure::line full_cycles [dict get $figures full_cycles]]
        puts [format "%s range at %s V: %.4g Hz, %.4g pA" $range $supply $frequency($range,$supply) [dict get $figures idd_pa]]
    } trap {MEASURE CYCLES} {message details} {
        puts [measure::line full_cycles [lindex [dict get $details -errorcode] 2]]
        lappend failures "$range range at $supply V: $message"
    } on error {message} {
        lappend failures "$range range at $supply V: $message"
    }
}
if {[llength $failures]} {
    foreach failure $failures {
        puts stderr "Error: $failure"
    }
    exit 1
}
puts [join $tolerances \n]

# spread over the whole supply range, per volt, against the frequency at 0.6 V
foreach {range level} $ranges {
    set values {}
    foreach supply $supplies {
        lappend values $frequency($range,$supply)
    }
    set spread [expr {([tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]) / $frequency($range,0.6)}]
    set span [expr {[lindex $supplies end] - [lindex $supplies 0]}]
    puts [measure::line sens_pct_per_v [expr {100.0 * $spread / $span}]]
}
