source [file join [file dirname [file normalize [info script]]] .. tools measure.tcl]

if {[catch {measure::bench_supply} vdd]} {
    puts stderr "Error: $vdd"
    exit 1
}
set path [file join $env(SIGNOFF_DIR) powerup.raw]
if {[catch {measure::read_raw $path {v(vdd_macro) v(out) i(vdd_macro)}} trace]} {
    puts stderr "Error: $trace"
    exit 1
}

# the rail itself is the enable, so cycles count from its crossing of vdd/2;
# too few cycles is a figure here, judged by the row, not a failed run
try {
    set figures [measure::oscillation $trace $vdd v(out) i(vdd_macro) v(vdd_macro)]
    puts [measure::line powerup_cycles [dict get $figures full_cycles]]
    puts [measure::line powerup_first_edge_periods [dict get $figures first_edge_periods]]
} trap {MEASURE CYCLES} {message details} {
    puts [measure::line powerup_cycles [lindex [dict get $details -errorcode] 2]]
} on error {message} {
    puts stderr "Error: $message"
    exit 1
}
