# Measurement procedures

package require tcltest 2
namespace import ::tcltest::*
configure -verbose {start pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib measure.tcl]
set cases [file join $here cases]

proc column {rows index} {
    lmap row $rows {lindex $row $index}
}

# Fit

test fit-known-line {gain and offset of an exact line} -body {
    lassign [measure::fit {0 1 2 3} {8 408 808 1208}] gain offset
    list [format %.6f $gain] [format %.6f $offset]
} -result {400.000000 8.000000}

test fit-negative-gain {a falling line keeps its sign} -body {
    lassign [measure::fit {0 1 2} {10 8 6}] gain offset
    list [format %.3f $gain] [format %.3f $offset]
} -result {-2.000 10.000}

test fit-one-point {one point cannot be fitted} -body {
    measure::fit {1} {2}
} -returnCodes error -match glob -result {*two points*}

# Fit error

test fit-error-ideal {an exact ramp has no error} -body {
    set rows [measure::read_columns [file join $cases ramp_ideal.txt] 2]
    format %.6f [measure::fit_error [column $rows 0] [column $rows 1]]
} -result {0.000000}

test fit-error-positive-first {a larger positive error before a smaller negative one} -body {
    # Codes on 8 + 20 k with +3 at step 2 and -1 at step 6; the fit is found and the worst is near 3
    set xs {0 1 2 3 4 5 6 7 8 9}
    set codes {8 28 51 68 88 108 127 148 168 188}
    set worst [measure::fit_error $xs $codes]
    expr {$worst > 2.5 && $worst < 3.0}
} -result 1

test fit-error-negative-first {a larger negative error before a smaller positive one} -body {
    set xs {0 1 2 3 4 5 6 7 8 9}
    set codes {8 28 45 68 88 108 129 148 168 188}
    set worst [measure::fit_error $xs $codes]
    expr {$worst > 2.5 && $worst < 3.0}
} -result 1

test fit-error-not-halved {a step of 2 codes off a line reads near 2, not 1 or 4} -body {
    set xs {0 1 2 3 4 5 6 7 8 9 10}
    set codes {8 28 48 68 88 110 128 148 168 188 208}
    set worst [measure::fit_error $xs $codes]
    expr {$worst > 1.6 && $worst < 2.0}
} -result 1

test fit-error-ignores-saturated {steps at 255 stay out of the fit} -body {
    set xs {0 1 2 3 4 5 6 7 8 9}
    set codes {8 28 48 68 88 108 128 148 255 255}
    format %.6f [measure::fit_error $xs $codes]
} -result {0.000000}

test fit-error-too-few-steps {fewer than eight unsaturated steps must fail} -body {
    measure::fit_error {0 1 2 3 4 5 6 7 8} {8 40 80 120 160 200 240 255 255}
} -returnCodes error -match glob -result {*only 7 steps*}

test fit-error-bad-code {a code above 255 is refused} -body {
    measure::fit_error {0 1 2 3 4 5 6 7 8} {8 40 80 120 160 200 240 250 256}
} -returnCodes error -match glob -result {*not a code*}

# Reversals

test reversals-monotonic {a rising ramp has none} -body {
    measure::reversals {8 28 48 48 68 255 255}
} -result 0

test reversals-one {a single drop counts once} -body {
    measure::reversals {8 28 27 48 68}
} -result 1

test reversals-two {two drops, in either place, count twice} -body {
    list [measure::reversals {8 7 28 48 47}] [measure::reversals {10 28 20 48 30}]
} -result {2 2}

test reversals-rising-input-only {a falling sequence counts every step} -body {
    measure::reversals {40 30 20 10}
} -result 3

# Swing

test swing-last-unsaturated {swing is the input of the last step below 255} -body {
    set rows [measure::read_columns [file join $cases ramp_ideal.txt] 2]
    measure::swing [column $rows 0] [column $rows 1]
} -result 0.60

test swing-too-few-steps {fewer than eight unsaturated steps must fail} -body {
    measure::swing {0 0.1 0.2 0.3 0.4} {8 60 120 180 255}
} -returnCodes error -match glob -result {*only 4 steps*}

test fit-swing-ideal {the fit of gain 400 and offset 8 reaches 255 at 0.6175 V} -body {
    set rows [measure::read_columns [file join $cases ramp_ideal.txt] 2]
    format %.4f [measure::fit_swing [column $rows 0] [column $rows 1]]
} -result 0.6175

test fit-swing-double-gain {twice the gain halves the swing} -body {
    set xs {0 0.025 0.05 0.075 0.1 0.125 0.15 0.175 0.2}
    set codes [lmap x $xs {expr {int(round(8 + 800 * $x))}}]
    format %.5f [measure::fit_swing $xs $codes]
} -result 0.30875

