# the osc bench: each range in a run of its own at the corner supply, one after the other
# Both ranges in one deck took the high range's toggles, eight times as many, at the
# low range's length, which at slow_cold on the drawn blocks took hours.
source [file join [file dirname [file normalize [info script]]] macro_point.tcl]

proc stop {message} {
    puts stderr "Error: $message"
    exit 1
}

if {[catch {measure::check_environment {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD PDK_ROOT}} message]} {
    stop $message
}
set supply $env(SIGNOFF_VDD)

foreach {range level} {low 0 high 1} {
    set folder [file join $env(SIGNOFF_DIR) $range]
    macro_point::write_deck $folder "rastik osc, $range range" $supply $level
    if {[catch {exec {*}[macro_point::command $folder]} message]} {
        stop "ngspice failed in the $range range: [string range $message 0 200], see [file join $folder run.log]"
    }
    if {[catch {macro_point::tolerances $folder} tolerances]} {
        stop $tolerances
    }
}
puts [join $tolerances \n]

# figures of both ranges
set post [file join $macro_point::root benches osc_post.tcl]
set channel [open "|tclsh [list $post] 2>@stderr" r]
puts -nonewline [read $channel]
if {[catch {close $channel}]} {
    exit 1
}
