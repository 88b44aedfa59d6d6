source [file join [file dirname [file normalize [info script]]] .. tools measure.tcl]

proc stop {message} {
    puts stderr "Error: $message"
    exit 1
}

if {[catch {measure::bench_supply} vdd]} {
    stop $vdd
}

# one run for each range, written by tools/osc.tcl
set failures {}
foreach range {low high} {
    set path [file join $env(SIGNOFF_DIR) $range point.raw]
    try {
        set trace [measure::read_raw $path {v(enable) v(out) i(vdd_macro)}]
        set figures($range) [measure::oscillation $trace $vdd v(out) i(vdd_macro) v(enable)]
        set cycles($range) [dict get $figures($range) full_cycles]

        # supply current with ENABLE low, over the last fifth of the settled preset
        set times [dict get $trace time]
        set enabled [lindex [measure::crossings $times [dict get $trace v(enable)] [expr {0.5 * $vdd}] rise 0] 0]
        set disabled($range) [expr {-1e12 * [measure::mean $times [dict get $trace i(vdd_macro)] \
            [expr {0.8 * $enabled}] [expr {0.99 * $enabled}]]}]
    } trap {MEASURE CYCLES} {message details} {
        set cycles($range) [lindex [dict get $details -errorcode] 2]
        lappend failures "$path, $range range: $message"
    } on error {message} {
        lappend failures "$path, $range range: $message"
    }
}

foreach range {low high} {
    if {[info exists cycles($range)]} {
        puts [measure::line full_cycles $cycles($range)]
    }
}
if {[llength $failures]} {
    foreach failure $failures {
        puts stderr "Error: $failure"
    }
    exit 1
}

# figures
set low $figures(low)
set high $figures(high)
set frequency_low [dict get $low freq_hz]
set frequency_high [dict get $high freq_hz]
set current_low [dict get $low idd_pa]
set current_high [dict get $high idd_pa]

puts [measure::line freq_low_hz $frequency_low]
puts [measure::line freq_high_hz $frequency_high]
puts [measure::line range_ratio [expr {$frequency_high / $frequency_low}]]
foreach name {duty_pct first_edge_periods second_edge_periods} {
    puts [measure::line $name [dict get $low $name]]
    puts [measure::line $name [dict get $high $name]]
}
puts [measure::line idd_low_pa $current_low]
puts [measure::line idd_high_pa $current_high]
puts [measure::line idd_worst_pa [expr {max($current_low, $current_high)}]]
puts [measure::line idd_disabled_pa $disabled(low)]
puts [measure::line idd_disabled_pa $disabled(high)]
