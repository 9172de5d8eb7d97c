# Controller timing and bench circuit

package require Tcl 8.6
package provide nerca_controller 1.0

namespace eval controller {
    variable period 500e-9
    variable cycles 14
    variable first_start 1.5e-6
}

# Controller sources in compile order
proc controller::sources {root} {
    lmap name {nerca_clock_gate nerca_seq nerca_col nerca_ctrl} {file join $root rtl $name.sv}
}

# Start of a conversion, counted from the first after reset
proc controller::conversion_start {index} {
    variable period
    variable cycles
    variable first_start
    return [expr {$first_start + $index * $cycles * $period}]
}

# Start of the signal-sample window (cycle 2)
proc controller::signal_window {index} {
    variable period
    return [expr {[conversion_start $index] + $period}]
}

# Reset sampling instant (end of cycle 6)
proc controller::reset_sample {index} {
    variable period
    return [expr {[conversion_start $index] + 6 * $period}]
}

# Copy the controller's bench circuit with the project's root filled in
proc controller::include {root dir} {
    set channel [open [file join $root benches lib controller.sp] r]
    set text [read $channel]
    close $channel
    set copy [file join $dir controller.sp]
    set channel [open $copy w]
    puts -nonewline $channel [string map [list {$ROOT} $root] $text]
    close $channel
    return $copy
}

# Supplies, references, controller, channel and photodiode
proc controller::bench_text {root dir vdd vpix} {
    set lines {}
    lappend lines ".include [file join $root spice nerca_channel.spice]"
    lappend lines ".include [file join $root benches lib bench_parts.sp]"
    lappend lines ".include [include $root $dir]"

    # supplies and references
    lappend lines "vvdd vdd 0 $vdd" "vvddpix vddpix 0 $vdd"
    lappend lines "vrefp refp_source 0 0.5" "xrefp vrefp refp_source 0 bench_reference"
    lappend lines "vrefn refn_source 0 0" "xrefn vrefn refn_source 0 bench_reference"
    lappend lines "vvcm vcm_source 0 1.45" "xvcm vcm vcm_source 0 bench_reference"
    lappend lines "vvpix vpix_source 0 $vpix" "xvpix vpix vpix_source 0 bench_reference"

    # controller and channel, whose port orders differ
    set switches "col_rst sel pix_rst samp_p samp_n bot_p bot_n"
    set code_lines "dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0"
    lappend lines "xcontroller cmp_out $switches cmp_clk $code_lines code valid bench_controller"
    lappend lines "xchannel vdd vddpix 0 vpix vrefp vrefn vcm pd col $switches $code_lines cmp_clk cmp_out nerca_channel"
    lappend lines "xphotodiode pd 0 bench_photodiode"
    return [join $lines \n]
}