test fit-swing-falling {a falling transfer has no full-scale swing} -body {
    measure::fit_swing {0 0.1 0.2 0.3 0.4 0.5 0.6 0.7} {200 180 160 140 120 100 80 60}
} -returnCodes error -match glob -result {*does not rise*}

test fit-swing-garbled {a code that is no number must fail} -body {
    measure::fit_swing {0 0.1 0.2 0.3 0.4 0.5 0.6 0.7} {8 48 88 x 168 208 248 255}
} -returnCodes error -match glob -result {*not a code*}

# Energy

test energy-square {2 mW for 2 us is 4 nJ} -body {
    set rows [measure::read_columns [file join $cases power_square.txt] 2]
    format %.4e [measure::energy [column $rows 0] [column $rows 1] 0 5e-6]
} -result {4.0000e-09}

test energy-window {a window cutting the pulse keeps only its part} -body {
    set rows [measure::read_columns [file join $cases power_square.txt] 2]
    format %.4e [measure::energy [column $rows 0] [column $rows 1] 2e-6 4e-6]
} -result {2.0000e-09}

test energy-ramp {a linear ramp integrates to its mean} -body {
    format %.4e [measure::energy {0 1e-6} {0 1e-3} 0 1e-6]
} -result {5.0000e-10}

test energy-sign {negative power stays negative} -body {
    format %.4e [measure::energy {0 1e-6} {-1e-3 -1e-3} 0 1e-6]
} -result {-1.0000e-09}

test energy-outside {a window past the samples must fail} -body {
    measure::energy {0 1e-6} {1 1} 0 2e-6
} -returnCodes error -match glob -result {*outside*}

# Memory

test memory-none {equal levels and equal swings give no memory} -body {
    format %.3f [measure::memory -0.2 -0.075 -0.2 460 0.0]
} -result {0.000}

test memory-known {a level 2 mV lower after full scale reads about -1 LSB} -body {
    # 64 units span 0.125 V, so one unit is 1.953 mV
    format %.3f [measure::memory -0.202 -0.077 -0.200 460 0.0]
} -result {-1.024}

test memory-sign {a higher level reads positive} -body {
    format %.3f [measure::memory -0.198 -0.073 -0.200 460 0.0]
} -result {1.024}

test memory-swing-removed {a level change that the swing explains is no memory} -body {
    # 1 mV more swing at 512 codes a volt is 0.512 LSB, which the level also shows
    format %.3f [measure::memory [expr {-0.2 + 0.512 * 0.125 / 64}] [expr {-0.075 + 0.512 * 0.125 / 64}] -0.2 512 0.001]
} -result {0.000}

test memory-no-step {top plates that did not move must fail} -body {
    measure::memory -0.2 -0.2 -0.2 460 0.0
} -returnCodes error -match glob -result {*did not rise*}

# Files

test read-missing {a missing file must fail} -body {
    measure::read_columns [file join $cases no_such_file.txt] 2
} -returnCodes error -match glob -result {cannot read*}

test read-garbled {a field that is no number must fail} -body {
    measure::read_columns [file join $cases ramp_garbled.txt] 2
} -returnCodes error -match glob -result {line 3 of * is garbled*}

test read-short-line {a line with a missing field must fail} -body {
    measure::read_columns [file join $cases ramp_short_line.txt] 2
} -returnCodes error -match glob -result {line 2 of * is garbled*}

# Sums and searches

test rss-known {3 and 4 give 5} -body {
    measure::rss {3 4}
} -result 5.0

test rss-sign {a negative term adds like a positive one} -body {
    measure::rss {-3 4}
} -result 5.0

test bisect-threshold {the least passing value of a step at 3.2} -body {
    proc passes {value} { expr {$value >= 3.2} }
    format %.3f [measure::bisect 0 10 20 passes]
} -result {3.200}

test bisect-high-fails {a high end that fails must fail} -body {
    proc never {value} { return 0 }
    measure::bisect 0 10 5 never
} -returnCodes error -match glob -result {*does not pass*}


# Motion results

test motion-right-results {every result right, at both sides and in the band} -body {
    measure::motion_errors 4 {
        {100 0 0 100 101} {100 0 0 100 97} {100 1 1 109 109} {100 1 0 84 85}
        {100 1 1 105 105} {100 0 0 100 104} {100 1 0 96 96} {100 0 0 100 95}
    }
} -result {0 {}}

test motion-missed-change {a change of th + 2 not reported, above and below} -body {
    measure::motion_errors 4 {{100 0 0 100 106} {100 0 0 100 94} {100 0 0 100 105}}
} -result {2 {{change of 6 missed} {change of -6 missed}}}

test motion-false-change {a change reported at th - 1, either sign} -body {
    measure::motion_errors 4 {{100 1 1 103 103} {100 1 0 97 97} {100 1 1 104 104}}
} -result {2 {{change reported at 3} {change reported at -3}}}

