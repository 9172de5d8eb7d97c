# Log reading of the command benches

package require tcltest 2
namespace import ::tcltest::*
configure -verbose {start pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib spice.tcl]

proc log_of {name} {
    set channel [open [file join $::here cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

test values-found {named values are read once each} -body {
    set found [spice::values [log_of log_good.txt] {vs_1 code_1}]
    list [dict get $found vs_1] [dict get $found code_1]
} -result {1.29876e+00 1.300000e+01}

test values-missing {a name that was not printed must fail} -body {
    spice::values [log_of log_good.txt] {vs_1 vs_2}
} -returnCodes error -result {vs_2 was not measured}

test values-garbled {a value that is no number must fail} -body {
    spice::values [log_of log_garbled.txt] {vs_1}
} -returnCodes error -match glob -result {vs_1 reads*}

test values-twice {a name printed twice must fail} -body {
    spice::values [log_of log_twice.txt] {vs_1}
} -returnCodes error -result {vs_1 is printed twice}

test cpu-seconds {child CPU time grows with a child's work} -body {
    set before [spice::child_cpu_seconds]
    exec tclsh << {set x 0; for {set i 0} {$i < 3000000} {incr i} {incr x}}
    set after [spice::child_cpu_seconds]
    expr {$after - $before > 0.05}
} -result 1

cleanupTests
