# low-range period of one mismatch sample through the two-sided period equation
#   T = C (dV_a + dV_b) (1/I_a + 1/I_b) + t_a (1 + I_a/I_b) + t_b (1 + I_b/I_a)
# The levels, I_DLS and C come from the level deck, and t_a and t_b from a chain of the same
# sample's blocks in a second deck.
source [file join [file dirname [file normalize [info script]]] measure.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]

proc stop {message} {
    puts stderr "Error: $message"
    exit 1
}

if {[catch {measure::check_environment {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT}} message]} {
    stop $message
}
if {[catch {measure::bench_supply} supply]} {
    stop $supply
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

# mismatch probes of the blocks that both decks hold
# Every device of these blocks prints its threshold shift or its capacitance in both decks,
# and the chain is used only where each value is the same as in the level deck.
proc netlist_lines {path} {
    set lines {}
    foreach line [split [measure::read_text $path] \n] {
        set line [string tolower [string trim $line]]
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } elseif {$line ne {} && [string index $line 0] ne "*"} {
            lappend lines $line
        }
    }
    return $lines
}

proc mismatch_probes {netlist bench} {
    set devices [dict create]
    set name {}
    foreach line [netlist_lines $netlist] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq ".subckt"} {
            set name [lindex $words 1]
            dict set devices $name {}
        } elseif {[lindex $words 0] eq ".ends"} {
            set name {}
        } elseif {$name ne {} && [string index $line 0] eq "x"} {
            set model [lindex [lsearch -all -inline -not $words *=*] end]
            dict lappend devices $name [list [lindex $words 0] $model]
        }
    }

    set probes {}
    foreach line [netlist_lines $bench] {
        set words [regexp -all -inline {\S+} $line]
        set cell [lindex $words end]
        if {[string index $line 0] ne "x" || ![dict exists $devices $cell]} {
            continue
        }
        foreach device [dict get $devices $cell] {
            lassign $device instance model
            switch -glob -- $model {
                sky130_fd_pr__nfet_* - sky130_fd_pr__pfet_* {
                    lappend probes "@m.[lindex $words 0].$instance.m$model\[delvto\]"
                }
                sky130_fd_pr__cap_mim_* {
                    lappend probes "@c.[lindex $words 0].$instance.c1\[capacitance\]"
                }
                default {
                    stop "no mismatch probe for $model in $cell"
                }
            }
        }
    }
    if {![llength $probes]} {
        stop "no device of [file tail $bench] was found in $netlist"
    }
    return $probes
}

proc write_deck {path title parameters fragment probes} {
    global env cells
    set deck [open $path w]
    puts $deck $title
    puts $deck ".include $env(SIGNOFF_HEADER)"
    puts $deck ".include $env(SIGNOFF_NETLIST)"
    puts $deck ".include $cells"
    dict for {name value} $parameters {
        puts $deck ".param $name = [format %.6g $value]"
    }
    puts $deck [measure::read_text $fragment]
    puts $deck ".control"
    foreach probe $probes {
        puts $deck "print $probe"
    }
    puts $deck ".endc"
    puts $deck ".end"
    close $deck
}

# one ngspice run, its options, and the values of its mismatch probes
proc run_deck {folder name} {
    set log [file join $folder $name.log]
    set failed [catch {exec sh -c "cd '$folder' && ngspice -b $name.sp > $name.log 2>&1"} message]
    if {[catch {measure::read_text $log} text]} {
        stop "ngspice left no log in $folder: $text"
    }
    set options [dict create]
    set probes [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error\M} $line] || [string match -nocase "*timestep too small*" $line]} {
            stop "ngspice reported '[string trim $line]', see $log"
        }
        if {[regexp {^([a-z_]+) = (.*)$} $line -> key value]} {
            if {![string is double -strict $value]} {
                stop "unparsed line in $log: $line"
            }
            dict set options $key $value
        }
        if {[regexp {^(@\S+) = (\S+)$} $line -> key value]} {
            dict set probes $key $value
        }
    }
    if {$failed} {
        stop "ngspice failed in $folder: [string range $message 0 200], see $log"
    }
    foreach key {gmin abstol} {
        if {![dict exists $options $key]} {
            stop "$name.sp printed no $key"
        }
        if {[dict get $options $key] > 1e-15} {
            stop "$name.sp runs with $key = [dict get $options $key]"
        }
    }
    return [list $options $probes]
}

