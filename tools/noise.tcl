# period jitter of both ranges from the .noise spectra of the footer and the sensor
source [file join [file dirname [file normalize [info script]]] macro_point.tcl]

proc stop {message} {
    puts stderr "Error: $message"
    exit 1
}

if {[catch {measure::check_environment {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP PDK_ROOT}} message]} {
    stop $message
}
if {[catch {measure::bench_supply} supply]} {
    stop $supply
}
set temperature $env(SIGNOFF_TEMP)
if {![string is double -strict $temperature]} {
    stop "SIGNOFF_TEMP must be a number of degrees Celsius, not $temperature"
}

# SI defining constants
set charge 1.602176634e-19
set boltzmann 1.380649e-23
set thermal_voltage [expr {$boltzmann * ($temperature + 273.15) / $charge}]

# bands, in Hz
# The lower edge is about a thousand periods of the low range at slow_cold (60 s in the osc
# bench). Flicker noise below it is drift over that span and is left out.
set band_low 1e-5
set footer_band_high 1e7
set trip_band_high 1e9
set points_per_decade 20

# sensor output level at which the output latch reacts, as in the mismatch bench
set sense_level 0.2

# decks and runs

proc write_deck {folder title parameters body} {
    global env
    file mkdir $folder
    set deck [open [file join $folder run.sp] w]
    puts $deck $title
    puts $deck ".include $env(SIGNOFF_HEADER)"
    puts $deck ".include $env(SIGNOFF_NETLIST)"
    dict for {name value} $parameters {
        puts $deck ".param $name = [format %.10g $value]"
    }
    puts $deck $body
    puts $deck ".end"
    close $deck
}

# one ngspice run, its gmin and abstol lines and its figures
proc run_deck {folder} {
    if {[catch {macro_point::run_deck $folder} values]} {
        stop $values
    }
    if {[catch {macro_point::tolerances $folder} tolerances]} {
        stop $tolerances
    }
    return [list $tolerances $values]
}

proc need {values names folder} {
    foreach name $names {
        if {![dict exists $values $name]} {
            stop "[file join $folder run.log] gives no $name"
        }
    }
}

# columns of a wrdata file, by the names of its header line
proc read_columns {path} {
    if {[catch {measure::read_text $path} text]} {
        stop "cannot read $path: $text"
    }
    set lines [split [string trim $text] \n]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    foreach line [lrange $lines 1 end] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $names]} {
            stop "$path: garbled line: [string range $line 0 79]"
        }
        foreach name $names word $words {
            if {![string is double -strict $word] || ![measure::finite $word]} {
                stop "$path: $name is not a number: $word"
            }
            dict lappend columns $name $word
        }
    }
    if {[llength [dict get $columns [lindex $names 0]]] < 2} {
        stop "$path holds fewer than two frequencies"
    }
    return $columns
}

# spectra

proc squares {values} {
    lmap value $values {expr {$value * $value}}
}

# area under one log-log segment of a density
proc segment {f1 f2 s1 s2} {
    if {$s1 <= 0 || $s2 <= 0} {
        return [expr {0.5 * ($s1 + $s2) * ($f2 - $f1)}]
    }
    set ratio [expr {$f2 / $f1}]
    set slope [expr {log($s2 / $s1) / log($ratio)}]
    if {abs($slope + 1) < 1e-9} {
        return [expr {$s1 * $f1 * log($ratio)}]
    }
    return [expr {$s1 * $f1 * (pow($ratio, $slope + 1) - 1) / ($slope + 1)}]
}

proc band_integral {frequencies densities} {
    set total 0.0
    foreach f1 [lrange $frequencies 0 end-1] f2 [lrange $frequencies 1 end] \
            s1 [lrange $densities 0 end-1] s2 [lrange $densities 1 end] {
        set total [expr {$total + [segment $f1 $f2 $s1 $s2]}]
    }
    return $total
}

