# Channel ramp at the typical corner

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set run_folder build/signoff/nerca.sim.channel

# Simulate the ramp through signoff, which supplies the corner's models and the cells
puts "ramp: simulating the 16-step ramp at tt, 1.8 V, 27 C"
file delete -force $run_folder
set status [catch {exec signoff sim signoff/nerca.toml channel --corner tt --at temp=27 2>@1} output]
puts $output

# Print the swings and codes from the bench's own log
set logs [glob -nocomplain [file join $run_folder spec channel * command.log]]
if {[llength $logs] != 1} {
    puts "ramp: expected one run log under $run_folder, found [llength $logs]"
    exit 1
}
set channel [open [lindex $logs 0] r]
set text [read $channel]
close $channel
set conversions [regexp -all -line -inline {^channel: conversion .*$} $text]
set figures [regexp -all -line -inline {^(?:fit_error_lsb|reversals|swing_v|swing_fit_v|energy_pj) = \S+$} $text]
foreach line [concat $conversions $figures] {
    puts $line
}

# Judge the conversion itself, not the rows that need other benches
if {[llength $conversions] != 17 || [llength $figures] != 5} {
    puts "ramp: the channel did not convert, see [lindex $logs 0]"
    exit 1
}
puts "ramp: the channel converted all 17 conversions after its warm-up"
