# CPU time of a CI run

package require tcltest 2
namespace import ::tcltest::*
configure -verbose {start pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set script [file join $here .. .ci cpu_time.tcl]
set cases [file join $here cases]

proc report {path} {
    exec [info nameofexecutable] $::script $path
}

test cpu-time-sum {2 s of the shell and 238 s of its children are 4.0 CPU-minutes} -body {
    report [file join $cases times_good.txt]
} -match glob -result {ci: cpu time 4.0 CPU-minutes*}

test cpu-time-garbled {a line with one time must fail} -body {
    report [file join $cases times_garbled.txt]
} -returnCodes error -match glob -result {*garbled line*}

test cpu-time-missing {a missing file must fail} -body {
    report [file join $cases no_such_times.txt]
} -returnCodes error -match glob -result {*no_such_times.txt*}

cleanupTests
