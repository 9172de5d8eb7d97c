# Channel ramp bench

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib spice.tcl]
source [file join $root benches lib controller.tcl]
source [file join $root benches lib characterise.tcl]
source [file join $root benches lib model.tcl]

# Exposures: a warm-up at full scale, the dark step, one more dark, then steps 1 to 15
set step_v 0.05
set steps 16
set exposures [list 0.75 0.0 0.0]
for {set step 1} {$step < $steps} {incr step} {
    lappend exposures [expr {$step * $step_v}]
}
set conversions [llength $exposures]

# Conversions of the ramp, and the two dark ones compared for memory
# The warm-up (conversion 0) gives no valid pulse, so valid pulse k ends conversion k.
set measured [expr {$conversions - 1}]
set ramp [list 1]
for {set k 3} {$k <= $measured} {incr k} {
    lappend ramp $k
}
set dark_after_full 1
set dark_after_dark 2

# Photodiode capacitance, used only to size the photocurrents; the fit reads the real swing
set pd_capacitance 25.5e-15

set point [spice::corner]
set dir [dict get $point dir]
set vdd [dict get $point vdd]
puts "channel: corner [dict get $point corner], $vdd V, [dict get $point temp] C"

# Build the photocurrent wave, each exposure ending as the next signal window opens
set starts [controller::starts [lrepeat $conversions 0]]
set wave [controller::photocurrent $starts $exposures $pd_capacitance]
set stop_time [expr {[controller::conversion_start $conversions] + 700e-9}]

# Write the deck
set deck [file join $dir channel.sp]
set half [expr {$vdd / 2.0}]
set channel [open $deck w]
puts $channel "* NERCA channel ramp at [dict get $point corner]"
puts $channel ".include [dict get $point header]"
puts $channel ".include [dict get $point netlist]"
puts $channel [controller::bench_text $root $dir $vdd [dict get $point vpix]]
puts $channel "iphoto pd 0 pwl([join $wave { }])"
puts $channel ".ic v(pd)=[dict get $point vpix]"
# Trapezoidal integration rings on the floating top plates of the extracted core, and
# at the default tolerance of 1e-3 the comparator's decisions within 2.5 mV of its
# threshold came out either way at ff_hot, -40 C
puts $channel ".option method=gear reltol=1e-4"
puts $channel ".save v(pd) v(samp_p) v(samp_n) v(code) v(valid) v(xchannel.topp) v(xchannel.topn) v(vdd) v(vddpix) i(vvdd) i(vvddpix) v(refp_source) v(refn_source) v(vcm_source) v(vpix_source) i(vrefp) i(vrefn) i(vvcm) i(vvpix)"
puts $channel ".control"
puts $channel "set num_threads=1"
# The controller's XSPICE devices make ngspice cut trtol from its default of 7 to 1;
# at 7 the ramp needs 37% fewer solver iterations (doc/design_notes.md)
puts $channel "set xtrtol=7"
puts $channel "tran 5n $stop_time 0 50n"
for {set k 1} {$k <= $measured} {incr k} {
    puts $channel "meas tran vs_$k find v(pd) when v(samp_p)=$half fall=[expr {$k + 1}]"
    puts $channel "meas tran vr_$k find v(pd) when v(samp_n)=$half fall=[expr {$k + 1}]"
    puts $channel "meas tran code_$k find v(code) when v(valid)=$half fall=$k"
}
# Top plates in cycles 7 and 8 of the two dark conversions, just before each decision
foreach k [list $dark_after_full $dark_after_dark] {
    foreach cycle {7 8} {
        set at [expr {[controller::conversion_start $k] + ($cycle - 1) * $controller::period + 0.48 * $controller::period}]
        puts $channel "meas tran top_p_${k}_$cycle find v(xchannel.topp) at=$at"
        puts $channel "meas tran top_n_${k}_$cycle find v(xchannel.topn) at=$at"
    }
}
puts $channel "let supply_power = -(v(vdd) * i(vvdd) + v(vddpix) * i(vvddpix))"
puts $channel "let reference_power = -(v(refp_source) * i(vrefp) + v(refn_source) * i(vrefn) + v(vcm_source) * i(vvcm) + v(vpix_source) * i(vvpix))"
puts $channel "wrdata [file join $dir supply_power.txt] supply_power"
puts $channel "wrdata [file join $dir reference_power.txt] reference_power"
puts $channel ".endc"
puts $channel ".end"
close $channel

