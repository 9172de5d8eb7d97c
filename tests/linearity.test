# DNL and INL of a fine ramp

package require tcltest 2
namespace import ::tcltest::*
configure -verbose {start pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib measure.tcl]

# Codes of a ramp from a dark code, each code given its own number of inputs
proc staircase {dark widths} {
    set codes {}
    for {set code $dark} {$code <= 255} {incr code} {
        set width [expr {[dict exists $widths $code] ? [dict get $widths $code] : 16}]
        for {set input 0} {$input < $width} {incr input} {
            lappend codes $code
        }
    }
    return $codes
}

proc rounded {value} {
    format %.3f $value
}

test linearity-ideal {an even staircase has no DNL and no INL} -body {
    set result [measure::linearity [staircase 8 {}]]
    list [rounded [dict get $result dnl_lsb]] [rounded [dict get $result inl_lsb]] [rounded [dict get $result inputs_per_code]]
} -result {0.000 0.000 16.000}

test linearity-wide-narrow {a wide code beside a narrow one} -body {
    set result [measure::linearity [staircase 8 {100 24 101 8}]]
    set dnl [dict get $result dnl]
    set inl [dict get $result inl]
    set first [dict get $result first]
    list [rounded [lindex $dnl [expr {100 - $first}]]] [rounded [lindex $dnl [expr {101 - $first}]]] \
        [rounded [dict get $result dnl_lsb]] [format %.2f [lindex $inl [expr {101 - $first}]]]
} -result {0.500 -0.500 0.500 0.50}

test linearity-worst-either-order {the worst DNL is the largest magnitude in either order} -body {
    set one [measure::linearity [staircase 8 {50 26 51 10 200 12}]]
    set two [measure::linearity [staircase 8 {50 10 51 26 200 12}]]
    list [rounded [dict get $one dnl_lsb]] [rounded [dict get $two dnl_lsb]]
} -result {0.625 0.625}

test linearity-missing-code {a code that no input reaches reads -1} -body {
    set result [measure::linearity [staircase 8 {127 0 128 32}]]
    set dnl [dict get $result dnl]
    set first [dict get $result first]
    list [rounded [lindex $dnl [expr {127 - $first}]]] [rounded [lindex $dnl [expr {128 - $first}]]] [rounded [dict get $result dnl_lsb]]
} -result {-1.000 1.000 1.000}

test linearity-low-range {codes below the dark code are never counted} -body {
    set result [measure::linearity [staircase 8 {}]]
    list [dict get $result dark] [dict get $result first] [dict get $result last] [llength [dict get $result dnl]]
} -result {8 9 254 246}

test linearity-dark-width {the dark code's own width is not judged} -body {
    set result [measure::linearity [staircase 8 {8 40}]]
    rounded [dict get $result dnl_lsb]
} -result {0.000}

test linearity-garbled {a code that is not a number fails} -body {
    measure::linearity [list 8 9 x 10]
} -returnCodes error -match glob -result {*'x' is not a code*}

test linearity-out-of-range {a code above full scale fails} -body {
    measure::linearity [list 8 9 256]
} -returnCodes error -match glob -result {*'256' is not a code*}

test linearity-empty {no codes fail} -body {
    measure::linearity {}
} -returnCodes error -match glob -result {*needs codes*}

test linearity-no-full-scale {a ramp that stops short of full scale fails} -body {
    measure::linearity [lrange [staircase 8 {}] 0 1000]
} -returnCodes error -match glob -result {*never reaches code 255*}

cleanupTests
