# low-range period of one mismatch sample through the two-sided period equation
#   T = C (dV_a + dV_b) (1/I_a + 1/I_b) + t_a (1 + I_a/I_b) + t_b (1 + I_b/I_a)
source [file join [file dirname [file normalize [info script]]] measure.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]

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

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
    if {![info exists env($name)]} {
        stop "$name is not set"
    }
}
set cells [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]

# forced levels and timeline, in V and s
# The ramps run at a tenth of the oscillator's slope at typical. The sensor output lags the
# input by about 3 mV per V/s, so this reads the trip about 0.3 mV under its static level.
set low 0.2
set top 0.5
set bottom 0.1
set held 0.35
set settle 1.0
set move 0.05
set ramp 4.0
set hold 0.1
set average 0.1

# sensor output level at which the output latch reacts
set sense_level 0.2

set level_end_a $settle
set park_a [expr {$level_end_a + $move}]
set fall_a [expr {$park_a + $move}]
set rise_a [expr {$fall_a + $ramp + $hold}]
set swap [expr {$rise_a + $ramp + $hold}]
set level_end_b [expr {$swap + $move + $settle}]
set park_b [expr {$level_end_b + $move}]
set fall_b [expr {$park_b + $move}]
set rise_b [expr {$fall_b + $ramp + $hold}]
set finish [expr {$rise_b + $ramp + $hold}]

# deck
set folder $env(SIGNOFF_DIR)
file mkdir $folder
set deck [open [file join $folder run.sp] w]
puts $deck "rastik mismatch sample, latch levels, sensor trips and bank capacitance"
puts $deck ".include $env(SIGNOFF_HEADER)"
puts $deck ".include $env(SIGNOFF_NETLIST)"
puts $deck ".include $cells"
foreach name {low top bottom held move ramp swap level_end_a park_a fall_a rise_a level_end_b park_b fall_b rise_b} {
    puts $deck ".param $name = [format %.6g [set $name]]"
}
puts $deck ".param stop = [format %.6g $finish]"
puts $deck ".param step_limit = 10m"
puts $deck [read_text [file join $root benches mismatch_sample.spice]]
puts $deck ".end"
close $deck

# run
if {[catch {exec sh -c "cd '$folder' && ngspice -b run.sp > run.log 2>&1"} message]} {
    stop "ngspice failed in $folder: [string range $message 0 200]"
}
set log [file join $folder run.log]
set options [dict create]
foreach line [split [read_text $log] \n] {
    if {[regexp -nocase {^\s*error\M} $line] || [string match -nocase "*timestep too small*" $line]} {
        stop "ngspice reported '[string trim $line]', see $log"
    }
    if {[regexp {^([a-z_]+) = (.*)$} $line -> name value]} {
        if {![string is double -strict $value]} {
            stop "unparsed line in $log: $line"
        }
        dict set options $name $value
    }
}
foreach name {gmin abstol} {
    if {![dict exists $options $name]} {
        stop "the deck printed no $name"
    }
    puts [measure::line $name [dict get $options $name]]
}

if {[catch {measure::read_raw [file join $folder sample.raw] {v(a) v(b) v(sa) v(sb) i(vforce_a) i(vforce_b)}} trace]} {
    stop $trace
}
set times [dict get $trace time]
if {[lindex $times end] < $finish * (1 - 1e-9)} {
    stop "the transient ended at [lindex $times end] s of $finish s"
}

