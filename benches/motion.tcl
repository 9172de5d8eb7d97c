# Motion bench

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib spice.tcl]
source [file join $root benches lib controller.tcl]

# Exposures about the mid-scale one, placed with the typical gain
# A warm-up and a conversion of the mid-scale exposure, then each motion conversion is
# followed by a full conversion of the same exposure, which judges it and is stored as ref.
set threshold 4
set code_swing 2.2e-3
set middle 0.26
set modes [list 0 0]
set exposures [list $middle $middle]
foreach offset {1 -1 8 -8} {
    set exposure [expr {$middle + $offset * $code_swing}]
    lappend modes 1 0
    lappend exposures $exposure $exposure
}
set conversions [llength $modes]
set measured [expr {$conversions - 1}]

# Photodiode capacitance, used only to size the photocurrents
set pd_capacitance 25.5e-15

set point [spice::corner]
set dir [dict get $point dir]
set vdd [dict get $point vdd]
set half [expr {$vdd / 2.0}]
puts "motion: corner [dict get $point corner], $vdd V, [dict get $point temp] C, th $threshold"

# Build the photocurrent, mode and memory lines
# motion is taken at the first edge of a conversion, and full tells the frame memory that
# the result reported at that edge comes from a full conversion, so both change a half
# cycle before it.
set starts [controller::starts $modes]
set wave [controller::photocurrent $starts $exposures $pd_capacitance]
set motion_wave [list 0 0]
set full_wave [list 0 0]
set previous_mode 0
set previous_full 0
for {set k 1} {$k < $conversions} {incr k} {
    set at [expr {[lindex $starts $k] - 0.5 * $controller::period}]
    set mode [lindex $modes $k]
    set full [expr {![lindex $modes [expr {$k - 1}]]}]
    lappend motion_wave $at [expr {$previous_mode * $vdd}] [expr {$at + 1e-9}] [expr {$mode * $vdd}]
    lappend full_wave $at [expr {$previous_full * $vdd}] [expr {$at + 1e-9}] [expr {$full * $vdd}]
    set previous_mode $mode
    set previous_full $full
}
set stop_time [expr {[lindex $starts end] + 700e-9}]

# Write the deck
set deck [file join $dir motion.sp]
set channel [open $deck w]
puts $channel "* NERCA motion bench at [dict get $point corner]"
puts $channel ".include [dict get $point header]"
puts $channel ".include [dict get $point netlist]"
puts $channel [controller::bench_text $root $dir $vdd [dict get $point vpix] 1]
puts $channel "iphoto pd 0 pwl([join $wave { }])"
puts $channel "vmotion motion 0 pwl([join $motion_wave { }])"
puts $channel "vfull full 0 pwl([join $full_wave { }])"
for {set bit 0} {$bit < 4} {incr bit} {
    puts $channel "vth$bit th$bit 0 [expr {(($threshold >> $bit) & 1) * $vdd}]"
}
puts $channel ".ic v(pd)=[dict get $point vpix]"
# Gear and a tight tolerance, as in the channel ramp, for the floating top plates and the
# comparator's decisions near its threshold
puts $channel ".option method=gear reltol=1e-4"
puts $channel ".save v(pd) v(samp_p) v(samp_n) v(code) v(valid) v(changed) v(up) v(ref) v(vdd) v(vddpix) i(vvdd) i(vvddpix)"
puts $channel ".control"
puts $channel "set num_threads=1"
# The controller's XSPICE devices make ngspice cut trtol from its default of 7 to 1;
# at 7 the channel bench's ramp needs 37% fewer solver iterations (doc/design_notes.md)
puts $channel "set xtrtol=7"
puts $channel "tran 5n $stop_time 0 50n"
for {set k 1} {$k <= $measured} {incr k} {
    puts $channel "meas tran vs_$k find v(pd) when v(samp_p)=$half fall=[expr {$k + 1}]"
    puts $channel "meas tran vr_$k find v(pd) when v(samp_n)=$half fall=[expr {$k + 1}]"
    foreach line {code changed up} {
        puts $channel "meas tran ${line}_$k find v($line) when v(valid)=$half fall=$k"
    }
    # Stored code during the trials of cycles 7 and 8
    set at [expr {[lindex $starts $k] + 6.5 * $controller::period}]
    puts $channel "meas tran ref_$k find v(ref) at=$at"
}
puts $channel "let supply_power = -(v(vdd) * i(vvdd) + v(vddpix) * i(vvddpix))"
puts $channel "wrdata [file join $dir supply_power.txt] supply_power"
puts $channel ".endc"
puts $channel ".end"
close $channel

