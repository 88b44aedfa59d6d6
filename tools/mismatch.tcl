# low-range period of one mismatch sample, from block runs through the two-sided period equation
#   T = C (dV_a + dV_b)(1/I_a + 1/I_b) + t_a (1 + I_a/I_b) + t_b (1 + I_b/I_a)
source [file join [file dirname [file normalize [info script]]] measure.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
set mim_density 2e-15

proc stop {message} {
    puts stderr "Error: $message"
    exit 1
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD PDK_ROOT} {
    if {![info exists env($name)]} {
        stop "$name is not set"
    }
}
set vdd $env(SIGNOFF_VDD)
set cells [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]

# low-range capacitance from the bank's unit sizes (area capacitor model)
set bank [read_text [file join $root spice range_bank.spice]]
foreach name {unit_side trim_side} {
    if {![regexp "\\.param $name = (\[0-9.\]+)" $bank -> side($name)]} {
        stop "range_bank has no .param $name"
    }
}
set capacitance [expr {$mim_density * (16 * $side(unit_side) ** 2 + 2 * $side(trim_side) ** 2)}]

# decks, inlining the run control because ngspice does not parse it from an include
proc write_deck {folder title body {control ""}} {
    global env cells root
    file mkdir $folder
    set deck [open [file join $folder run.sp] w]
    puts $deck $title
    puts $deck ".include $env(SIGNOFF_HEADER)"
    puts $deck ".include $env(SIGNOFF_NETLIST)"
    puts $deck ".include $cells"
    puts $deck $body
    puts $deck $control
    puts $deck ".end"
    close $deck
}

proc run_deck {folder} {
    if {[catch {exec sh -c "cd '$folder' && ngspice -b run.sp > run.log 2>&1"} message]} {
        stop "ngspice failed in $folder: [string range $message 0 200]"
    }
    set figures [dict create]
    foreach line [split [read_text [file join $folder run.log]] \n] {
        if {[regexp {^\s*([a-z_]+)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

set levels_folder [file join $env(SIGNOFF_DIR) levels]
set loop_folder [file join $env(SIGNOFF_DIR) loop]
write_deck $levels_folder "rastik mismatch sample, block levels" [read_text [file join $root benches mismatch_levels.spice]]
write_deck $loop_folder "rastik mismatch sample, loop delay" [read_text [file join $root benches mismatch_loop.spice]] \
    [read_text [file join $root benches run_from_preset.inc]]

# levels
set levels [run_deck $levels_folder]
foreach name {current_a current_b held_a_v held_b_v trip_a_v trip_b_v} {
    if {![dict exists $levels $name]} {
        stop "levels deck printed no $name, see [file join $levels_folder run.log]"
    }
    set $name [dict get $levels $name]
}
if {$current_a <= 0 || $current_b <= 0} {
    stop "discharge current not positive: $current_a, $current_b"
}
set swing_a [expr {$held_a_v - $trip_a_v}]
set swing_b [expr {$held_b_v - $trip_b_v}]
if {$swing_a <= 0 || $swing_b <= 0} {
    stop "held level under the trip level: $swing_a, $swing_b"
}

# loop delay of each side: time the node spends under its own trip level
run_deck $loop_folder
set trace [measure::read_raw [file join $loop_folder loop.raw] {v(enable) v(a) v(b)}]
proc time_under {times values level} {
    set spans {}
    set start {}
    for {set index 1} {$index < [llength $times]} {incr index} {
        set before [lindex $values [expr {$index - 1}]]
        set now [lindex $values $index]
        set t0 [lindex $times [expr {$index - 1}]]
        set t1 [lindex $times $index]
        if {$before >= $level && $now < $level} {
            set start [expr {$t0 + ($t1 - $t0) * ($before - $level) / ($before - $now)}]
        } elseif {$before < $level && $now >= $level && $start ne ""} {
            lappend spans [expr {$t0 + ($t1 - $t0) * ($level - $before) / ($now - $before) - $start}]
            set start {}
        }
    }
    # the first span follows ENABLE, not a normal half-period
    set spans [lrange $spans 1 end]
    if {[llength $spans] < 3} {
        stop "too few threshold crossings for a loop delay ([llength $spans])"
    }
    return [expr {[tcl::mathop::+ {*}$spans] / [llength $spans]}]
}
set times [dict get $trace time]
set delay_a [time_under $times [dict get $trace v(a)] $trip_a_v]
set delay_b [time_under $times [dict get $trace v(b)] $trip_b_v]

# period equation
set period [expr {$capacitance * ($swing_a + $swing_b) * (1.0 / $current_a + 1.0 / $current_b)
                  + $delay_a * (1 + $current_a / $current_b) + $delay_b * (1 + $current_b / $current_a)}]
puts [measure::line idls_a_pa [expr {$current_a * 1e12}]]
puts [measure::line idls_b_pa [expr {$current_b * 1e12}]]
puts [measure::line vabh_a_v $held_a_v]
puts [measure::line vabh_b_v $held_b_v]
puts [measure::line vdlsl_a_v $trip_a_v]
puts [measure::line vdlsl_b_v $trip_b_v]
puts [measure::line delay_a_s $delay_a]
puts [measure::line delay_b_s $delay_b]
puts [measure::line period_s $period]