# Simulate
puts "channel: simulating [format %.1f [expr {$stop_time * 1e6}]] us of $conversions conversions"
lassign [spice::run $deck [file join $dir channel.log]] text cpu_seconds
set names {}
for {set k 1} {$k <= $measured} {incr k} {
    lappend names vs_$k vr_$k code_$k
}
foreach k [list $dark_after_full $dark_after_dark] {
    foreach cycle {7 8} {
        lappend names top_p_${k}_$cycle top_n_${k}_$cycle
    }
}
set values [spice::values $text $names]

# Collect the ramp
for {set k 1} {$k <= $measured} {incr k} {
    set swing($k) [expr {[dict get $values vr_$k] - [dict get $values vs_$k]}]
    set code($k) [expr {int(round([dict get $values code_$k]))}]
    puts [format "channel: conversion %2d  swing %.4f V  code %3d" $k $swing($k) $code($k)]
}
set swings [lmap k $ramp {set swing($k)}]
set codes [lmap k $ramp {set code($k)}]
puts "channel: ramp codes $codes"

# Energy over the conversions after the warm-up
set window_start [controller::conversion_start 1]
set window_stop [controller::conversion_start $conversions]
set counted $measured
foreach {file label} {supply_power.txt energy_pj reference_power.txt reference_energy_pj} {
    set rows [measure::read_columns [file join $dir $file] 2]
    set joules [measure::energy [lmap row $rows {lindex $row 0}] [lmap row $rows {lindex $row 1}] $window_start $window_stop]
    set energy($label) [expr {$joules / $counted * 1e12}]
}

# Report, the figures that need no fit first
puts [format "cpu_s = %.1f" $cpu_seconds]
puts [format "energy_pj = %.3f" $energy(energy_pj)]
puts [format "reference_energy_pj = %.3f" $energy(reference_energy_pj)]
# Memory of the previous code: in cycle 7 the reset array holds the MSB trial and in
# cycle 8 bit 6, since the MSB is rejected in the dark
foreach k [list $dark_after_full $dark_after_dark] {
    foreach cycle {7 8} {
        set top($k,$cycle) [expr {[dict get $values top_p_${k}_$cycle] - [dict get $values top_n_${k}_$cycle]}]
    }
}
lassign [measure::fit {*}[measure::unsaturated $swings $codes]] gain offset
puts [format "memory_lsb = %.3f" [measure::memory $top($dark_after_full,7) $top($dark_after_full,8)  $top($dark_after_dark,7) $gain [expr {$swing($dark_after_full) - $swing($dark_after_dark)}]]]
puts "reversals = [measure::reversals $codes]"
puts [format "fit_error_lsb = %.4f" [measure::fit_error $swings $codes]]
puts [format "swing_v = %.4f" [measure::swing $swings $codes]]
puts [format "swing_fit_v = %.4f" [measure::fit_swing $swings $codes]]

# Model on the same conversions, from this point's own block runs
set blocks [characterise::run $root $point]
set pairs {}
for {set k 1} {$k <= $measured} {incr k} {
    lappend pairs [list [dict get $values vs_$k] [dict get $values vr_$k]]
}
set model_codes [model::convert $root $dir [dict get $blocks parameters] $pairs]
foreach k $ramp {
    set model_code($k) [lindex $model_codes [expr {$k - 1}]]
}
lassign [measure::agreement [lmap k $ramp {set model_code($k)}] $codes] model_error differing mean_difference
puts "channel: model codes [lmap k $ramp {set model_code($k)}]"
puts [format "block_cpu_s = %.1f" [dict get $blocks cpu_s]]
puts "model_error_lsb = $model_error"
puts "model_steps_differing = $differing"
puts [format "model_mean_difference_lsb = %.3f" $mean_difference]
