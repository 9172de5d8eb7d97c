# Controller timing

package require tcltest 2
namespace import ::tcltest::*
configure -verbose {start pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib controller.tcl]

proc microseconds {times} {
    lmap time $times {format %.3f [expr {$time * 1e6}]}
}

test starts-mixed {a motion conversion lasts 16 cycles, a conversion 14} -body {
    microseconds [controller::starts {0 1 1 0}]
} -result {1.500 8.500 16.500 24.500 31.500}

test starts-none {no conversion gives the first start alone} -body {
    microseconds [controller::starts {}]
} -result {1.500}

test starts-bad-mode {a mode other than 0 or 1 fails} -body {
    controller::starts {0 2}
} -returnCodes error -match glob -result {*neither 0 nor 1*}

test photocurrent-window {each current fills its own window, longer after a motion conversion} -body {
    # Exposures of 0.1 V on 10 fF: the second window runs 4.5 to 9.0 us, the third 11.5 to 17.0 us
    set wave [controller::photocurrent [controller::starts {0 1 0}] {0.0 0.1 0.1} 10e-15]
    set second [lrange $wave 10 17]
    set third [lrange $wave 18 25]
    list [microseconds [list [lindex $second 0] [lindex $second 6]]] [format %.4e [lindex $second 3]] \
        [microseconds [list [lindex $third 0] [lindex $third 6]]] [format %.4e [lindex $third 3]]
} -result {{4.500 9.000} 2.2222e-10 {11.500 17.000} 1.8182e-10}

test photocurrent-after-motion {a window after a motion conversion is a cycle longer, 5.5 us against 4.5} -body {
    set after_conversion [controller::photocurrent [controller::starts {0 0 0}] {0.0 0.0 0.1} 10e-15]
    set after_motion [controller::photocurrent [controller::starts {0 1 0}] {0.0 0.0 0.1} 10e-15]
    format %.4f [expr {[lindex $after_conversion 21] / [lindex $after_motion 21]}]
} -result {1.2222}

test photocurrent-too-few-starts {an exposure without its start fails} -body {
    controller::photocurrent {1.5e-6} {0.1} 10e-15
} -returnCodes error -match glob -result {*exposures need*}

cleanupTests