# level deck
set folder $env(SIGNOFF_DIR)
file mkdir $folder
set level_fragment [file join $root benches mismatch_sample.spice]
set chain_fragment [file join $root benches mismatch_chain.spice]
set probes [mismatch_probes $env(SIGNOFF_NETLIST) $level_fragment]
set parameters [dict create]
foreach name {low top bottom held move ramp swap level_end_a park_a fall_a rise_a level_end_b park_b fall_b rise_b} {
    dict set parameters $name [set $name]
}
dict set parameters stop $finish
dict set parameters step_limit 0.01
write_deck [file join $folder run.sp] "rastik mismatch sample, latch levels, sensor trips and bank capacitance" \
    $parameters $level_fragment $probes
lassign [run_deck $folder run] options level_draws
foreach name {gmin abstol} {
    puts [measure::line $name [dict get $options $name]]
}
foreach probe $probes {
    if {![dict exists $level_draws $probe]} {
        stop "the level deck printed no $probe"
    }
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

# chain deck
# Each node is discharged by its own footer through the bank, so it falls through its trip at
# its own slope, and the footer loses drive as its gate falls, as in the macro. The first step
# limit lets the faster node move 0.2 mV a step, and a run is taken once the step is under a
# fifth of the shorter toggle; otherwise the chain runs again at a fifteenth of it.
set half_a [expr {2 * $capacitance * $swing_a / $current_a}]
set half_b [expr {2 * $capacitance * $swing_b / $current_b}]
set step [expr {0.2e-3 * $capacitance / max($current_a, $current_b)}]
set half_supply [expr {0.5 * $supply}]
set passes 0
while 1 {
    incr passes
    set budget [expr {int(4 * max($half_a, $half_b) / $step) + 2000}]
    write_deck [file join $folder chain.sp] "rastik mismatch sample, loop delays of a chain of the same blocks" \
        [dict create step_limit $step budget $budget] $chain_fragment $probes
    lassign [run_deck $folder chain] options chain_draws
    foreach probe $probes {
        if {![dict exists $chain_draws $probe]} {
            stop "the chain deck printed no $probe"
        }
        if {[dict get $chain_draws $probe] ne [dict get $level_draws $probe]} {
            stop "$probe is [dict get $level_draws $probe] in the level deck and [dict get $chain_draws $probe] in the chain deck"
        }
    }

    if {[catch {measure::read_raw [file join $folder chain.raw] {v(enable) v(a) v(b) v(ra) v(rb)}} chain]} {
        stop $chain
    }
    set times [dict get $chain time]
    set enabled [measure::crossings $times [dict get $chain v(enable)] $half_supply rise 0]
    if {![llength $enabled]} {
        stop "ENABLE never rose through $half_supply V in the chain deck"
    }

    # b falls first after ENABLE, then a
    if {[catch {measure::loop_delay $times [dict get $chain v(b)] [dict get $chain v(rb)] [dict get $chain v(ra)] \
            $trip_b $half_supply [lindex $enabled 0]} toggle_b]} {
        stop "loop delay of b: $toggle_b"
    }
    if {[catch {measure::loop_delay $times [dict get $chain v(a)] [dict get $chain v(ra)] [dict get $chain v(rb)] \
            $trip_a $half_supply [dict get $toggle_b other]} toggle_a]} {
        stop "loop delay of a: $toggle_a"
    }
    set delay_a [dict get $toggle_a delay]
    set delay_b [dict get $toggle_b delay]
    # a carried-on crossing can fall after the toggle, so the step is set by the span from the
    # earlier of the crossing and the own gate's fall to the other gate's rise
    set spans {}
    foreach toggle [list $toggle_a $toggle_b] {
        lappend spans [expr {[dict get $toggle other] - min([dict get $toggle cross], [dict get $toggle own])}]
    }
    set shortest [tcl::mathfunc::min {*}$spans]
    if {$step <= $shortest / 5} {
        break
    }
    if {$passes >= 3} {
        stop [format "the step limit did not settle in 3 chain runs (%.4g s against a toggle of %.4g s)" $step $shortest]
    }
    set step [expr {$shortest / 15}]
}

set period [expr {$capacitance * ($swing_a + $swing_b) * (1.0 / $current_a + 1.0 / $current_b)
                  + $delay_a * (1 + $current_a / $current_b) + $delay_b * (1 + $current_b / $current_a)}]
puts [measure::line delay_a_s $delay_a]
puts [measure::line delay_b_s $delay_b]
puts [measure::line delay_a_carried [dict get $toggle_a extrapolated]]
puts [measure::line delay_b_carried [dict get $toggle_b extrapolated]]
puts [measure::line period_s $period]