# Simulate
puts "motion: simulating [format %.1f [expr {$stop_time * 1e6}]] us of $conversions conversions"
lassign [spice::run $deck [file join $dir motion.log]] text cpu_seconds
set names {}
for {set k 1} {$k <= $measured} {incr k} {
    lappend names vs_$k vr_$k code_$k changed_$k up_$k ref_$k
}
set values [spice::values $text $names]

# Read a logic line's level as 0 or 1
proc level {value vdd} {
    set fraction [expr {$value / $vdd}]
    if {$fraction < 0.1} {
        return 0
    }
    if {$fraction > 0.9} {
        return 1
    }
    error "a logic line reads $value V at $vdd V"
}

# Read a code line as a whole number
proc whole {value} {
    set code [expr {round($value)}]
    if {abs($value - $code) > 0.01} {
        error "a code reads $value"
    }
    return $code
}

# Collect every conversion
for {set k 1} {$k <= $measured} {incr k} {
    set swing($k) [expr {[dict get $values vr_$k] - [dict get $values vs_$k]}]
    set code($k) [whole [dict get $values code_$k]]
    set changed($k) [level [dict get $values changed_$k] $vdd]
    set up($k) [level [dict get $values up_$k] $vdd]
    set stored($k) [whole [dict get $values ref_$k]]
}

# Check that the bench frame memory holds the last full conversion's code
set results {}
set motion_conversions {}
for {set k 1} {$k <= $measured} {incr k} {
    if {![lindex $modes $k]} {
        set report($k) [format "full conversion  code %3d" $code($k)]
        continue
    }
    set previous [expr {$k - 1}]
    if {$stored($k) != $code($previous)} {
        error "the bench frame memory holds $stored($k) in conversion $k, not $code($previous)"
    }
    set result [list $stored($k) $changed($k) $up($k) $code($k) $code([expr {$k + 1}])]
    lappend results $result
    lappend motion_conversions $k

    # Judge it by the full conversion that follows
    lassign [measure::motion_errors $threshold [list $result]] wrong reasons
    set verdict [expr {$wrong == 0 ? "right" : "wrong, [lindex $reasons 0]"}]
    lassign $result ref flag sign motion_code full
    set report($k) [format "ref %3d  changed %d  up %d  code %3d  full %3d  difference %+4d  %s" \
        $ref $flag $sign $motion_code $full [expr {$full - $ref}] $verdict]
}
for {set k 1} {$k <= $measured} {incr k} {
    puts [format "motion: conversion %2d  swing %.4f V  %s" $k $swing($k) $report($k)]
}
set errors [lindex [measure::motion_errors $threshold $results] 0]

# Energy of each motion conversion, split by whether the pixel changed
set rows [measure::read_columns [file join $dir supply_power.txt] 2]
set times [lmap row $rows {lindex $row 0}]
set powers [lmap row $rows {lindex $row 1}]
set static {}
set moving {}
foreach k $motion_conversions {
    set joules [measure::energy $times $powers [lindex $starts $k] [lindex $starts [expr {$k + 1}]]]
    set picojoules [expr {$joules * 1e12}]
    puts [format "motion: conversion %2d  energy %.3f pJ" $k $picojoules]
    if {$changed($k)} {
        lappend moving $picojoules
    } else {
        lappend static $picojoules
    }
}
if {[llength $static] == 0 || [llength $moving] == 0} {
    error "the motion conversions gave [llength $static] static and [llength $moving] changed results, so one energy has no sample"
}

# Report, the energy as the larger of each kind
puts [format "cpu_s = %.1f" $cpu_seconds]
puts "errors = $errors"
puts [format "static_energy_pj = %.3f" [tcl::mathfunc::max {*}$static]]
puts [format "changed_energy_pj = %.3f" [tcl::mathfunc::max {*}$moving]]
