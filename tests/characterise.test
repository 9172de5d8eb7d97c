# Netlist readers, polynomial fit and decision edge of the model's block runs

package require tcltest 2
namespace import ::tcltest::*
configure -verbose {start pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib characterise.tcl]
set cases [file join $here cases]

proc femto {value} {
    format %.2f [expr {$value * 1e15}]
}

# Numbers

test number-suffixes {scale suffixes and plain numbers} -body {
    lmap text {15f 2e-15 1.5p 3u 4.2 1meg} {format %.4g [characterise::number $text]}
} -result {1.5e-14 2e-15 1.5e-12 3e-06 4.2 1e+06}

test number-garbled {a word is not a number} -body {
    characterise::number 15ff.x
} -returnCodes error -match glob -result {*not a number*}

# Netlist

test array-units {units counted by bottom plate, either terminal order} -body {
    set cells [characterise::subcircuits [file join $cases arrays_netlist.spice]]
    lassign [characterise::array_units $cells nerca_hold] top counts size
    list $top [dict get $counts B7] [dict get $counts B5] [dict get $counts B4] [dict get $counts BD] $size
} -result {TOP 2 1 1 1 {1.3 1.3}}

test array-missing-group {an array without one group fails} -body {
    set cells [characterise::subcircuits [file join $cases arrays_netlist.spice]]
    dict set cells broken [list {TOP} [lsearch -all -inline -not -glob [lindex [dict get $cells nerca_hold] 1] {XC6 *}]]
    characterise::array_units $cells broken
} -returnCodes error -match glob -result {*no unit on bottom plate B6*}

test array-extracted {an extracted array: lower-case plates, the dummy ring skipped} -body {
    set cells [characterise::subcircuits [file join $cases arrays_extracted.spice]]
    lassign [characterise::array_units $cells nerca_cdac] top counts size
    list $top [dict get $counts B7] [dict get $counts B0] [dict get $counts BD] [dict size $counts] $size
} -result {TOP 2 1 1 9 {1.3 1.3}}

test array-unit-off-top {a unit between a bottom plate and ground fails} -body {
    set cells [characterise::subcircuits [file join $cases arrays_extracted.spice]]
    characterise::array_units $cells stray
} -returnCodes error -match glob -result {*X1 does not reach the top plate*}

test array-unknown-cell {a cell missing from the netlist fails} -body {
    set cells [characterise::subcircuits [file join $cases arrays_netlist.spice]]
    characterise::array_units $cells nerca_cdac
} -returnCodes error -match glob -result {*no subcircuit nerca_cdac*}

test netlist-missing {a missing netlist fails} -body {
    characterise::subcircuits [file join $cases no_such_netlist.spice]
} -returnCodes error -match glob -result {*cannot read netlist*}

# Polynomial

test polynomial-cubic {a cubic is recovered exactly} -body {
    set xs {0.5 0.6 0.7 0.8 0.9 1.0 1.1}
    set ys [lmap x $xs {expr {0.2 + 0.8 * ($x - 0.8) - 0.1 * ($x - 0.8) ** 2 + 0.05 * ($x - 0.8) ** 3}}]
    lmap value [characterise::polynomial $xs $ys 3 0.8] {format %.6f $value}
} -result {0.200000 0.800000 -0.100000 0.050000}

test follower-degree {the residual decides the degree} -body {
    set xs {0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2}
    set line [lmap x $xs {expr {0.85 * $x - 0.3}}]
    set bent [lmap x $xs {expr {0.85 * $x - 0.3 + 0.02 * ($x - 0.8) ** 2}}]
    list [lindex [characterise::follower_fit $xs $line 0.8] 0] [lindex [characterise::follower_fit $xs $bent 0.8] 0]
} -result {1 2}

test follower-too-few {two points cannot decide a degree} -body {
    characterise::follower_fit {0.5 0.6} {0.1 0.2} 0.55
} -returnCodes error -match glob -result {*three points*}

test polynomial-garbled {a point that is not a number fails} -body {
    characterise::polynomial {0.5 x 0.7} {0.1 0.2 0.3} 1 0.6
} -returnCodes error -match glob -result {*not a pair of numbers*}

# Decision edge

test edge-between-trials {the edge lies half way between the last low and first high trial} -body {
    format %.2f [characterise::decision_edge {-2 -1 0 1 2} {0 0 1.8 1.8 1.8} 0.9]
} -result {-0.50}

test edge-by-count {one decision flipped beside the edge still places it by the count of lows} -body {
    list [format %.2f [characterise::decision_edge {-2 -1 0 1 2} {0 1.8 0 1.8 1.8} 0.9]] \
        [format %.2f [characterise::decision_edge {-2 -1 0 1 2} {0 0 1.8 0 1.8} 0.9]]
} -result {-0.50 0.50}

test edge-uneven {unevenly spaced trials fail} -body {
    characterise::decision_edge {-2 -1 0.5 1 2} {0 0 1.8 1.8 1.8} 0.9
} -returnCodes error -match glob -result {*evenly spaced*}

test edge-outside {no edge within the trials fails either way} -body {
    list [catch {characterise::decision_edge {-1 0 1} {0 0 0} 0.9}] [catch {characterise::decision_edge {-1 0 1} {1.8 1.8 1.8} 0.9}]
} -result {1 1}

test edge-garbled {a decision that is not a number fails} -body {
    characterise::decision_edge {-1 0 1} {0 nan? 1.8} 0.9
} -returnCodes error -match glob -result {*not a number*}

# Transfer deck

