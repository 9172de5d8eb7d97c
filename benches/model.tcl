# Model linearity bench

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib spice.tcl]
source [file join $root benches lib characterise.tcl]
source [file join $root benches lib controller.tcl]
source [file join $root benches lib model.tcl]

# Inputs a code at least, and the column difference that must clear full scale
set least_inputs 16
set full_scale_column 0.51

set point [spice::corner]
set dir [dict get $point dir]
puts "model: corner [dict get $point corner], [dict get $point vdd] V, [dict get $point temp] C"

# Fit the model to the blocks at this point
set blocks [characterise::run $root $point]
set center [dict get $blocks center]
set coefficients [dict get $blocks coefficients]
set reset_level [dict get $blocks reset_level]
set dark_column [characterise::evaluate $coefficients $center $reset_level]
set lowest [dict get $blocks lowest_level]

# Find the swing that clears full scale, within the characterised range
proc column_difference {swing} {
    global coefficients center reset_level dark_column
    expr {$dark_column - [characterise::evaluate $coefficients $center [expr {$reset_level - $swing}]]}
}
set widest [expr {$reset_level - $lowest}]
if {[column_difference $widest] < $full_scale_column} {
    error "the follower was characterised to [format %.3f $widest] V of swing, short of full scale"
}
set end [measure::bisect 0.0 $widest 30 [list apply {{limit swing} {expr {[column_difference $swing] >= $limit}}} $full_scale_column]]

# Follower alone: its column difference against a straight line over the range
set column_lsb [expr {($characterise::vrefp - $characterise::vrefn) / 256.0}]
set samples {}
set differences {}
for {set index 0} {$index <= 100} {incr index} {
    lappend samples [expr {$end * $index / 100.0}]
    lappend differences [column_difference [lindex $samples end]]
}
lassign [measure::fit $samples $differences] gain offset
set line_error 0.0
foreach swing $samples difference $differences {
    set line_error [expr {max($line_error, abs($difference - $gain * $swing - $offset) / $column_lsb)}]
}

# Step so that the steepest part of the transfer still gives enough inputs a code
set steepest 0.0
for {set index 0} {$index <= 100} {incr index} {
    set swing [expr {$end * $index / 100.0}]
    set slope [expr {([column_difference [expr {$swing + 1e-4}]] - [column_difference $swing]) / 1e-4}]
    set steepest [expr {max($steepest, $slope)}]
}
set step [expr {$column_lsb / ($steepest * $least_inputs * 1.25)}]
set count [expr {int(ceil($end / $step)) + 1}]
puts [format "model: %d inputs from 0 to %.4f V of swing, %.3f mV apart" $count $end [expr {$step * 1e3}]]

# Convert the fine ramp through the model
set pairs {}
set swings {}
for {set index 0} {$index < $count} {incr index} {
    set swing [expr {$index * $step}]
    lappend swings $swing
    lappend pairs [list [expr {$reset_level - $swing}] $reset_level]
}
set codes [model::convert $root $dir [dict get $blocks parameters] $pairs]
set result [measure::linearity $codes]
if {[dict get $result inputs_per_code] < $least_inputs} {
    error [format "the ramp gives %.1f inputs a code, fewer than %d" [dict get $result inputs_per_code] $least_inputs]
}

# Keep the transfer and the linearity for plots
set channel [open [file join $dir model_transfer.txt] w]
puts $channel "# swing_v code"
foreach swing $swings code $codes {
    puts $channel [format "%.6f %d" $swing $code]
}
close $channel
set channel [open [file join $dir model_linearity.txt] w]
puts $channel "# code dnl_lsb inl_lsb, INL at the code's lower edge"
set code [dict get $result first]
foreach dnl [dict get $result dnl] inl [lrange [dict get $result inl] 0 end-1] {
    puts $channel [format "%d %.4f %.4f" $code $dnl $inl]
    incr code
}
close $channel

# Report
puts [format "cpu_s = %.1f" [dict get $blocks cpu_s]]
puts "dark_code = [dict get $result dark]"
puts [format "inputs_per_code = %.1f" [dict get $result inputs_per_code]]
puts [format "follower_residual_mv = %.4f" [expr {[dict get $blocks residual] * 1e3}]]
puts [format "follower_line_error_lsb = %.4f" $line_error]
puts [format "comparator_offset_mv = %.4f" [expr {[dict get $blocks offset] * 1e3}]]
puts [format "dnl_lsb = %.4f" [dict get $result dnl_lsb]]
puts [format "inl_lsb = %.4f" [dict get $result inl_lsb]]
