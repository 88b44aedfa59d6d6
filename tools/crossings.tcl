set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set out build/crossings

# crossings of the supply, temperature and process ranges
# The skewed corners run at 0 C. There the subthreshold slope is steepest, so the leakage of one
# device type outweighs the other's the most, which is what sets every DLS level.
# The names are the kit's sections. Its section sf gives a fast nfet_01v8 and a slow pfet_01v8,
# against the kit's own list of its corners, and fs the reverse.
set crossings {
    ss_1v8_cold      {process ss vdd 1.8 temp 0 res high cap high}
    ff_0v5_hot       {process ff vdd 0.5 temp 70 res low cap low}
    sf_0v5_cold      {process sf vdd 0.5 temp 0}
    sf_1v8_cold      {process sf vdd 1.8 temp 0}
    fs_0v5_cold      {process fs vdd 0.5 temp 0}
    fs_1v8_cold      {process fs vdd 1.8 temp 0}
    ss_low_passives  {process ss vdd 0.5 temp 0 res low cap low}
    ff_high_passives {process ff vdd 1.8 temp 70 res high cap high}
}
set transistor_crossings {ss_1v8_cold ff_0v5_hot sf_0v5_cold sf_1v8_cold fs_0v5_cold fs_1v8_cold}

# blocks, their rows and the figures shown
# The range bank runs on its own configuration, which simulates the extracted layout.
set blocks [dict create \
    dls_latch [list config signoff/rastik.toml rows {latch_dv_spread} crossings $transistor_crossings \
        figures {dv_spread_pct idls_spread_pct dv_0v5_v dv_0v6_v dv_1v8_v idls_0v6_pa}] \
    dls_hyst [list config signoff/rastik.toml rows {sensor_rails} crossings $transistor_crossings \
        figures {rail_error_pct vdlsl_0v5_v vdlsl_1v8_v}] \
    out_latch [list config signoff/rastik.toml rows {output_latch_bistable} crossings $transistor_crossings \
        figures {latch_error_pct split_0v5_pct split_1v8_pct}] \
    out_drive [list config signoff/rastik.toml crossings $transistor_crossings \
        rows {drive_rise_fast_hot drive_fall_fast_hot drive_edge_charge drive_rails} \
        figures {out_rise_ns out_fall_ns edge_charge_pc inner_error_v idle_pa}] \
    range_bank [list config signoff/range_bank.toml rows {cab_high} crossings [dict keys $crossings] \
        figures {cab_high_ff cab_low_ff cab_ratio slow_gate_n_on_pct slow_gate_p_margin_mv}] \
]

set chosen [dict keys $blocks]
if {[llength $argv]} {
    set chosen $argv
}
foreach block $chosen {
    if {![dict exists $blocks $block]} {
        puts stderr "Error: no block $block; there are [dict keys $blocks]"
        exit 2
    }
}

# private configurations with the crossings as corners
# Each is written under another name and renamed, because two of these scripts may run at once.
file mkdir $out
proc write_config {config} {
    global out crossings
    set stem [file rootname [file tail $config]]
    set path [file join $out ${stem}_crossings.toml]
    set channel [open $path.[pid] w]
    puts $channel "include = \"$config\""
    puts $channel "name = \"${stem}_crossings\""
    dict for {name corner} $crossings {
        puts $channel ""
        puts $channel "\[\[corner\]\]"
        puts $channel "name = \"$name\""
        dict for {key value} $corner {
            if {$key in {process res cap}} {
                set value "\"$value\""
            }
            puts $channel "$key = $value"
        }
    }
    close $channel
    file rename -force $path.[pid] $path
    return $path
}

# one signoff sim for each block and crossing, single-threaded
# The supply is pinned with --at, since a row's own list of supplies would otherwise add runs.
proc run_crossing {block crossing} {
    global out crossings blocks
    set config [write_config [dict get $blocks $block config]]
    set folder [file join $out $block $crossing]
    file mkdir [file dirname $folder]
    set vdd [dict get $crossings $crossing vdd]
    set command [list signoff sim $config $block --corner $crossing --at vdd=$vdd -j 1 --out $folder]
    set code 0
    if {[catch {exec {*}$command 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] 2]
        if {$code eq ""} {
            set code 1
        }
    }
    set log [open $folder.log w]
    puts $log $output
    close $log
    return [list $code $output]
}

# figures and row verdicts from what signoff printed
proc judge {block crossing code output} {
    global blocks
    set values [dict create]
    set fault ""
    set statuses [dict create]
    foreach line [split $output \n] {
        if {[regexp {^row (\S+), ([^:]+): } $line -> row status]} {
            dict set statuses $row $status
        } elseif {[string match "$block $crossing*: *" $line]} {
            set summary [string range $line [expr {[string first ": " $line] + 2}] end]
            foreach word [split $summary ,] {
                if {[regexp {^\s*(\w+)=(\S+)\s*$} $word -> name value]} {
                    dict set values $name $value
                } elseif {![regexp {^\s*and \d+ more$} $word]} {
                    set fault $summary
                }
            }
        } elseif {[string match "SIGNOFF ERROR*" $line]} {
            set fault $line
        }
    }

    set figures {}
    foreach name [dict get $blocks $block figures] {
        set value none
        if {[dict exists $values $name]} {
            set value [dict get $values $name]
        }
        lappend figures $name=$value
    }

    set holds [expr {$code == 0 && $fault eq ""}]
    set verdicts {}
    foreach row [lsort -unique [concat [dict get $blocks $block rows] [dict keys $statuses]]] {
        if {![dict exists $statuses $row]} {
            lappend verdicts "$row not judged"
            set holds 0
            continue
        }
        set status [dict get $statuses $row]
        if {![string match met* $status]} {
            set holds 0
        }
        lappend verdicts "$row [regsub { on the schematic$} $status {}]"
    }
    if {$code != 0 && $fault eq "" && ![dict size $statuses]} {
        set fault "signoff exited with $code"
    }

    set line "$block $crossing: [join $figures { }]; [join $verdicts {, }]; [expr {$holds ? {holds} : {fails}}]"
    if {$fault ne ""} {
        append line " ($fault)"
    }
    return [list $holds $line]
}

set failed 0
foreach block $chosen {
    set results [open [file join $out $block.txt] w]
    foreach crossing [dict get $blocks $block crossings] {
        lassign [run_crossing $block $crossing] code output
        lassign [judge $block $crossing $code $output] holds line
        puts $line
        puts $results $line
        flush $results
        if {!$holds} {
            incr failed
        }
    }
    close $results
}
exit [expr {$failed > 0}]