# Write the transfer deck for a made-up point and return its lines
proc transfer_lines {} {
    set deck [file join [tcltest::temporaryDirectory] transfer.sp]
    set point [dict create corner tt vdd 1.8 vpix 1.3 header header.spice netlist cells.spice \
        unit_width 1.3 unit_length 1.3]
    characterise::transfer_deck /project $point $deck
    set channel [open $deck r]
    set lines [split [read $channel] \n]
    close $channel
    file delete $deck
    return $lines
}

# Times of the PWL points at which a bench line has stepped up
proc rises {lines name} {
    set line [lsearch -inline -glob $lines "v$name ${name}_source 0 pwl(*"]
    regexp {pwl\(([^)]*)\)} $line -> text
    set times {}
    set previous 0.0
    foreach {time value} $text {
        if {$value > $previous} {
            lappend times $time
        }
        set previous $value
    }
    return $times
}

test transfer-lead-in {the N array holds a dark sample before level 0's signal is sampled} -body {
    set lines [transfer_lines]
    set samp_n [rises $lines samp_n]
    set samp_p [rises $lines samp_p]
    list [llength $samp_n] [expr {[lindex $samp_n 0] < [lindex $samp_p 0]}] [expr {[lindex $samp_n 1] > [lindex $samp_p 0]}]
} -result {2 1 1}

test transfer-reset-level {the reset level is read at level 0's own N sample} -body {
    lsearch -inline -glob [transfer_lines] {meas tran pd_n *}
} -match glob -result {* when v(samp_n)=0.9 fall=2}

# Top plate

test top-plate-charge {charge sharing of a step on one group} -body {
    set capacitances {1e-15 0 0 0 0 0 0 0}
    format %.4f [characterise::top_plate $capacitances 1e-15 2e-15 0.3 {0.5 0.3 0.3 0.3 0.3 0.3 0.3 0.3} 0.3]
} -result {1.5000}

# Measured capacitances

# Steps of an ideal pair of arrays: 256 units of 4 fF and 40 fF on each top plate, so the
# whole top plate holds 1064 fF, VREFN and VREFP step by 50 mV, and each N group moves by
# its share of 0.5 V.
proc ideal_steps {} {
    set total [expr {256 * 4e-15 + 40e-15}]
    set bits [lmap units {1 2 4 8 16 32 64 128} {expr {0.5 * $units * 4e-15 / $total}}]
    dict create refn_n [expr {0.05 * 256 * 4e-15 / $total}] \
        refn_p [expr {0.05 * 248 * 4e-15 / $total}] refp_p [expr {0.05 * 8 * 4e-15 / $total}] bits $bits
}

test measured-ideal {ideal steps give the units, the dummy and the parasitic back} -body {
    set measured [characterise::measured_capacitances [ideal_steps] 4e-15 256 {1 2 4 8 16 32 64 128 1}]
    list [lmap c [dict get $measured n] {femto $c}] [femto [dict get $measured dummy_n]] \
        [femto [dict get $measured parasitic_n]] [femto [lindex [dict get $measured p] 3]] \
        [femto [lindex [dict get $measured p] 7]] [femto [dict get $measured parasitic_p]]
} -result {{4.00 8.00 16.00 32.00 64.00 128.00 256.00 512.00} 4.00 40.00 32.00 512.00 40.00}

test measured-short-msb {an MSB step of 127 units reads 127 units} -body {
    set steps [ideal_steps]
    set bits [dict get $steps bits]
    lset bits 7 [expr {[lindex $bits 7] * 127.0 / 128.0}]
    dict set steps bits $bits
    set measured [characterise::measured_capacitances $steps 4e-15 256 {1 2 4 8 16 32 64 128 1}]
    list [femto [lindex [dict get $measured n] 7]] [femto [dict get $measured dummy_n]]
} -result {508.00 8.00}

test measured-scale {the unit sets the scale and not the ratios} -body {
    set measured [characterise::measured_capacitances [ideal_steps] 2e-15 256 {1 2 4 8 16 32 64 128 1}]
    format %.4f [expr {[dict get $measured parasitic_n] / [lindex [dict get $measured n] 0]}]
} -result {10.0000}

test measured-missing-step {a weights run without the VREFP step fails} -body {
    set steps [ideal_steps]
    dict unset steps refp_p
    characterise::measured_capacitances $steps 4e-15 256 {1 2 4 8 16 32 64 128 1}
} -returnCodes error -match glob -result {*no refp_p step*}

test measured-seven-bits {seven group steps fail} -body {
    set steps [ideal_steps]
    dict set steps bits [lrange [dict get $steps bits] 0 6]
    characterise::measured_capacitances $steps 4e-15 256 {1 2 4 8 16 32 64 128 1}
} -returnCodes error -match glob -result {*one step for each*}

test measured-negative {a step the wrong way fails} -body {
    set steps [ideal_steps]
    dict set steps refn_n [expr {-[dict get $steps refn_n]}]
    characterise::measured_capacitances $steps 4e-15 256 {1 2 4 8 16 32 64 128 1}
} -returnCodes error -match glob -result {*outside 0 to 1*}

test measured-groups-over-array {groups that add to more than their array fail} -body {
    set steps [ideal_steps]
    dict set steps refn_n [expr {[dict get $steps refn_n] * 0.9}]
    characterise::measured_capacitances $steps 4e-15 256 {1 2 4 8 16 32 64 128 1}
} -returnCodes error -match glob -result {*more than their whole array*}

test step-between {a level against the mean of its neighbours, drift taken out} -body {
    format %.4f [characterise::step_between {on 1.2 before 1.0 after 1.1} on before after]
} -result {0.1500}

test step-between-missing {a level that was not read fails} -body {
    characterise::step_between {on 1.2 before 1.0} on before after
} -returnCodes error -match glob -result {*after*}

cleanupTests
