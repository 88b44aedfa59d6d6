# the model bench: block figures at the corner as the model's parameters, the model's period
# in Icarus, and the extracted macro's own period, each range
#   tclsh tools/model.tcl            period_error_pct of each range, model against the macro
#   tclsh tools/model.tcl --record   the model's figures alone, for the records outside CI
source [file join [file dirname [file normalize [info script]]] macro_point.tcl]

set root $macro_point::root

proc stop {message} {
    puts stderr "Error: $message"
    exit 1
}

set record 0
foreach word $argv {
    if {$word eq "--record"} {
        set record 1
    } else {
        stop "unexpected argument $word"
    }
}

if {[catch {measure::check_environment {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD PDK_ROOT}} message]} {
    stop $message
}
if {[catch {measure::bench_supply} supply]} {
    stop $supply
}
foreach tool {ngspice iverilog vvp} {
    if {[auto_execok $tool] eq {}} {
        stop "$tool is not installed"
    }
}
set folder $env(SIGNOFF_DIR)
file mkdir $folder

proc require {values names source} {
    foreach name $names {
        if {![dict exists $values $name]} {
            stop "$source gave no $name"
        }
    }
}

# one ngspice run, stopped on any failure
proc run_ngspice {place {may_fail {}}} {
    if {[catch {macro_point::run_deck $place $may_fail} values]} {
        stop $values
    }
    return $values
}

