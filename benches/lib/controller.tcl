# Controller timing and bench circuit

package require Tcl 8.6
package provide nerca_controller 1.0

namespace eval controller {
    variable period 500e-9
    variable cycles 14
    variable motion_cycles 16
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

# Start of every conversion of a sequence of modes (0 a conversion, 1 a motion
# conversion), and the end of the last
proc controller::starts {modes} {
    variable period
    variable cycles
    variable motion_cycles
    variable first_start
    set start $first_start
    set result [list $start]
    foreach mode $modes {
        if {$mode ni {0 1}} {
            error "mode '$mode' is neither 0 nor 1"
        }
        set start [expr {$start + ($mode ? $motion_cycles : $cycles) * $period}]
        lappend result $start
    }
    return $result
}

# Photocurrent wave that gives each conversion its exposure
# The photodiode integrates from the previous reset sample to the start of the signal-sample
# window, so each current is sized from its own window and each exposure is a swing.
proc controller::photocurrent {starts exposures capacitance} {
    variable period
    if {[llength $starts] <= [llength $exposures]} {
        error "[llength $exposures] exposures need as many conversion starts"
    }
    set wave [list 0 0]
    set index 0
    foreach exposure $exposures {
        if {$index == 0} {
            set start 10e-9
        } else {
            set start [expr {[lindex $starts [expr {$index - 1}]] + 6 * $period}]
        }
        set stop [expr {[lindex $starts $index] + $period}]
        set current [expr {$capacitance * $exposure / ($stop - $start)}]
        lappend wave $start 0 [expr {$start + 1e-9}] $current [expr {$stop - 1e-9}] $current $stop 0
        incr index
    }
    return $wave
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
# In motion mode the controller takes motion and th from bench lines and ref from a bench
# frame memory, which the deck drives through the lines motion, full and th3 to th0.
proc controller::bench_text {root dir vdd vpix {motion 0}} {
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
    if {$motion} {
        set bits "code7 code6 code5 code4 code3 code2 code1 code0"
        set stored "ref7 ref6 ref5 ref4 ref3 ref2 ref1 ref0"
        lappend lines ".include [file join $root benches lib frame_memory.sp]"
        lappend lines "xcontroller cmp_out motion th3 th2 th1 th0 $stored $switches cmp_clk $code_lines code valid changed up $bits bench_motion_controller"
        lappend lines "xmemory valid changed full $bits $stored ref bench_frame_memory"
    } else {
        lappend lines "xcontroller cmp_out $switches cmp_clk $code_lines code valid bench_controller"
    }
    lappend lines "xchannel vdd vddpix 0 vpix vrefp vrefn vcm pd col $switches $code_lines cmp_clk cmp_out nerca_channel"
    lappend lines "xphotodiode pd 0 bench_photodiode"
    return [join $lines \n]
}
