# spread of each term of the period equation over the samples of one mismatch run
#   tclsh tools/mismatch_terms.tcl FOLDER
# FOLDER holds one folder a sample (NAME_sample_N) with the mismatch bench's command.log.
# Each level is printed over the mean dV, and each delay over the mean half-period, so that
# every term reads as its share of the period and the largest is the one to mend.

proc stop {message} {
    puts stderr "Error: $message"
    exit 1
}

if {[llength $argv] != 1} {
    stop "usage: tclsh tools/mismatch_terms.tcl FOLDER"
}
set folder [lindex $argv 0]
set logs [lsort -dictionary [glob -nocomplain -directory $folder -- *_sample_*/command.log]]
if {![llength $logs]} {
    stop "no sample's command.log in $folder"
}

set names {idls_a_pa idls_b_pa vabh_a_v vabh_b_v vdlsl_a_v vdlsl_b_v dv_a_v dv_b_v cab_low_pf
           delay_a_s delay_b_s delay_a_carried delay_b_carried period_s}
foreach name $names {
    set values($name) {}
}
set level_misses 0
set loop_misses 0
set carried 0
foreach log $logs {
    set channel [open $log]
    set text [read $channel]
    close $channel
    set found [dict create]
    set error {}
    foreach line [split $text \n] {
        if {[regexp {^([a-z_]+) = (\S+)$} $line -> name value]} {
            if {![string is double -strict $value]} {
                stop "unparsed line in $log: $line"
            }
            dict set found $name $value
        } elseif {[string match "Error: *" $line]} {
            set error $line
        }
    }
    foreach name {idls_a_pa idls_b_pa vabh_a_v vabh_b_v vdlsl_a_v vdlsl_b_v dv_a_v dv_b_v cab_low_pf} {
        if {![dict exists $found $name]} {
            stop "$log holds no $name"
        }
    }
    foreach name $names {
        if {[dict exists $found $name]} {
            lappend values($name) [dict get $found $name]
        }
    }
    if {[dict exists $found period_s]} {
        incr carried [expr {[dict get $found delay_a_carried] + [dict get $found delay_b_carried]}]
    } elseif {[string match "*held level not above the trip level*" $error]} {
        incr level_misses
    } elseif {$error ne {}} {
        incr loop_misses
    } else {
        stop "$log gives neither a period nor an error"
    }
}

proc mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc sigma {values} {
    set centre [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $centre) ** 2}]
    }
    return [expr {sqrt($sum / ([llength $values] - 1))}]
}

set count [llength $logs]
set periods [llength $values(period_s)]
puts "mismatch terms over $count samples: $periods give a period, $level_misses have a held level under their own\
trip, $loop_misses stall in the chain deck; $carried of the delays are carried on past an early trip"

set current [concat $values(idls_a_pa) $values(idls_b_pa)]
set swing [concat $values(dv_a_v) $values(dv_b_v)]
set mean_swing [mean $swing]
puts [format "  I_DLS    mean %8.4f pA  sigma/mean %.3f" [mean $current] [expr {[sigma $current] / [mean $current]}]]
foreach {label a b} {V_AB,H vabh_a_v vabh_b_v V_DLS,L vdlsl_a_v vdlsl_b_v dV dv_a_v dv_b_v} {
    set levels [concat $values($a) $values($b)]
    puts [format "  %-8s mean %8.4f V   sigma %.1f mV, over the mean dV %.3f" $label [mean $levels] \
        [expr {[sigma $levels] * 1e3}] [expr {[sigma $levels] / $mean_swing}]]
}
puts [format "  C        mean %8.4f pF  sigma/mean %.5f" [mean $values(cab_low_pf)] \
    [expr {[sigma $values(cab_low_pf)] / [mean $values(cab_low_pf)]}]]
if {$periods >= 2} {
    set delay [concat $values(delay_a_s) $values(delay_b_s)]
    set half [expr {[mean $values(period_s)] / 2}]
    puts [format "  delay    mean %8.4f ms  sigma %.2f ms, over the mean half-period %.3f" [expr {[mean $delay] * 1e3}] \
        [expr {[sigma $delay] * 1e3}] [expr {[sigma $delay] / $half}]]
    puts [format "  period   mean %8.4f s   sigma/mean %.3f over the %d samples that give one" [mean $values(period_s)] \
        [expr {[sigma $values(period_s)] / [mean $values(period_s)]}] $periods]
} else {
    puts "  delay and period: fewer than two samples give a period, so no spread"
}
