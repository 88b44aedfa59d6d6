source [file join [file dirname [file normalize [info script]]] .. tools measure.tcl]

proc stop {message} {
    puts stderr "Error: $message"
    exit 1
}

if {[catch {measure::bench_supply} vdd]} {
    stop $vdd
}
set path [file join $env(SIGNOFF_DIR) macro_osc.raw]

if {[catch {measure::read_raw $path {v(enable) v(out) i(vdd_macro)}} trace]} {
    stop $trace
}

# The deck stops after four edges, so one full cycle is measured.
set measure::minimum_cycles 1
try {
    set figures [measure::oscillation $trace $vdd v(out) i(vdd_macro) v(enable)]
} trap {MEASURE CYCLES} {message details} {
    puts [measure::line full_cycles [lindex [dict get $details -errorcode] 2]]
    stop "$path: $message"
} on error {message} {
    stop "$path: $message"
}

puts [measure::line full_cycles [dict get $figures full_cycles]]
puts [measure::line freq_high_hz [dict get $figures freq_hz]]
foreach name {duty_pct first_edge_periods} {
    puts [measure::line $name [dict get $figures $name]]
}
puts [measure::line idd_high_pa [dict get $figures idd_pa]]
