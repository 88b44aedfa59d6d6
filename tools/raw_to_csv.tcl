# write chosen vectors of an ngspice raw file as comma-separated columns
source [file join [file dirname [file normalize [info script]]] measure.tcl]

if {[llength $argv] < 2} {
    puts stderr "usage: tclsh tools/raw_to_csv.tcl RAWFILE VECTOR ..."
    exit 2
}
set names [lrange $argv 1 end]
if {[catch {measure::read_raw [lindex $argv 0] $names} trace]} {
    puts stderr "Error: $trace"
    exit 1
}
puts [join [linsert $names 0 time] ,]
set columns [lmap name [linsert $names 0 time] {dict get $trace $name}]
set count [llength [lindex $columns 0]]
for {set point 0} {$point < $count} {incr point} {
    puts [join [lmap column $columns {lindex $column $point}] ,]
}
