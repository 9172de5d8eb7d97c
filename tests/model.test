# Parameter files of the real-number model

package require tcltest 2
namespace import ::tcltest::*
configure -verbose {start pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set work [file join $root build tests model]
file mkdir $work

source [file join $root benches lib controller.tcl]

set image [file join $work model_tb.vvp]
set channel [open [file join $here cases model_ideal.txt] r]
set ideal [read $channel]
close $channel

# Run the testbench on a parameter file, and return its exit status and its last line
proc run_model {text} {
    set path [file join $::work parameters.txt]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    set status [catch {exec vvp -N $::image +parameters=$path 2>@1} output]
    foreach line [split $output \n] {
        if {[string match "model: error*" $line]} {
            return [list $status $line]
        }
    }
    return [list $status [lindex [split [string trim $output] \n] end]]
}

proc edited {old new} {
    string map [list $old $new] $::ideal
}

# Build the testbench once, as a test of its own so that a failed build is counted
test testbench-builds {the model testbench compiles without a message} -body {
    file delete $image
    exec iverilog -g2012 -Wall -I [file join $root benches] -s logic_model_tb -o $image \
        {*}[lmap source {benches/logic_model_tb.sv model/nerca_model.sv} {file join $root $source}] \
        {*}[controller::sources $root] 2>@1
} -result {}

# Values that take effect

test ideal-file {the ideal values from a file give every code} -body {
    run_model $ideal
} -result {0 {logic model: 0 failed checks}}

test offset-moves-codes {a comparator offset of one LSB moves the codes} -body {
    run_model [edited "comparator_offset 0\n" "comparator_offset 0.001953125\n"]
} -match regexp -result {^0 \{logic model: [1-9][0-9]* failed checks\}$}

test slope-moves-codes {a threshold that moves with the common level moves the codes} -body {
    run_model [edited "comparator_slope 0\n" "comparator_slope 0.02\n"]
} -match regexp -result {^0 \{logic model: [1-9][0-9]* failed checks\}$}

test center-alone-no-change {a centre without a slope moves nothing} -body {
    run_model [edited "comparator_center 1.45\n" "comparator_center 0.9\n"]
} -result {0 {logic model: 0 failed checks}}

test follower-offset-cancels {a follower offset shifts both samples alike} -body {
    run_model [edited "follower_coefficient_0 0\n" "follower_coefficient_0 0.3\n"]
} -result {0 {logic model: 0 failed checks}}

test follower-gain-scales {a follower gain of one half moves the codes} -body {
    run_model [edited "follower_coefficient_1 1\n" "follower_coefficient_1 0.5\n"]
} -match regexp -result {^0 \{logic model: [1-9][0-9]* failed checks\}$}

# Garbled files

test value-not-number {a value that is no number must fail} -body {
    run_model [edited "vcm 1.45\n" "vcm 1.45x\n"]
} -match glob -result {1 {model: error: vcm on line * reads '1.45x', not a number}}

test value-missing {a name without a value must fail} -body {
    run_model [edited "vcm 1.45\n" "vcm\n"]
} -match glob -result {1 {model: error: line * is garbled: vcm}}

test value-extra {a line with two values must fail} -body {
    run_model [edited "vcm 1.45\n" "vcm 1.45 1.5\n"]
} -match glob -result {1 {model: error: line * is garbled: vcm 1.45 1.5}}

test name-unknown {a name the model does not know must fail} -body {
    run_model [edited "vcm 1.45\n" "vcmm 1.45\n"]
} -match glob -result {1 {model: error: vcmm on line * is not a model parameter}}

test name-absent {a file without a required name must fail} -body {
    run_model [edited "cap_n_7 537.6e-15\n" ""]
} -result {1 {model: error: cap_n_7 is missing}}

test name-twice {a name given twice must fail} -body {
    run_model "$ideal\nvrefp 0.4\n"
} -match glob -result {1 {model: error: vrefp is given twice in *}}

test degree-fraction {a follower degree that is no integer must fail} -body {
    run_model [edited "follower_degree 1\n" "follower_degree 1.5\n"]
} -result {1 {model: error: follower_degree must be an integer from 0 to 6, not 1.5}}

test degree-short {a coefficient above the follower degree must fail} -body {
    run_model [edited "follower_degree 1\n" "follower_degree 0\n"]
} -result {1 {model: error: follower_coefficient_1 lies above follower_degree 0}}

test degree-coefficient-absent {a coefficient up to the degree must be given} -body {
    run_model [edited "follower_degree 1\n" "follower_degree 2\n"]
} -result {1 {model: error: follower_coefficient_2 is missing}}

test capacitance-negative {a negative capacitance must fail} -body {
    run_model [edited "cap_p_2 16.8e-15\n" "cap_p_2 -16.8e-15\n"]
} -result {1 {model: error: the P array's capacitances must not be negative nor all zero}}

test file-absent {a parameter file that cannot be opened must fail} -body {
    set status [catch {exec vvp -N $image +parameters=[file join $work no_such_parameters.txt] 2>@1} output]
    list $status [lindex [split $output \n] 0]
} -match glob -result {1 {model: error: cannot open *no_such_parameters.txt}}

cleanupTests
