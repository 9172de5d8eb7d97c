# Judging the logs of the README's typical-corner runs (make ramp, make motion)

package require tcltest 2
namespace import ::tcltest::*
configure -verbose {start pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib typical.tcl]

proc log_of {name} {
    set channel [open [file join $::here cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# The same pattern, count and figures as benches/ramp.tcl
set conversion_pattern {^channel: conversion .*$}
set figure_names {fit_error_lsb reversals swing_v swing_fit_v energy_pj}

test ramp-complete {a log with all 17 conversions and each figure once is complete} -body {
    lassign [typical::judge [log_of ramp_log_good.txt] $conversion_pattern 17 $figure_names] lines complete
    list $complete [llength $lines] [lindex $lines end]
} -result {1 22 {energy_pj = 13.122}}

test ramp-short {a log that lacks a conversion is not complete} -body {
    lassign [typical::judge [log_of ramp_log_short.txt] $conversion_pattern 17 $figure_names] lines complete
    set complete
} -result 0

test ramp-figure-twice {a figure printed twice leaves the log incomplete} -body {
    lassign [typical::judge [log_of ramp_log_twice.txt] $conversion_pattern 17 $figure_names] lines complete
    set complete
} -result 0

test ramp-figure-absent {a figure that was not printed leaves the log incomplete} -body {
    lassign [typical::judge [log_of ramp_log_good.txt] $conversion_pattern 17 [list {*}$figure_names model_error_lsb]] lines complete
    set complete
} -result 0

cleanupTests
