# Transfer and energy measurements

package require Tcl 8.6
package provide nerca_measure 1.0

namespace eval measure {
    variable full_code 255
    variable least_steps 8
}

# Read a table of numbers, one row a line
proc measure::read_columns {path {columns 0}} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {$columns > 0 && [llength $fields] != $columns} {
            error "line $number of $path is garbled: expected $columns fields, found [llength $fields]"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "line $number of $path is garbled: '$field' is not a number"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] == 0} {
        error "$path holds no data"
    }
    return $rows
}

# Fit y = gain * x + offset by least squares
proc measure::fit {xs ys} {
    set count [llength $xs]
    if {$count != [llength $ys]} {
        error "fit needs as many inputs as outputs"
    }
    if {$count < 2} {
        error "fit needs two points or more"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set denominator [expr {$count * $sxx - $sx * $sx}]
    if {abs($denominator) < 1e-30} {
        error "fit needs inputs that differ"
    }
    set gain [expr {($count * $sxy - $sx * $sy) / $denominator}]
    set offset [expr {($sy - $gain * $sx) / $count}]
    return [list $gain $offset]
}

# Keep the steps below full scale, in input order
proc measure::unsaturated {xs codes} {
    variable full_code
    variable least_steps
    if {[llength $xs] != [llength $codes]} {
        error "as many inputs as codes are needed"
    }
    set keptx {}
    set keptc {}
    foreach x $xs code $codes {
        if {![string is integer -strict $code] || $code < 0 || $code > $full_code} {
            error "'$code' is not a code"
        }
        if {$code < $full_code} {
            lappend keptx $x
            lappend keptc $code
        }
    }
    if {[llength $keptc] < $least_steps} {
        error "only [llength $keptc] steps lie below code $full_code, at least $least_steps are needed"
    }
    return [list $keptx $keptc]
}

# Largest distance of a code from the gain-and-offset fit, in LSB
proc measure::fit_error {xs codes} {
    lassign [unsaturated $xs $codes] keptx keptc
    lassign [fit $keptx $keptc] gain offset
    set worst 0.0
    foreach x $keptx code $keptc {
        set error [expr {abs($code - ($gain * $x + $offset))}]
        if {$error > $worst} {
            set worst $error
        }
    }
    return $worst
}

# Count the steps whose code falls below the one before
proc measure::reversals {codes} {
    set count 0
    set previous {}
    foreach code $codes {
        if {![string is integer -strict $code]} {
            error "'$code' is not a code"
        }
        if {$previous ne "" && $code < $previous} {
            incr count
        }
        set previous $code
    }
    return $count
}

# Input at the last step below full scale
proc measure::swing {xs codes} {
    lassign [unsaturated $xs $codes] keptx keptc
    return [lindex $keptx end]
}

# Input at which the gain-and-offset fit of the unsaturated steps reaches full scale
proc measure::fit_swing {xs codes} {
    variable full_code
    lassign [unsaturated $xs $codes] keptx keptc
    lassign [fit $keptx $keptc] gain offset
    if {$gain <= 0} {
        error "the fitted transfer does not rise"
    }
    return [expr {($full_code - $offset) / $gain}]
}

# Integrate power over a window by the trapezoid rule
proc measure::energy {times powers start stop} {
    if {[llength $times] != [llength $powers] || [llength $times] < 2} {
        error "energy needs matching time and power samples, two or more"
    }
    if {$stop <= $start} {
        error "energy window is empty"
    }
    if {$start < [lindex $times 0] || $stop > [lindex $times end]} {
        error "energy window lies outside the samples"
    }
    set total 0.0
    set lastt {}
    set lastp {}
    foreach t $times p $powers {
        if {$lastt ne "" && $t < $lastt} {
            error "time runs backwards at $t"
        }
        if {$lastt ne "" && $t > $start && $lastt < $stop} {
            set t0 [expr {max($lastt, $start)}]
            set t1 [expr {min($t, $stop)}]
            if {$t1 > $t0} {
                set slope [expr {($p - $lastp) / ($t - $lastt)}]
                set p0 [expr {$lastp + $slope * ($t0 - $lastt)}]
                set p1 [expr {$lastp + $slope * ($t1 - $lastt)}]
                set total [expr {$total + 0.5 * ($p0 + $p1) * ($t1 - $t0)}]
            }
        }
        set lastt $t
        set lastp $p
    }
    return $total
}

# Root of the sum of squares
proc measure::rss {values} {
    if {[llength $values] == 0} {
        error "rss needs one value or more"
    }
    set sum 0.0
    foreach value $values {
        if {![string is double -strict $value]} {
            error "'$value' is not a number"
        }
        set sum [expr {$sum + $value * $value}]
    }
    return [expr {sqrt($sum)}]
}

# Find the least passing value by a fixed number of halvings
proc measure::bisect {low high steps passes} {
    if {$high <= $low} {
        error "bisection needs low below high"
    }
    if {![{*}$passes $high]} {
        error "bisection: $high does not pass"
    }
    if {[{*}$passes $low]} {
        error "bisection: $low already passes"
    }
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[{*}$passes $middle]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return $high
}

# Difference of two dark conversions' top-plate levels, in LSB, less what their swings explain
# Each level is TOPP - TOPN with the MSB on trial; first_next is the first conversion's level
# one cycle later, with the MSB rejected and bit 6 on trial, 64 units away.
proc measure::memory {first_msb first_next second_msb gain swing_difference} {
    set step [expr {($first_next - $first_msb) / 64.0}]
    if {$step <= 0} {
        error "the top plates did not rise by 64 units after the MSB was rejected"
    }
    return [expr {($first_msb - $second_msb) / $step - $gain * $swing_difference}]
}

# DNL and INL of a fine ramp's codes, in input order from the dark input on
# Codes strictly between the dark code and full scale count. Each code's width is
# its number of inputs, so an unreached code in that range has a DNL of -1. The INL
# is read at the codes' lower edges against their gain-and-offset fit.
proc measure::linearity {codes} {
    variable full_code
    if {[llength $codes] == 0} {
        error "linearity needs codes"
    }
    set counts [dict create]
    foreach code $codes {
        if {![string is integer -strict $code] || $code < 0 || $code > $full_code} {
            error "'$code' is not a code"
        }
        dict incr counts $code
    }
    set dark [lindex $codes 0]
    set first [expr {$dark + 1}]
    set last [expr {$full_code - 1}]
    if {$last - $first < 1} {
        error "the dark code $dark leaves fewer than two codes below $full_code"
    }
    if {![dict exists $counts $full_code]} {
        error "the ramp never reaches code $full_code"
    }

    # widths of the codes in range
    set widths {}
    for {set code $first} {$code <= $last} {incr code} {
        lappend widths [expr {[dict exists $counts $code] ? [dict get $counts $code] : 0}]
    }
    set mean [expr {double([::tcl::mathop::+ {*}$widths]) / [llength $widths]}]
    if {$mean <= 0} {
        error "no input lands strictly between codes $dark and $full_code"
    }
    set dnl [lmap width $widths {expr {$width / $mean - 1.0}}]

    # lower edges, counted in inputs from the start of the ramp
    set below 0
    foreach code $codes {
        if {$code < $first} {
            incr below
        }
    }
    set edges [list $below]
    foreach width $widths {
        lappend edges [expr {[lindex $edges end] + $width}]
    }
    set edge_codes {}
    for {set code $first} {$code <= $full_code} {incr code} {
        lappend edge_codes $code
    }
    lassign [fit $edge_codes $edges] slope offset
    set inl [lmap code $edge_codes edge $edges {expr {($edge - ($slope * $code + $offset)) / $slope}}]

    return [dict create dark $dark first $first last $last inputs_per_code $mean \
        dnl $dnl inl $inl dnl_lsb [worst $dnl] inl_lsb [worst $inl]]
}

# Largest magnitude in a list
proc measure::worst {values} {
    set result 0.0
    foreach value $values {
        set result [expr {max($result, abs($value))}]
    }
    return $result
}

# Count wrong motion results
# Each result is {ref changed up code full}, with full the code of a full conversion of the
# same exposure. A change must be reported at th + 2 or more from ref and must not be at
# th - 1 or less, a reported change must carry the right sign, and its code must lie within
# 1 of full. Returns the count and a reason for each wrong result.
proc measure::motion_errors {threshold results} {
    variable full_code
    if {![string is integer -strict $threshold] || $threshold < 0 || $threshold > 15} {
        error "threshold '$threshold' is not a whole number from 0 to 15"
    }
    if {[llength $results] == 0} {
        error "no motion results to judge"
    }
    set count 0
    set reasons {}
    foreach result $results {
        if {[llength $result] != 5} {
            error "motion result '$result' does not hold ref, changed, up, code and full"
        }
        lassign $result ref changed up code full
        foreach value [list $ref $code $full] {
            if {![string is integer -strict $value] || $value < 0 || $value > $full_code} {
                error "motion result '$result' holds '$value', not a code"
            }
        }
        foreach flag [list $changed $up] {
            if {$flag ni {0 1}} {
                error "motion result '$result' holds flag '$flag', not 0 or 1"
            }
        }
        set difference [expr {$full - $ref}]
        set reason ""
        if {abs($difference) >= $threshold + 2 && !$changed} {
            set reason "change of $difference missed"
        } elseif {abs($difference) <= $threshold - 1 && $changed} {
            set reason "change reported at $difference"
        } elseif {$changed && $up != ($difference > 0)} {
            set reason "change of $difference reported with up $up"
        } elseif {$changed && abs($code - $full) > 1} {
            set reason "changed code $code against $full"
        }
        if {$reason ne ""} {
            incr count
            lappend reasons $reason
        }
    }
    return [list $count $reasons]
}

# Compare the model's codes with the transistors' on the same steps
# Returns the largest difference, the number of steps that differ and the mean signed
# difference, model less transistors.
proc measure::agreement {model_codes codes} {
    if {[llength $model_codes] != [llength $codes] || [llength $codes] == 0} {
        error "agreement needs as many model codes as codes, one or more"
    }
    set largest 0
    set differing 0
    set sum 0
    foreach model $model_codes code $codes {
        if {![string is integer -strict $model] || ![string is integer -strict $code]} {
            error "agreement needs whole codes, not '$model' and '$code'"
        }
        set difference [expr {$model - $code}]
        set largest [expr {max($largest, abs($difference))}]
        incr differing [expr {$difference != 0}]
        incr sum $difference
    }
    return [list $largest $differing [expr {double($sum) / [llength $codes]}]]
}

# DNL of a binary array from its groups' weights, least significant first
# Every code whose lowest set bit is j steps by w_j less the sum of the lower groups, so the
# eight carries give every step. Returns the largest magnitude and the DNL at each carry.
proc measure::weights_dnl {weights} {
    if {[llength $weights] != 8} {
        error "weights_dnl needs 8 group weights, not [llength $weights]"
    }
    set total 0.0
    foreach weight $weights {
        if {![string is double -strict $weight] || $weight <= 0} {
            error "group weight '$weight' is not a positive number"
        }
        set total [expr {$total + $weight}]
    }
    set average [expr {$total / 255.0}]
    set lower 0.0
    set worst 0.0
    set carries {}
    foreach weight $weights {
        set dnl [expr {($weight - $lower) / $average - 1.0}]
        lappend carries $dnl
        set worst [expr {max($worst, abs($dnl))}]
        set lower [expr {$lower + $weight}]
    }
    return [list $worst $carries]
}
