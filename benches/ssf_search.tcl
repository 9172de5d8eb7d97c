# Least static-follower bias

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib spice.tcl]

# Full-range step on the photodiode and the error allowed at the sampling instant
set full_range 0.57
set lsb [expr {0.5 / 256}]
set allowed [expr {0.5 * $lsb}]
set step_time 1e-6
set window 0.5e-6

# Bisection range and count
set low 0.2e-6
set high 20e-6
set halvings 10

set point [spice::corner]
set dir [dict get $point dir]
set vdd [dict get $point vdd]
set vpix [dict get $point vpix]
puts "ssf_search: corner [dict get $point corner], $vdd V, [dict get $point temp] C"

# Read the bias that the follower bench uses
set channel [open [file join $root benches ssf_bias.sp] r]
set text [read $channel]
close $channel
if {![regexp -line {^\.param\s+ssf_bias\s*=\s*([0-9.eE+-]+)(u?)\s*$} $text -> number unit]} {
    error "benches/ssf_bias.sp holds no .param ssf_bias line"
}
set chosen_bias [expr {$unit eq "u" ? $number * 1e-6 : $number}]

# Settling error of the static follower at one bias
proc settling_error {bias} {
    global root dir vdd vpix point full_range step_time window
    set deck [file join $dir ssf_step.sp]
    set low_level [expr {$vpix - $full_range}]
    set sample [expr {$step_time + $window}]
    set final [expr {$step_time + 4e-6}]
    set channel [open $deck w]
    puts $channel "* static follower step"
    puts $channel ".include [dict get $point header]"
    puts $channel ".include [dict get $point netlist]"
    puts $channel ".include [file join $root spice nerca_channel.spice]"
    puts $channel ".include [file join $root benches lib bench_parts.sp]"
    puts $channel "vvdd vdd 0 $vdd"
    puts $channel "vrefp refp_source 0 0.5"
    puts $channel "xrefp vrefp refp_source 0 bench_reference"
    puts $channel "vrefn refn_source 0 0"
    puts $channel "xrefn vrefn refn_source 0 bench_reference"
    puts $channel "vvcm vcm_source 0 1.45"
    puts $channel "xvcm vcm vcm_source 0 bench_reference"

    # photodiode driven through 10 kohm, falling by the full range with a 1 ns edge
    puts $channel "vphoto pd_source 0 pwl(0 $vpix $step_time $vpix [expr {$step_time + 1e-9}] $low_level)"
    puts $channel "rphoto pd_source pd 10k"

    # select held, signal array sampling, everything else idle
    puts $channel "rsel vdd sel 1k"
    puts $channel "rsamp vdd samp_p 1k"
    puts $channel "rbot vdd bot_p 1k"
    foreach line {col_rst pix_rst samp_n bot_n cmp_clk dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0} {
        puts $channel "rtie_$line $line 0 1k"
    }
    puts $channel "xchannel vdd vdd 0 vdd vrefp vrefn vcm pd col col_rst sel pix_rst samp_p samp_n bot_p bot_n"
    puts $channel "+ dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 cmp_clk cmp_out nerca_channel"
    puts $channel "ccmp_out cmp_out 0 5f"
    puts $channel "xsink col 0 vdd bench_sink ibias=$bias"
    puts $channel ".option reltol=1e-4"
    puts $channel ".control"
    puts $channel "set num_threads=1"
    puts $channel "tran 1n $final"
    puts $channel "meas tran sampled find v(col) at=$sample"
    puts $channel "meas tran settled find v(col) at=$final"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel

    lassign [spice::run $deck [file join $dir ssf_step.log]] text seconds
    set values [spice::values $text {sampled settled}]
    set error [expr {abs([dict get $values sampled] - [dict get $values settled])}]
    puts [format "ssf_search: bias %.3f uA, error %.3f mV" [expr {$bias * 1e6}] [expr {$error * 1e3}]]
    return $error
}

proc settles {bias} {
    global allowed
    expr {[settling_error $bias] <= $allowed}
}

# Search
set least [measure::bisect $low $high $halvings settles]
puts [format "least_bias_ua = %.4f" [expr {$least * 1e6}]]
puts [format "chosen_bias_ua = %.4f" [expr {$chosen_bias * 1e6}]]
puts [format "bias_excess_pct = %.3f" [expr {100.0 * ($chosen_bias - $least) / $least}]]
