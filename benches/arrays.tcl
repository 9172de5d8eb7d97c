# Arrays bench: DNL of the N array from its group steps

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib spice.tcl]

# Read the steps that the deck printed in this run's folder
if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    puts "arrays: SIGNOFF_DIR is not set; run this bench through signoff"
    exit 1
}
set log [file join $env(SIGNOFF_DIR) run.log]
if {[catch {
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set names [lmap k {0 1 2 3 4 5 6 7} {string cat step_mv_ $k}]
    set values [spice::values $text $names]
    set steps [lmap name $names {dict get $values $name}]
    lassign [measure::weights_dnl $steps] worst carries
} message]} {
    puts "arrays: $message"
    exit 1
}

# Report each group's weight in units of the least group's step, and the DNL at each carry
set unit [lindex $steps 0]
puts "arrays: group steps [lmap step $steps {format %.4f $step}] mV"
puts "arrays: weights [lmap step $steps {format %.3f [expr {$step / $unit}]}] units"
puts "arrays: DNL at each carry [lmap dnl $carries {format %+.4f $dnl}] LSB"
puts [format "dnl_lsb = %.4f" $worst]