# helpers on the trace
proc value_at {times values time} {
    set index [lsearch -sorted -real -bisect $times $time]
    if {$index < 0} {
        return [lindex $values 0]
    }
    if {$index >= [llength $times] - 1} {
        return [lindex $values end]
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

proc first_rise {times values level start end} {
    set last_time {}
    foreach time $times value $values {
        if {$time < $start} {
            set last_time $time
            set last_value $value
            continue
        }
        if {$time > $end} {
            break
        }
        if {$last_time ne {} && $last_value < $level && $value >= $level} {
            return [expr {$last_time + ($level - $last_value) * ($time - $last_time) / ($value - $last_value)}]
        }
        set last_time $time
        set last_value $value
    }
    return {}
}

proc charge {times values start end} {
    expr {[measure::mean $times $values $start $end] * ($end - $start)}
}

# one discharging side against the held other side
proc side {trace name other level_end fall rise end} {
    global average sense_level
    set times [dict get $trace time]
    set force [dict get $trace i(vforce_$name)]
    set force_other [dict get $trace i(vforce_$other)]
    set node [dict get $trace v($name)]
    set node_other [dict get $trace v($other)]

    # the force source delivers the footer current, so its branch current is negative
    set window [list [expr {$level_end - $average}] $level_end]
    set earlier [list [expr {$level_end - 3 * $average}] [expr {$level_end - 2 * $average}]]
    set current [expr {-[measure::mean $times $force {*}$window]}]
    set current_earlier [expr {-[measure::mean $times $force {*}$earlier]}]
    set vabh [measure::mean $times $node_other {*}$window]
    set vabh_earlier [measure::mean $times $node_other {*}$earlier]
    if {$current <= 0} {
        stop [format "discharge current of %s is not positive: %.4g A" $name $current]
    }
    if {abs($current - $current_earlier) > 0.01 * $current} {
        stop [format "discharge current of %s still moves: %.4g A, then %.4g A" $name $current_earlier $current]
    }
    if {abs($vabh - $vabh_earlier) > 0.5e-3} {
        stop [format "held level of %s still moves: %.5g V, then %.5g V" $other $vabh_earlier $vabh]
    }

    set crossing [first_rise $times [dict get $trace v(s$name)] $sense_level $fall $rise]
    if {$crossing eq {}} {
        stop "sensor on $name never reached $sense_level V on the falling ramp"
    }
    set trip [value_at $times $node $crossing]

    # equal windows, so a leakage into the held node cancels between fall and rise
    set swing_fall [expr {[value_at $times $node $fall] - [value_at $times $node $rise]}]
    set swing_rise [expr {[value_at $times $node $end] - [value_at $times $node $rise]}]
    set charge_fall [expr {-[charge $times $force_other $fall $rise]}]
    set charge_rise [expr {-[charge $times $force_other $rise $end]}]
    set capacitance [expr {($charge_fall - $charge_rise) / ($swing_fall + $swing_rise)}]

    return [dict create current $current vabh $vabh trip $trip capacitance $capacitance]
}

set a [side $trace a b $level_end_a $fall_a $rise_a $swap]
set b [side $trace b a $level_end_b $fall_b $rise_b $finish]

# figures
set current_a [dict get $a current]
set current_b [dict get $b current]
set vabh_a [dict get $b vabh]
set vabh_b [dict get $a vabh]
set trip_a [dict get $a trip]
set trip_b [dict get $b trip]
set swing_a [expr {$vabh_a - $trip_a}]
set swing_b [expr {$vabh_b - $trip_b}]
set capacitance [expr {0.5 * ([dict get $a capacitance] + [dict get $b capacitance])}]

puts [measure::line idls_a_pa [expr {$current_a * 1e12}]]
puts [measure::line idls_b_pa [expr {$current_b * 1e12}]]
puts [measure::line vabh_a_v $vabh_a]
puts [measure::line vabh_b_v $vabh_b]
puts [measure::line vdlsl_a_v $trip_a]
puts [measure::line vdlsl_b_v $trip_b]
puts [measure::line dv_a_v $swing_a]
puts [measure::line dv_b_v $swing_b]
puts [measure::line cab_low_pf [expr {$capacitance * 1e12}]]

if {$swing_a <= 0 || $swing_b <= 0} {
    stop [format "held level not above the trip level, dV_a = %.4g V and dV_b = %.4g V" $swing_a $swing_b]
}
if {$capacitance <= 0} {
    stop [format "a-b capacitance is not positive: %.4g F" $capacitance]
}

# No bench measures the loop delays yet, so both are zero and the period is the ramp time alone.
set delay_a 0
set delay_b 0
set period [expr {$capacitance * ($swing_a + $swing_b) * (1.0 / $current_a + 1.0 / $current_b)
                  + $delay_a * (1 + $current_a / $current_b) + $delay_b * (1 + $current_b / $current_a)}]
puts [measure::line delay_a_s $delay_a]
puts [measure::line delay_b_s $delay_b]
puts [measure::line period_s $period]