# charge variance of a window of length T under a one-sided current density
#   sigma_Q^2 = integral of S_I(f) (sin(pi f T) / (pi f))^2 df
# Below 50/T the kernel is sampled at least 35 times a lobe on a log grid. Above, sin^2 is
# taken at its mean of 1/2. For a white density that tail holds 0.2 % of the total.
proc charge_variance {frequencies densities window} {
    set pi [expr {acos(-1)}]
    set low [lindex $frequencies 0]
    set high [lindex $frequencies end]
    set split [expr {min($high, 50.0 / $window)}]

    set step [expr {pow(10.0, 1.0 / 4000)}]
    set index 0
    set last [expr {[llength $frequencies] - 2}]
    set total 0.0
    set previous {}
    set frequency $low
    while {1} {
        set frequency [expr {min($frequency, $split)}]
        while {$index < $last && [lindex $frequencies $index+1] < $frequency} {
            incr index
        }
        set f1 [lindex $frequencies $index]
        set f2 [lindex $frequencies $index+1]
        set s1 [lindex $densities $index]
        set s2 [lindex $densities $index+1]
        set density [expr {$s1 * pow($s2 / $s1, log($frequency / $f1) / log($f2 / $f1))}]
        set kernel [expr {pow(sin($pi * $frequency * $window) / ($pi * $frequency), 2)}]
        set value [expr {$density * $kernel}]
        if {$previous ne {}} {
            lassign $previous last_frequency last_value
            set total [expr {$total + 0.5 * ($value + $last_value) * ($frequency - $last_frequency)}]
        }
        set previous [list $frequency $value]
        if {$frequency >= $split} {
            break
        }
        set frequency [expr {$frequency * $step}]
    }

    set tail_frequencies [list $split]
    set tail_densities [list [expr {$density / (2 * $pi * $pi * $split * $split)}]]
    foreach f $frequencies s $densities {
        if {$f > $split} {
            lappend tail_frequencies $f
            lappend tail_densities [expr {$s / (2 * $pi * $pi * $f * $f)}]
        }
    }
    if {[llength $tail_frequencies] > 1} {
        set total [expr {$total + [band_integral $tail_frequencies $tail_densities]}]
    }
    return $total
}

set folder $env(SIGNOFF_DIR)
file mkdir $folder
set benches [file join $macro_point::root benches]

# bank and node capacitance of the extracted macro, from the project's own deck
set capacitance_folder [file join $folder capacitance]
set lines [split [measure::read_text [file join $benches node_capacitance.spice]] \n]
set body [string map [list {$PDK_ROOT} $env(PDK_ROOT)] [join [lrange $lines 1 end] \n]]
write_deck $capacitance_folder "rastik noise, bank and node capacitance of the extracted macro" {} $body
lassign [run_deck $capacitance_folder] tolerances capacitances
need $capacitances {c_low_ff c_high_ff cp_a_low_ff cp_b_low_ff cp_a_high_ff cp_b_high_ff} $capacitance_folder
foreach range {low high} {
    set bank($range) [expr {1e-15 * [dict get $capacitances c_${range}_ff]}]
    set node($range) [expr {0.5e-15 * ([dict get $capacitances cp_a_${range}_ff] + [dict get $capacitances cp_b_${range}_ff])}]
    if {!($bank($range) > 0 && $node($range) > 0)} {
        stop "the $range range has C = $bank($range) F and C_p = $node($range) F"
    }
    # share of the other node's step that reaches the released node through the bank
    set carry($range) [expr {$bank($range) / ($bank($range) + $node($range))}]
}

# sensor at its trip
set trip_folder [file join $folder trip]
write_deck $trip_folder "rastik noise, sensor at its trip with the output latch as load" \
    [dict create sense_level $sense_level thermal_voltage $thermal_voltage band_low $band_low \
        band_high $trip_band_high points $points_per_decade] \
    [measure::read_text [file join $benches noise_trip.spice]]
