package require Tcl 8.6

namespace eval measure {
    variable minimum_cycles 4
    variable chunk_points 20000
    variable header_keys {Title Date Command Plotname Flags {No. Variables} {No. Points} Dimensions Option Options}
    variable required_keys {Title Date Plotname Flags {No. Variables} {No. Points}}
    variable figure_names {full_cycles period_s freq_hz duty_pct first_edge_periods second_edge_periods idd_pa cycle_spread_pct}
    variable swing_bins 20
}

proc measure::fail {message {code {}}} {
    return -code error -level 2 -errorcode [list MEASURE {*}$code] $message
}

# vector names

# ngspice writes a source current as i(name) or name#branch, and a node
# voltage as v(name) or the bare node name
proc measure::vector_key {name} {
    set name [string tolower [string trim $name]]
    if {[regexp {^i\((.+)\)$} $name -> source] || [regexp {^(.+)#branch$} $name -> source]} {
        return [list i $source]
    }
    if {[regexp {^v\((.+)\)$} $name -> node]} {
        return [list v $node]
    }
    return [list v $name]
}

# raw file reading

proc measure::read_header {channel path} {
    variable header_keys
    variable required_keys

    set fields [dict create]
    set number 0
    while {1} {
        if {[gets $channel line] < 0} {
            fail "$path: the header ends before its Variables: line"
        }
        incr number
        set line [string trimright $line "\r"]
        if {$number == 1 && ![string match "Title:*" $line]} {
            fail "$path: not an ngspice raw file (line 1 is not a Title: line)"
        }
        if {$line eq "Variables:"} {
            break
        }
        if {![regexp {^([A-Za-z][A-Za-z. ]*):(.*)$} $line -> key value] || $key ni $header_keys} {
            fail "$path: garbled header line $number: [string range $line 0 79]"
        }
        if {[dict exists $fields $key] && $key ni {Command Option Options}} {
            fail "$path: header line $number repeats $key"
        }
        dict set fields $key [string trim $value]
    }

    foreach key $required_keys {
        if {![dict exists $fields $key]} {
            fail "$path: the header has no $key: line"
        }
    }
    set variables [dict get $fields {No. Variables}]
    set points [dict get $fields {No. Points}]
    if {![regexp {^[0-9]+$} $variables] || $variables < 2} {
        fail "$path: No. Variables is not a count of two or more: $variables"
    }
    if {![regexp {^[0-9]+$} $points]} {
        fail "$path: No. Points is not a count: $points"
    }
    set flags [regexp -all -inline {\S+} [string tolower [dict get $fields Flags]]]
    if {"real" ni $flags} {
        fail "$path: only real data can be measured (Flags: $flags)"
    }

    set names {}
    for {set index 0} {$index < $variables} {incr index} {
        if {[gets $channel line] < 0} {
            fail "$path: the header ends after [llength $names] of $variables variables"
        }
        incr number
        if {![regexp {^\s*([0-9]+)\s+(\S+)\s+(\S+)} $line -> given name type] || $given != $index} {
            fail "$path: garbled variable line $number: [string range $line 0 79]"
        }
        lappend names $name
    }
    if {[string tolower [lindex $names 0]] ne "time"} {
        fail "$path: the first variable is [lindex $names 0], not time"
    }

    if {[gets $channel line] < 0} {
        fail "$path: the header ends before its Binary: or Values: line"
    }
    incr number
    set line [string trimright $line "\r"]
    if {$line ni {Binary: Values:}} {
        fail "$path: line $number is neither Binary: nor Values: [string range $line 0 79]"
    }
    return [dict create points [scan $points %d] names $names form [string trimright $line :]]
}

proc measure::finite {value} {
    expr {![catch {expr {abs($value) < Inf}} inside] && $inside}
}

proc measure::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# environment variables that a bench's command needs
proc measure::check_environment {names} {
    global env
    foreach name $names {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
}

# the corner supply of a bench's post step, whose run folder must be set too
proc measure::bench_supply {} {
    global env
    check_environment {SIGNOFF_DIR SIGNOFF_VDD}
    set vdd $env(SIGNOFF_VDD)
    if {![string is double -strict $vdd] || ![finite $vdd] || $vdd <= 0} {
        error "SIGNOFF_VDD must be a positive number of volts, not $vdd"
    }
    return $vdd
}

proc measure::read_binary {channel path points names columns} {
    variable chunk_points

    set count [llength $names]
    set data [read $channel]
    set size [expr {$points * $count * 8}]
    set length [string length $data]
    if {$length < $size} {
        fail "$path: truncated, the binary data holds [expr {$length / ($count * 8)}] of $points points"
    }
    # a second plot written with appendwrite may follow
    if {$length > $size && [string range $data $size [expr {$size + 5}]] ne "Title:"} {
        fail "$path: [expr {$length - $size}] bytes follow the last point"
    }

    # the loop is generated so that its body is compiled, because a foreach
    # body held in a variable runs several times slower on long traces
    set loop_variables {}
    for {set column 0} {$column < $count} {incr column} {
        lappend loop_variables value$column
    }
    set initial {}
    set appends {}
    set results {}
    foreach column $columns {
        append initial "set data$column {}\n"
        append appends "lappend data$column \$value$column\n"
        append results " $column \$data$column"
    }
    set reader [list {data points count chunk_points} [string map [list @VARIABLES@ $loop_variables @INITIAL@ $initial @APPENDS@ $appends @RESULTS@ $results] {
        @INITIAL@
        for {set first 0} {$first < $points} {incr first $chunk_points} {
            set chunk [expr {min($chunk_points, $points - $first)}]
            binary scan $data @[expr {$first * $count * 8}]q[expr {$chunk * $count}] values
            foreach {@VARIABLES@} $values {
                @APPENDS@
            }
        }
        dict create @RESULTS@
    }]]
    return [apply $reader $data $points $count $chunk_points]
}

proc measure::read_ascii {channel path points names columns} {
    set text [read $channel]
    set next [string first "\nTitle:" $text]
    if {$next >= 0} {
        set text [string range $text 0 $next]
    }
    set words [regexp -all -inline {\S+} $text]
    set count [llength $names]
    set size [expr {$points * ($count + 1)}]
    if {[llength $words] < $size} {
        fail "$path: truncated, the values hold [expr {[llength $words] / ($count + 1)}] of $points points"
    }
    if {[llength $words] > $size} {
        fail "$path: [expr {[llength $words] - $size}] words follow the last point"
    }

    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    foreach column $columns {
        set data$column {}
    }
    set position 0
    for {set point 0} {$point < $points} {incr point} {
        set index [lindex $words $position]
        if {![regexp {^[0-9]+$} $index] || [scan $index %d] != $point} {
            fail "$path: point $point is numbered $index"
        }
        incr position
        for {set column 0} {$column < $count} {incr column} {
            set value [lindex $words $position]
            if {![regexp $number $value]} {
                fail "$path: point $point of [lindex $names $column] is not a number: $value"
            }
            if {$column in $columns} {
                lappend data$column [expr {double($value)}]
            }
            incr position
        }
    }

    set result [dict create]
    foreach column $columns {
        dict set result $column [set data$column]
    }
    return $result
}

# only the first plot is read, and the result maps time and each requested
# name, as given, to its list of values
proc measure::read_raw {path requested} {
    if {[catch {open $path r} channel]} {
        fail "$path: cannot be opened: $channel"
    }
    try {
        fconfigure $channel -translation binary
        set header [read_header $channel $path]
        set names [dict get $header names]
        set points [dict get $header points]
        if {$points < 2} {
            fail "$path: holds $points points, too few to measure"
        }

        set keys [lmap name $names {vector_key $name}]
        set columns [dict create time 0]
        foreach name $requested {
            set column [lsearch -exact $keys [vector_key $name]]
            if {$column < 0} {
                fail "$path: has no vector $name (it has [join $names {, }])"
            }
            dict set columns $name $column
        }
        set wanted [lsort -integer -unique [dict values $columns]]

        if {[dict get $header form] eq "Binary"} {
            set data [read_binary $channel $path $points $names $wanted]
        } else {
            set data [read_ascii $channel $path $points $names $wanted]
        }
    } finally {
        close $channel
    }

    foreach column $wanted {
        set point 0
        foreach value [dict get $data $column] {
            if {!($value == $value && abs($value) < Inf)} {
                fail "$path: point $point of [lindex $names $column] is $value"
            }
            incr point
        }
    }
    set times [dict get $data 0]
    set last [lindex $times 0]
    set point 0
    foreach time $times {
        if {$time < $last} {
            fail "$path: time runs backwards at point $point ($last s, then $time s)"
        }
        set last $time
        incr point
    }

    set trace [dict create]
    dict for {name column} $columns {
        dict set trace $name [dict get $data $column]
    }
    return $trace
}

# edges

# an edge is placed at the last crossing of vdd/2 before the signal reaches
# 0.7*vdd (rise) or 0.3*vdd (fall), and only after it has been beyond the
# opposite level, so ringing and runt pulses make no extra edges
proc measure::edges {times values vdd} {
    set low [expr {0.3 * $vdd}]
    set middle [expr {0.5 * $vdd}]
    set high [expr {0.7 * $vdd}]
    set state unknown
    set rise_time {}
    set fall_time {}
    set last_time [lindex $times 0]
    set last_value [lindex $values 0]
    set edges {}

    foreach time $times value $values {
        if {$last_value < $middle && $value >= $middle} {
            set rise_time [expr {$last_time + ($middle - $last_value) * ($time - $last_time) / ($value - $last_value)}]
        } elseif {$last_value > $middle && $value <= $middle} {
            set fall_time [expr {$last_time + ($middle - $last_value) * ($time - $last_time) / ($value - $last_value)}]
        }
        if {$value <= $low} {
            if {$state eq "high"} {
                lappend edges $fall_time fall
            }
            set state low
        } elseif {$value >= $high} {
            if {$state eq "low"} {
                lappend edges $rise_time rise
            }
            set state high
        }
        set last_time $time
        set last_value $value
    }
    return $edges
}

# trapezoidal mean over start to stop
proc measure::mean {times values start stop} {
    set inner 0.0
    set edge 0.0
    set last_time [lindex $times 0]
    set last_value [lindex $values 0]
    foreach time $times value $values {
        if {$time > $start && $last_time < $stop} {
            if {$last_time >= $start && $time <= $stop} {
                set inner [expr {$inner + ($last_value + $value) * ($time - $last_time)}]
            } else {
                set slope [expr {($value - $last_value) / ($time - $last_time)}]
                set from [expr {max($last_time, $start)}]
                set to [expr {min($time, $stop)}]
                set sum [expr {2.0 * $last_value + $slope * ($from + $to - 2.0 * $last_time)}]
                set edge [expr {$edge + $sum * ($to - $from)}]
            }
        } elseif {$last_time >= $stop} {
            break
        }
        set last_time $time
        set last_value $value
    }
    return [expr {0.5 * ($inner + $edge) / ($stop - $start)}]
}

# crossings of a level, linearly placed between points, after a start time
proc measure::crossings {times values level direction start} {
    set found {}
    set last_time {}
    foreach time $times value $values {
        if {$last_time ne {} && $time > $start} {
            if {($direction eq "rise" && $last_value < $level && $value >= $level)
                    || ($direction eq "fall" && $last_value > $level && $value <= $level)} {
                set crossing [expr {$last_time + ($level - $last_value) * ($time - $last_time) / ($value - $last_value)}]
                if {$crossing > $start} {
                    lappend found $crossing
                }
            }
        }
        set last_time $time
        set last_value $value
    }
    return $found
}

# loop delay of one toggle, from the node's fall through its trip before its own footer gate
# falls through half the supply, to the other gate's rise through half
# The gate edges of a toggle couple into the node, so a crossing after the own gate has
# turned is a kick and never the trip. Where the sensor of a mismatch sample fires before
# its node reaches the trip measured on the slow ramp, the crossing is placed where the
# node's last 15 mV of fall, carried on at its slope, meets the trip, and the delay is then
# negative: it is the time the toggle takes against the ramp to the trip that the period
# equation counts, so the equation still holds.
proc measure::loop_delay {times node own other trip half start} {
    set count [llength $times]
    if {$count < 2 || [llength $node] != $count || [llength $own] != $count || [llength $other] != $count} {
        fail "the node and gate traces must hold as many points as the time, at least two"
    }
    set own_falls [crossings $times $own $half fall $start]
    if {![llength $own_falls]} {
        fail "the own gate never falls through $half V after [format %.6g $start] s"
    }
    set own_time [lindex $own_falls 0]

    set lowest {}
    foreach time $times value $node {
        if {$time <= $start} {
            continue
        }
        if {$time > $own_time} {
            break
        }
        if {$lowest eq {} || $value < $lowest} {
            set lowest $value
        }
    }
    if {$lowest eq {}} {
        fail "the trace holds no point between [format %.6g $start] s and the own gate's fall"
    }

    set cross {}
    foreach crossing [crossings $times $node $trip fall $start] {
        if {$crossing <= $own_time} {
            set cross $crossing
        }
    }
    set extrapolated 0
    if {$cross eq {}} {
        set upper {}
        set lower {}
        foreach crossing [crossings $times $node [expr {$lowest + 20e-3}] fall $start] {
            if {$crossing <= $own_time} {
                set upper $crossing
            }
        }
        foreach crossing [crossings $times $node [expr {$lowest + 5e-3}] fall $start] {
            if {$crossing <= $own_time} {
                set lower $crossing
            }
        }
        if {$upper eq {} || $lower eq {} || !($lower > $upper)} {
            fail [format "the node turns at %.5g V, above its trip of %.5g V, without 20 mV of fall before its own gate falls at %.6g s" \
                $lowest $trip $own_time]
        }
        set slope [expr {15e-3 / ($lower - $upper)}]
        set cross [expr {$lower + ($lowest + 5e-3 - $trip) / $slope}]
        set extrapolated 1
    }

    set other_rises [crossings $times $other $half rise [expr {min($cross, $own_time)}]]
    if {![llength $other_rises]} {
        fail [format "the other gate never rises through %.5g V after the trip crossing at %.6g s" $half $cross]
    }
    set other_time [lindex $other_rises 0]
    set delay [expr {$other_time - $cross}]
    if {!$extrapolated && !($delay > 0)} {
        fail [format "the loop delay is not positive: %.4g s" $delay]
    }
    return [dict create cross $cross own $own_time other $other_time delay $delay extrapolated $extrapolated lowest $lowest]
}

# net discharge current of a forced node over a swing, from a falling and a rising ramp
# At one node voltage both ramps carry the same capacitive current with opposite signs, so
# their mean is the net current there. The node falls at (C + C_p) dv/dt = I(v), so the
# current that gives the same fall time over low to high is the harmonic mean of I(v).
# The source delivers the current, so its branch current is negative, and the node must
# follow each ramp within 5 mV where it is read.
proc measure::swing_current {times node force fall rise ramp top bottom low high} {
    variable swing_bins
    if {!($top > $bottom) || !($high > $low) || $low < $bottom || $high > $top || !($ramp > 0)} {
        fail "the swing from $low V to $high V is not within the ramps from $top V to $bottom V"
    }
    if {[lindex $times 0] > $fall || [lindex $times end] < $rise + $ramp} {
        fail "the trace does not hold both ramps"
    }
    set sum 0.0
    for {set index 0} {$index < $swing_bins} {incr index} {
        set lower [expr {$low + $index * ($high - $low) / $swing_bins}]
        set upper [expr {$low + ($index + 1) * ($high - $low) / $swing_bins}]
        set middle [expr {0.5 * ($lower + $upper)}]
        set windows [list \
            [expr {$fall + ($top - $upper) / ($top - $bottom) * $ramp}] [expr {$fall + ($top - $lower) / ($top - $bottom) * $ramp}] \
            [expr {$rise + ($lower - $bottom) / ($top - $bottom) * $ramp}] [expr {$rise + ($upper - $bottom) / ($top - $bottom) * $ramp}]]
        set currents {}
        foreach {start stop} $windows {
            set level [mean $times $node $start $stop]
            if {abs($level - $middle) > 5e-3} {
                fail [format "the node sits at %.4g V where the ramp is at %.4g V" $level $middle]
            }
            lappend currents [mean $times $force $start $stop]
        }
        set current [expr {-0.5 * ([lindex $currents 0] + [lindex $currents 1])}]
        if {!($current > 0) || ![finite $current]} {
            fail [format "the discharge current from %.4g V to %.4g V is not positive: %.4g A" $lower $upper $current]
        }
        set sum [expr {$sum + 1.0 / $current}]
    }
    return [expr {$swing_bins / $sum}]
}

# oscillation figures

# too few cycles raise the error code {MEASURE CYCLES n} so that the caller
# can still print n
proc measure::oscillation {trace vdd out supply enable} {
    variable minimum_cycles

    set times [dict get $trace time]
    set enabled {}
    foreach {time direction} [edges $times [dict get $trace $enable] $vdd] {
        if {$direction eq "rise"} {
            set enabled $time
            break
        }
    }
    if {$enabled eq {}} {
        fail "$enable never rises through [expr {0.5 * $vdd}] V"
    }

    # edge 1 is the first rise after enable, and edges alternate from there
    set rises {}
    set falls {}
    foreach {time direction} [edges $times [dict get $trace $out] $vdd] {
        if {$time <= $enabled} {
            continue
        }
        if {$direction eq "rise"} {
            lappend rises $time
        } elseif {[llength $rises]} {
            lappend falls $time
        }
    }
    set cycles [expr {max(0, [llength $falls] - 1)}]
    if {$cycles < $minimum_cycles} {
        fail "$out makes $cycles full cycles after $enable rises, and $minimum_cycles are needed" [list CYCLES $cycles]
    }

    set first [lindex $falls 0]
    set last [lindex $falls end]
    set span [expr {$last - $first}]
    set period [expr {$span / $cycles}]
    set high_time 0.0
    set lengths {}
    for {set index 1} {$index <= $cycles} {incr index} {
        set high_time [expr {$high_time + [lindex $falls $index] - [lindex $rises $index]}]
        lappend lengths [expr {[lindex $falls $index] - [lindex $falls [expr {$index - 1}]]}]
    }
    # ngspice reads a source that delivers current as negative
    set current [expr {-[mean $times [dict get $trace $supply] $first $last]}]

    return [dict create \
        full_cycles $cycles \
        period_s $period \
        freq_hz [expr {1.0 / $period}] \
        duty_pct [expr {100.0 * $high_time / $span}] \
        first_edge_periods [expr {([lindex $rises 0] - $enabled) / $period}] \
        second_edge_periods [expr {($first - $enabled) / $period}] \
        idd_pa [expr {1e12 * $current}] \
        cycle_spread_pct [expr {100.0 * ([tcl::mathfunc::max {*}$lengths] - [tcl::mathfunc::min {*}$lengths]) / $period}]]
}

# change of a figure from a run to its rerun at half the time step, in percent of the rerun
proc measure::step_change {coarse fine} {
    foreach value [list $coarse $fine] {
        if {![string is double -strict $value] || ![finite $value] || $value <= 0} {
            fail "a step comparison needs two positive figures, not $coarse and $fine"
        }
    }
    return [expr {100.0 * abs($coarse - $fine) / $fine}]
}

proc measure::line {name value} {
    if {[string is entier -strict $value]} {
        return "$name = $value"
    }
    return "$name = [format %.12g $value]"
}

# command line

proc measure::usage {} {
    return "usage: tclsh measure.tcl RAWFILE --vdd VOLTS --out VECTOR --supply VECTOR --enable VECTOR ?--suffix TEXT?"
}

proc measure::main {arguments} {
    variable figure_names

    set options [dict create --suffix {}]
    set path {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        if {$word in {--vdd --out --supply --enable --suffix}} {
            if {![llength $arguments]} {
                puts stderr "Error: $word needs a value\n[usage]"
                return 2
            }
            set arguments [lassign $arguments value]
            dict set options $word $value
        } elseif {[string match -* $word] || $path ne {}} {
            puts stderr "Error: unexpected argument $word\n[usage]"
            return 2
        } else {
            set path $word
        }
    }
    foreach option {--vdd --out --supply --enable} {
        if {![dict exists $options $option]} {
            puts stderr "Error: $option is missing\n[usage]"
            return 2
        }
    }
    if {$path eq {}} {
        puts stderr "Error: no raw file given\n[usage]"
        return 2
    }
    set vdd [dict get $options --vdd]
    if {![string is double -strict $vdd] || ![finite $vdd] || $vdd <= 0} {
        puts stderr "Error: --vdd must be a positive number of volts, not $vdd"
        return 2
    }
    set suffix [dict get $options --suffix]
    set out [dict get $options --out]
    set supply [dict get $options --supply]
    set enable [dict get $options --enable]

    try {
        set trace [read_raw $path [list $out $supply $enable]]
        set figures [oscillation $trace $vdd $out $supply $enable]
    } trap {MEASURE CYCLES} {message details} {
        puts [line full_cycles$suffix [lindex [dict get $details -errorcode] 2]]
        puts stderr "Error: $path: $message"
        return 1
    } on error {message} {
        puts stderr "Error: $message"
        return 1
    }
    foreach name $figure_names {
        puts [line $name$suffix [dict get $figures $name]]
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [measure::main $argv]
}