test motion-wrong-sign {a change reported as brighter when it is darker} -body {
    measure::motion_errors 4 {{100 1 1 90 90} {100 1 0 110 110}}
} -result {2 {{change of -10 reported with up 1} {change of 10 reported with up 0}}}

test motion-code-off {a changed code 2 from the full conversion, in both orders} -body {
    measure::motion_errors 4 {{100 1 1 112 110} {100 1 1 108 110} {100 1 1 111 110}}
} -result {2 {{changed code 112 against 110} {changed code 108 against 110}}}

test motion-threshold-zero {th of 0 takes any change of 2 and rejects none} -body {
    measure::motion_errors 0 {{100 1 1 102 102} {100 0 0 100 101} {100 1 0 99 99}}
} -result {0 {}}

test motion-none {no results cannot be judged} -body {
    measure::motion_errors 4 {}
} -returnCodes error -match glob -result {*no motion results*}

test motion-garbled {a result with a missing field fails} -body {
    measure::motion_errors 4 {{100 0 0 100}}
} -returnCodes error -match glob -result {*does not hold*}

test motion-not-a-code {a code out of range fails} -body {
    measure::motion_errors 4 {{100 0 0 256 101}}
} -returnCodes error -match glob -result {*not a code*}

test motion-bad-flag {a flag that is not 0 or 1 fails} -body {
    measure::motion_errors 4 {{100 2 0 100 101}}
} -returnCodes error -match glob -result {*not 0 or 1*}

test motion-bad-threshold {a threshold out of range fails} -body {
    measure::motion_errors 16 {{100 0 0 100 101}}
} -returnCodes error -match glob -result {*threshold*}

# Model agreement

test agreement-known {largest, count and mean of a known set, low before high} -body {
    lassign [measure::agreement {7 20 41 60} {8 20 40 62}] largest differing mean
    list $largest $differing [format %.3f $mean]
} -result {2 3 -0.500}

test agreement-order {the largest is found in either order} -body {
    list [lindex [measure::agreement {10 13} {11 10}] 0] [lindex [measure::agreement {13 10} {10 11}] 0]
} -result {3 3}

test agreement-equal {equal codes differ nowhere} -body {
    measure::agreement {7 8 9} {7 8 9}
} -result {0 0 0.0}

test agreement-lengths {codes of unequal length fail} -body {
    measure::agreement {7 8} {7}
} -returnCodes error -match glob -result {*as many*}

test agreement-garbled {a code that is not a whole number fails} -body {
    measure::agreement {7 x} {7 8}
} -returnCodes error -match glob -result {*whole codes*}


# DNL from group weights

test weights-dnl-ideal {binary weights give no DNL} -body {
    lassign [measure::weights_dnl {1 2 4 8 16 32 64 128}] worst
    format %.6f $worst
} -result {0.000000}

test weights-dnl-scale {the unit does not matter} -body {
    lassign [measure::weights_dnl {0.5 1 2 4 8 16 32 64}] worst
    format %.6f $worst
} -result {0.000000}

test weights-dnl-msb-127 {an MSB of 127 units misses the mid-scale code} -body {
    lassign [measure::weights_dnl {1 2 4 8 16 32 64 127}] worst carries
    list [format %.3f $worst] [format %.3f [lindex $carries 7]]
} -result {1.000 -1.000}

test weights-dnl-lsb-large {a least group 1.2 units wide} -body {
    # Total 255.2, average 1.000784; the LSB step reads 0.199 and the bit 1 step 0.799 - 1
    lassign [measure::weights_dnl {1.2 2 4 8 16 32 64 128}] worst carries
    list [format %.3f $worst] [format %.3f [lindex $carries 0]] [format %.3f [lindex $carries 1]]
} -result {0.201 0.199 -0.201}

test weights-dnl-order {the worst is found whether the larger error is low or high} -body {
    set low [lindex [measure::weights_dnl {1.3 2 4 8 16 32 64 128.1}] 0]
    set high [lindex [measure::weights_dnl {1.1 2 4 8 16 32 64 128.3}] 0]
    list [expr {$low > 0.29 && $low < 0.31}] [expr {$high > 0.19 && $high < 0.21}]
} -result {1 1}

test weights-dnl-count {seven weights fail} -body {
    measure::weights_dnl {1 2 4 8 16 32 64}
} -returnCodes error -match glob -result {*8 group weights*}

test weights-dnl-garbled {a weight that is not a positive number fails} -body {
    measure::weights_dnl {1 2 4 x 16 32 64 128}
} -returnCodes error -match glob -result {*not a positive number*}

test weights-dnl-negative {a negative step fails} -body {
    measure::weights_dnl {1 2 4 -8 16 32 64 128}
} -returnCodes error -match glob -result {*not a positive number*}

cleanupTests