lassign [run_deck $trip_folder] tolerances trip
need $trip {vdlsl itrip vout vra vrb} $trip_folder
set vdlsl [dict get $trip vdlsl]
set trip_current [dict get $trip itrip]
if {abs([dict get $trip vout] - $sense_level) > 0.01} {
    stop "the sensor output sits at [dict get $trip vout] V at its trip, not near $sense_level V"
}
if {[dict get $trip vra] < 0.5 * $supply || [dict get $trip vrb] > 0.5 * $supply} {
    stop "the output latch is not in the state of a falling a (ra = [dict get $trip vra] V, rb = [dict get $trip vrb] V)"
}
if {!($trip_current > 0)} {
    stop "the sensor current at its trip is not positive: $trip_current A"
}

set columns [read_columns [file join $trip_folder trip.txt]]
set frequencies [dict get $columns frequency]
set output [squares [dict get $columns onoise_spectrum]]
set model_white [squares [dict get $columns model_white]]
set shot [squares [dict get $columns shot]]
set gains [lmap out [dict get $columns onoise_spectrum] in [dict get $columns inoise_spectrum] {expr {$out / $in}}]
set gain [lindex $gains 0]

# the model's own channel noise of the sensor gives way to the shot noise
set used [lmap total $output white $model_white {expr {max($total - $white, 0.0)}}]
set model_only [lmap total $output extra $shot {expr {max($total - $extra, 0.0)}}]
set trip_variance [expr {[band_integral $frequencies $used] / ($gain * $gain)}]
set trip_model_variance [expr {[band_integral $frequencies $model_only] / ($gain * $gain)}]

# sensor bandwidth, where its gain has fallen by 3 dB
set pole {}
foreach f1 [lrange $frequencies 0 end-1] f2 [lrange $frequencies 1 end] \
        g1 [lrange $gains 0 end-1] g2 [lrange $gains 1 end] {
    set corner [expr {$gain / sqrt(2)}]
    if {$g1 >= $corner && $g2 < $corner} {
        set pole [expr {$f1 * pow($f2 / $f1, log($corner / $g1) / log($g2 / $g1))}]
        break
    }
}
if {$pole eq {}} {
    stop "the sensor gain never falls by 3 dB in the trip band"
}

# the band must hold the sensor's whole output noise
set decade [lsearch -real -sorted -bisect $frequencies [expr {$trip_band_high / 10.0 * (1 - 1e-9)}]]
set top_share [expr {[band_integral [lrange $frequencies $decade end] [lrange $used $decade end]] / ($trip_variance * $gain * $gain)}]
if {$top_share > 0.01} {
    stop [format "the top decade of the trip band holds %.3g %% of the sensor's output noise" [expr {100 * $top_share}]]
}
set trip_noise [expr {sqrt($trip_variance)}]

puts [join $tolerances \n]
foreach range {low high} {
    puts [measure::line c_${range}_ff [expr {1e15 * $bank($range)}]]
    puts [measure::line cp_${range}_ff [expr {1e15 * $node($range)}]]
}
puts [measure::line vdlsl_v $vdlsl]
puts [measure::line trip_current_pa [expr {1e12 * $trip_current}]]
puts [measure::line trip_gain $gain]
puts [measure::line trip_band_low_hz $band_low]
puts [measure::line trip_band_high_hz $trip_band_high]
puts [measure::line trip_pole_hz $pole]
puts [measure::line trip_white_to_shot_db [expr {10 * log10([lindex $model_white 0] / [lindex $shot 0])}]]
puts [measure::line trip_noise_model_uv [expr {1e6 * sqrt($trip_model_variance)}]]
puts [measure::line trip_noise_uv [expr {1e6 * $trip_noise}]]
puts [measure::line footer_band_low_hz $band_low]
puts [measure::line footer_band_high_hz $footer_band_high]