# a plain deck of benches/, assembled on the bench's own header and netlist
# Its title line and its include of the standard cells are replaced, as the sign-off tool does
# for a deck, and so are the parameter lines named in replace.
proc run_plain_deck {name {tag {}} {replace {}} {may_fail {}}} {
    global env root folder supply
    set place [file join $folder $name$tag]
    file mkdir $place
    set cells [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set lines [split [measure::read_text [file join $root benches $name.spice]] \n]
    set deck [open [file join $place run.sp] w]
    puts $deck "[lindex $lines 0], for the model bench"
    puts $deck ".include $env(SIGNOFF_HEADER)"
    puts $deck ".param vdd=$supply"
    puts $deck ".include $env(SIGNOFF_NETLIST)"
    puts $deck ".include $cells"
    set missing [dict keys $replace]
    foreach line [lrange $lines 1 end] {
        if {[string match -nocase ".include*sky130_fd_sc_hd.spice" [string trim $line]]} {
            continue
        }
        if {[regexp {^\.param (\w+) = } $line -> key] && [dict exists $replace $key]} {
            set line ".param $key = [dict get $replace $key]"
            set missing [lsearch -all -inline -not -exact $missing $key]
        }
        puts $deck $line
    }
    close $deck
    if {[llength $missing]} {
        stop "benches/$name.spice has no .param line for [join $missing {, }]"
    }
    return [run_ngspice $place $may_fail]
}

# loop delay of each edge, on the macro
set delay [run_plain_deck loop_delay {} {} {own_a cross_a sense_a other_a out_a own_b cross_b sense_b other_b out_b}]
foreach name {gmin abstol} {
    puts [measure::line $name [dict get $delay $name]]
}
require $delay {vdlsl_v half_period_low_s half_period_high_s loop_fall_low_s loop_rise_low_s loop_fall_high_s
    loop_rise_high_s} loop_delay

# capacitance of the bank and of each node on the macro, each range read at its own frequency
# The node's charge follows its voltage over a half-period, so each range is read at the
# oscillation's frequency in the loop-delay run.
set capacitance [dict create]
foreach range {low high} {
    set frequency [format %.3g [expr {0.5 / [dict get $delay half_period_${range}_s]}]]
    set figures [run_plain_deck node_capacitance _$range [dict create read_hz $frequency]]
    require $figures [list c_${range}_ff cp_a_${range}_ff cp_b_${range}_ff read_freq_hz] node_capacitance
    foreach name [list c_${range}_ff cp_a_${range}_ff cp_b_${range}_ff] {
        dict set capacitance $name [dict get $figures $name]
    }
    puts [measure::line read_${range}_hz [dict get $figures read_freq_hz]]
}

# levels and discharge current of each side, on the macro
# Each run forces one node and lets the other hold, with the output latch overridden. The timeline is stretched by the macro's
# high-range half-period over its 0.05 s at typical, so the ramps keep the same share of the
# node's own slope at every corner. The stretch is rounded to two digits, because ngspice
# substitutes the stop time into its run control with six.
set scale [format %.2g [expr {max(1.0, [dict get $delay half_period_high_s] / 0.05)}]]
set timeline [dict create middle 0.3 top 0.7 bottom 0.1]
foreach {name value} {settle 1.0 move 0.05 hold 0.1 ramp 4.0 average 0.1 step_limit 0.01} {
    dict set timeline $name [expr {$value * $scale}]
}
dict with timeline {
    set fall [expr {$settle + $move + $hold}]
    set rise [expr {$fall + $ramp + $hold}]
    set finish [expr {$rise + $ramp + $hold}]
}
dict set timeline fall $fall
dict set timeline rise $rise
dict set timeline stop $finish

proc level_run {forced held ra rb} {
    global env root folder supply timeline finish
    set place [file join $folder levels_$forced]
    file mkdir $place
    set cells [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set fragment [measure::read_text [file join $root benches model_levels.spice]]
    set deck [open [file join $place run.sp] w]
    puts $deck "rastik model bench, discharge current of $forced and held level of $held"
    puts $deck ".include $env(SIGNOFF_HEADER)"
    puts $deck ".param vdd=$supply ra_level=$ra rb_level=$rb"
    dict for {name value} $timeline {
        puts $deck ".param $name = [format %.10g $value]"
    }
    puts $deck ".include $env(SIGNOFF_NETLIST)"
    puts $deck ".include $cells"
    puts $deck [string map [list @forced@ $forced @held@ $held] $fragment]
    puts $deck ".end"
    close $deck
    run_ngspice $place
    if {[catch {measure::read_raw [file join $place levels.raw] [list v(xmacro.$forced) v(xmacro.$held) i(vforce)]} trace]} {
        stop $trace
    }
    if {[lindex [dict get $trace time] end] < $finish * (1 - 1e-9)} {
        stop "the level run of $forced ended at [lindex [dict get $trace time] end] s of $finish s"
    }
    return $trace
}

# the held node's level while it sources the other side's current, checked for settling
proc held_level {trace held} {
    global timeline
    dict with timeline {}
    set times [dict get $trace time]
    set values [dict get $trace v(xmacro.$held)]
    set level [measure::mean $times $values [expr {$settle - $average}] $settle]
    set earlier [measure::mean $times $values [expr {$settle - 3 * $average}] [expr {$settle - 2 * $average}]]
    if {abs($level - $earlier) > 0.5e-3} {
        stop [format "held level of %s still moves: %.5g V, then %.5g V" $held $earlier $level]
    }
    return $level
}

set trip [dict get $delay vdlsl_v]
set traces(a) [level_run a b 1 0]
set traces(b) [level_run b a 0 1]
set vabh(b) [held_level $traces(a) b]
set vabh(a) [held_level $traces(b) a]
set kick [expr {[dict get $capacitance c_low_ff] / ([dict get $capacitance c_low_ff] + 0.5 * ([dict get $capacitance cp_a_low_ff] + [dict get $capacitance cp_b_low_ff]))}]
foreach side {a b} {
    set start [expr {$vabh($side) + $kick * ($vabh($side) - $trip)}]
    if {$vabh($side) <= $trip} {
        stop [format "held level of %s, %.4g V, is not above the trip, %.4g V" $side $vabh($side) $trip]
    }
    dict with timeline {
        set code [catch {measure::swing_current [dict get $traces($side) time] [dict get $traces($side) v(xmacro.$side)] \
            [dict get $traces($side) i(vforce)] $fall $rise $ramp $top $bottom $trip $start} current($side)]
    }
    if {$code} {
        stop "discharge current of $side: $current($side)"
    }
}

# model parameters
# The toggle started by a makes OUT fall and the one started by b makes it rise.
set parameters [dict create \
    i_dls_a $current(a) \
    i_dls_b $current(b) \
    v_abh_a $vabh(a) \
    v_abh_b $vabh(b) \
    v_dlsl_a $trip \
    v_dlsl_b $trip]
foreach range {low high} {
    dict set parameters c_$range [expr {1e-15 * [dict get $capacitance c_${range}_ff]}]
    foreach side {a b} {
        dict set parameters cp_${side}_$range [expr {1e-15 * [dict get $capacitance cp_${side}_${range}_ff]}]
    }
    dict set parameters delay_a_$range [dict get $delay loop_fall_${range}_s]
    dict set parameters delay_b_$range [dict get $delay loop_rise_${range}_s]
}
dict for {name value} $parameters {
    puts [measure::line $name $value]
}

# the model in Icarus, each range
set sources [list [file join $root model rastik.sv] [file join $root model rastik_period.sv]]
foreach {range level} {low 0 high 1} {
    set place [file join $folder model_$range]
    file mkdir $place
    set overrides {}
    dict for {name value} $parameters {
        lappend overrides -Prastik_period.$name=[format %.9g $value]
    }
    lappend overrides -Prastik_period.range_level=$level
    set binary [file join $place run.vvp]
    set log [file join $place run.log]
    if {[catch {exec iverilog -g2012 -o $binary {*}$overrides {*}$sources > $log 2>@1} message]} {
        stop "iverilog failed in the $range range, see $log"
    }
    if {[catch {exec vvp -n $binary >> $log 2>@1} message]} {
        stop "the model failed in the $range range, see $log"
    }
    if {[catch {macro_point::figures [measure::read_text $log] $log} values]} {
        stop $values
    }
    require $values {period_s first_edge_s duty_pct} $log
    set model($range) $values
    puts [measure::line model_period_${range}_s [dict get $values period_s]]
    puts [measure::line model_duty_${range}_pct [dict get $values duty_pct]]
    puts [measure::line model_first_edge_${range}_s [dict get $values first_edge_s]]
}
set model_ratio [expr {[dict get $model(low) period_s] / [dict get $model(high) period_s]}]
puts [measure::line model_range_ratio $model_ratio]
if {$record} {
    exit 0
}

# the macro on the same netlist, each range
foreach {range level} {low 0 high 1} {
    set place [file join $folder macro_$range]
    macro_point::write_deck $place "rastik model bench, the macro in the $range range" $supply $level
    if {[catch {exec {*}[macro_point::command $place]} message]} {
        stop "ngspice failed for the macro in the $range range: [string range $message 0 200], see [file join $place run.log]"
    }
    if {[catch {macro_point::tolerances $place} tolerances]} {
        stop $tolerances
    }
    if {[catch {
        set trace [measure::read_raw [file join $place point.raw] {v(enable) v(out) i(vdd_macro)}]
        measure::oscillation $trace $supply v(out) i(vdd_macro) v(enable)
    } macro($range)]} {
        stop "the macro in the $range range: $macro($range)"
    }
    puts [measure::line macro_period_${range}_s [dict get $macro($range) period_s]]
    puts [measure::line macro_first_edge_${range}_s \
        [expr {[dict get $macro($range) first_edge_periods] * [dict get $macro($range) period_s]}]]
}

# figures, the low range first
foreach range {low high} {
    set model_period [dict get $model($range) period_s]
    set macro_period [dict get $macro($range) period_s]
    puts [measure::line period_error_pct [expr {100.0 * abs($model_period - $macro_period) / $macro_period}]]
}