# footer of a on its ramp, one run for each range
foreach range {low high} {
    set footer_folder [file join $folder footer_$range]
    write_deck $footer_folder "rastik noise, footer current of a on its ramp, $range range" \
        [dict create vdlsl $vdlsl carry $carry($range) thermal_voltage $thermal_voltage band_low $band_low \
            band_high $footer_band_high points $points_per_decade] \
        [measure::read_text [file join $benches noise_footer.spice]]
    lassign [run_deck $footer_folder] tolerances footer
    need $footer {idls vabh level} $footer_folder
    set level [dict get $footer level]
    set current [dict get $footer idls]
    set vabh [dict get $footer vabh]
    if {!($current > 0)} {
        stop "the footer current of the $range range is not positive: $current A"
    }
    set swing [expr {$vabh - $vdlsl}]
    if {!($swing > 0)} {
        stop [format "the held level %.5g V of the %s range is not above the trip %.5g V" $vabh $range $vdlsl]
    }

    # the node falls from V_AB,H plus the kick through the bank to the trip
    set half_period [expr {$swing * (2 * $bank($range) + $node($range)) / $current}]
    set slope [expr {$current / ($bank($range) + $node($range))}]
    if {$footer_band_high * $half_period < 1000 || $band_low * $half_period > 0.01} {
        stop [format "the footer band %g Hz to %g Hz is too narrow for a half-period of %.4g s" \
            $band_low $footer_band_high $half_period]
    }

    set columns [read_columns [file join $footer_folder footer.txt]]
    set frequencies [dict get $columns frequency]
    set shot_level [expr {2 * $charge * $current}]
    set white [lindex [squares [dict get $columns footer_white]] 0]
    set injected [lindex [squares [dict get $columns onoise_rshot]] 0]
    if {abs($injected / $shot_level - 1) > 0.01} {
        stop [format "the injected footer shot noise is %.4g A^2/Hz against 2 q I of %.4g A^2/Hz" $injected $shot_level]
    }
    # the footer's own channel noise in the model gives way to the injected shot noise
    set density [lmap total [squares [dict get $columns onoise_spectrum]] {expr {max($total - $white, 1e-60)}}]
    set charge_variance [charge_variance $frequencies $density $half_period]
    set footer_jitter [expr {sqrt($charge_variance) / $current}]
    set trip_jitter [expr {$trip_noise / $slope}]

    # A node that trips dv early, and so dv high, rises dv less when it is pulled back to
    # V_AB,H. The other node's kick through the bank is then carry * dv smaller, and its
    # half-period shorter by carry * dv / slope. One period thus weighs three trips by 1,
    # 1 + carry and carry, in place of two trips by 1.
    set period [expr {2 * $half_period}]
    set jitter [expr {sqrt(2 * $footer_jitter ** 2 + 2 * $trip_jitter ** 2)}]
    set weight [expr {1 + (1 + $carry($range)) ** 2 + $carry($range) ** 2}]
    set carried [expr {sqrt(2 * $footer_jitter ** 2 + $weight * $trip_jitter ** 2)}]

    puts [measure::line idls_${range}_pa [expr {1e12 * $current}]]
    puts [measure::line vabh_${range}_v $vabh]
    puts [measure::line footer_level_${range}_v $level]
    puts [measure::line idls_noise_white_${range}_fa_rthz [expr {1e15 * sqrt($white)}]]
    puts [measure::line idls_shot_${range}_fa_rthz [expr {1e15 * sqrt($shot_level)}]]
    puts [measure::line idls_white_to_shot_${range}_db [expr {10 * log10($white / $shot_level)}]]
    puts [measure::line half_period_${range}_s $half_period]
    puts [measure::line footer_charge_${range}_e [expr {sqrt($charge_variance) / $charge}]]
    puts [measure::line footer_excess_${range} [expr {$charge_variance / ($charge * $current * $half_period)}]]
    puts [measure::line footer_jitter_${range}_s $footer_jitter]
    puts [measure::line slope_${range}_v_per_s $slope]
    puts [measure::line trip_jitter_${range}_s $trip_jitter]
    puts [measure::line carry_${range} $carry($range)]
    puts [measure::line jitter_${range}_s $jitter]
    puts [measure::line jitter_${range}_ppm [expr {1e6 * $jitter / $period}]]
    puts [measure::line jitter_${range}_carried_s $carried]
    puts [measure::line jitter_${range}_carried_ppm [expr {1e6 * $carried / $period}]]
}
