# Block runs for the channel model

package require Tcl 8.6
package provide nerca_characterise 1.0

namespace eval characterise {
    # follower levels: photodiode steps below the reset level
    variable levels 10
    variable level_step 0.085
    variable least_column 0.05
    variable pd_capacitance 25.5e-15

    # comparator trials: column steps between the two samples
    variable trial_step 0.4e-3
    variable trials 7
    variable trial_cpu 0.0

    # polynomial degree: the least whose largest residual is under residual_bar
    variable residual_bar 0.1e-3
    variable highest_degree 6

    variable groups {B0 B1 B2 B3 B4 B5 B6 B7}
    variable mim sky130_fd_pr__cap_mim_m3_1
    variable vrefp 0.5
    variable vrefn 0.0
    variable vcm 1.45

    # reference step of the weights run
    variable weight_step 0.05
}

# Read a number with an optional SPICE scale suffix
proc characterise::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set text [string tolower [string trim $text]]
    if {[string is double -strict $text]} {
        return [expr {double($text)}]
    }
    if {[regexp {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])[a-z]*$} $text -> mantissa suffix]
        && [string is double -strict $mantissa]} {
        return [expr {$mantissa * [dict get $scales $suffix]}]
    }
    error "'$text' is not a number"
}

# Split a netlist into subcircuits: name -> {ports lines}
proc characterise::subcircuits {path} {
    if {![file readable $path]} {
        error "cannot read netlist $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # join continuation lines
    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set cells [dict create]
    set name {}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $fields 0]]
        if {$first eq ".subckt"} {
            set name [lindex $fields 1]
            set ports [lmap field [lrange $fields 2 end] {
                if {[string first = $field] >= 0} continue
                set field
            }]
            dict set cells $name [list $ports {}]
        } elseif {$first eq ".ends"} {
            set name {}
        } elseif {$name ne "" && [llength $fields] > 0 && ![string match {[*$]*} $first]} {
            lassign [dict get $cells $name] ports body
            lappend body $fields
            dict set cells $name [list $ports $body]
        }
    }
    return $cells
}

# Units of each binary group of an array, by bottom-plate net, and the unit's size
proc characterise::array_units {cells cell} {
    variable groups
    variable mim
    if {![dict exists $cells $cell]} {
        error "the netlist has no subcircuit $cell"
    }
    lassign [dict get $cells $cell] ports body
    set top [lindex $ports 0]
    set ground [lindex $ports end]
    set counts [dict create]
    set size {}
    foreach fields $body {
        if {[string tolower [lindex $fields 3]] ne $mim} {
            continue
        }
        lassign $fields device plus minus

        # Skip the ring of dummies around a drawn array, both plates on ground
        if {[string equal -nocase $plus $ground] && [string equal -nocase $minus $ground]} {
            continue
        }
        # An extraction may give the bottom-plate nets in lower case.
        if {[string equal -nocase $plus $top]} {
            set bottom [string toupper $minus]
        } elseif {[string equal -nocase $minus $top]} {
            set bottom [string toupper $plus]
        } else {
            error "$cell: $device does not reach the top plate $top"
        }
        set width {}
        set length {}
        foreach field [lrange $fields 4 end] {
            regexp -nocase {^w=(.+)$} $field -> width
            regexp -nocase {^l=(.+)$} $field -> length
            if {[regexp -nocase {^(m|mf)=(.+)$} $field -> key count] && [number $count] != 1} {
                error "$cell: $device has $field; each unit must be its own instance"
            }
        }
        if {$width eq "" || $length eq ""} {
            error "$cell: $device has no W or L"
        }
        set this [list [number $width] [number $length]]
        if {$size eq ""} {
            set size $this
        } elseif {$size ne $this} {
            error "$cell: $device is [join $this x] um, other units are [join $size x] um"
        }
        dict incr counts $bottom
    }
    foreach net [concat $groups BD] {
        if {![dict exists $counts $net]} {
            error "$cell has no unit on bottom plate $net"
        }
    }
    if {[dict size $counts] != [llength $groups] + 1} {
        error "$cell has bottom plates [dict keys $counts], not [concat $groups BD]"
    }
    return [list $top $counts $size]
}

# Least-squares polynomial in (x - center): coefficients from degree 0 up
proc characterise::polynomial {xs ys degree center} {
    set count [llength $xs]
    if {$count != [llength $ys]} {
        error "polynomial fit needs as many inputs as outputs"
    }
    if {$degree < 0 || $count < $degree + 2} {
        error "a degree $degree fit needs [expr {$degree + 2}] points or more, not $count"
    }
    set size [expr {$degree + 1}]

    # normal equations
    set matrix {}
    for {set row 0} {$row < $size} {incr row} {
        set line {}
        for {set column 0} {$column <= $size} {incr column} {
            lappend line 0.0
        }
        lappend matrix $line
    }
    foreach x $xs y $ys {
        if {![string is double -strict $x] || ![string is double -strict $y]} {
            error "polynomial fit: '$x, $y' is not a pair of numbers"
        }
        set u [expr {$x - $center}]
        for {set row 0} {$row < $size} {incr row} {
            for {set column 0} {$column < $size} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column] + $u ** ($row + $column)}]
            }
            lset matrix $row $size [expr {[lindex $matrix $row $size] + $y * $u ** $row}]
        }
    }

    # elimination with partial pivoting
    for {set pivot 0} {$pivot < $size} {incr pivot} {
        set best $pivot
        for {set row [expr {$pivot + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $pivot]) > abs([lindex $matrix $best $pivot])} {
                set best $row
            }
        }
        if {abs([lindex $matrix $best $pivot]) < 1e-300} {
            error "polynomial fit: the inputs do not fix a degree $degree polynomial"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $best]
        lset matrix $best $swap
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $pivot} continue
            set factor [expr {[lindex $matrix $row $pivot] / [lindex $matrix $pivot $pivot]}]
            for {set column $pivot} {$column <= $size} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column] - $factor * [lindex $matrix $pivot $column]}]
            }
        }
    }
    set coefficients {}
    for {set row 0} {$row < $size} {incr row} {
        lappend coefficients [expr {[lindex $matrix $row $size] / [lindex $matrix $row $row]}]
    }
    return $coefficients
}

# Value of the polynomial at x
proc characterise::evaluate {coefficients center x} {
    set u [expr {$x - $center}]
    set value 0.0
    foreach coefficient [lreverse $coefficients] {
        set value [expr {$value * $u + $coefficient}]
    }
    return $value
}

# Largest distance of the points from the polynomial
proc characterise::residual {coefficients center xs ys} {
    set worst 0.0
    foreach x $xs y $ys {
        set worst [expr {max($worst, abs($y - [evaluate $coefficients $center $x]))}]
    }
    return $worst
}

# Fit the lowest degree whose residual is under the bar, else the best one
# Returns the degree, its coefficients and its residual.
proc characterise::follower_fit {xs ys center} {
    variable residual_bar
    variable highest_degree
    set best {}
    set top [expr {min($highest_degree, [llength $xs] - 2)}]
    if {$top < 1} {
        error "the follower fit needs three points or more"
    }
    for {set degree 1} {$degree <= $top} {incr degree} {
        set coefficients [polynomial $xs $ys $degree $center]
        set worst [residual $coefficients $center $xs $ys]
        if {$best eq "" || $worst < [lindex $best 2]} {
            set best [list $degree $coefficients $worst]
        }
        if {$worst <= $residual_bar} {
            return [list $degree $coefficients $worst]
        }
    }
    return $best
}

# Top plate after sampling v_sampled, each group's bottom plate then at its level
proc characterise::top_plate {capacitances dummy parasitic v_sampled levels v_dummy} {
    variable vcm
    set total [expr {$dummy + $parasitic}]
    set charge [expr {$dummy * ($v_dummy - $v_sampled)}]
    foreach capacitance $capacitances level $levels {
        set total [expr {$total + $capacitance}]
        set charge [expr {$charge + $capacitance * ($level - $v_sampled)}]
    }
    return [expr {$vcm + $charge / $total}]
}

# Sampled level that leaves the top plate at top once each bottom plate is at its level
proc characterise::sampled_level {capacitances dummy parasitic top levels v_dummy} {
    variable vcm
    set total $dummy
    set charge [expr {$dummy * $v_dummy}]
    foreach capacitance $capacitances level $levels {
        set total [expr {$total + $capacitance}]
        set charge [expr {$charge + $capacitance * $level}]
    }
    return [expr {($charge - ($top - $vcm) * ($total + $parasitic)) / $total}]
}

# Bottom-plate levels of an array holding a code
proc characterise::code_levels {code} {
    variable vrefp
    variable vrefn
    set levels {}
    for {set bit 0} {$bit < 8} {incr bit} {
        lappend levels [expr {($code >> $bit) & 1 ? $vrefp : $vrefn}]
    }
    return $levels
}

# Supplies, references and the channel, driven by bench lines through 1 kohm
# The code lines named in owned are left for the caller to drive.
proc characterise::bench_lines {root point {owned {}}} {
    set vdd [dict get $point vdd]
    set lines {}
    lappend lines ".include [dict get $point header]"
    lappend lines ".include [dict get $point netlist]"
    lappend lines ".include [file join $root spice nerca_channel.spice]"
    lappend lines ".include [file join $root benches lib bench_parts.sp]"
    lappend lines "vvdd vdd 0 $vdd" "vvddpix vddpix 0 $vdd"
    lappend lines "vrefp refp_source 0 $characterise::vrefp" "xrefp vrefp refp_source 0 bench_reference"
    lappend lines "vrefn refn_source 0 $characterise::vrefn" "xrefn vrefn refn_source 0 bench_reference"
    lappend lines "vvcm vcm_source 0 $characterise::vcm" "xvcm vcm vcm_source 0 bench_reference"
    lappend lines "vvpix vpix_source 0 [dict get $point vpix]" "xvpix vpix vpix_source 0 bench_reference"
    foreach line {col_rst sel pix_rst samp_p samp_n bot_p bot_n cmp_clk dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0} {
        lappend lines "r$line ${line}_source $line 1k"
    }
    lappend lines "xchannel vdd vddpix 0 vpix vrefp vrefn vcm pd col col_rst sel pix_rst samp_p samp_n bot_p bot_n dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 cmp_clk cmp_out nerca_channel"
    lappend lines "ccmp_out cmp_out 0 5f"
    lappend lines "xphotodiode pd 0 bench_photodiode"

    # both arrays hold code 8 off the column, so only the samples differ
    foreach line {dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0} {
        if {$line ni $owned} {
            lappend lines "v$line ${line}_source 0 [expr {$line eq "dac3" ? $vdd : 0}]"
        }
    }
    # Tighter than the default tolerance, because at 1e-3 the comparator's decisions
    # within 2.5 mV of its threshold came out either way at ff_hot, -40 C.
    lappend lines ".option method=gear reltol=1e-4"
    return $lines
}

# Piecewise-linear logic line from a list of high intervals, 1 ns edges
proc characterise::pulses {name vdd intervals} {
    set points [list 0 0]
    foreach {start stop} $intervals {
        lappend points $start 0 [expr {$start + 1e-9}] $vdd $stop $vdd [expr {$stop + 1e-9}] 0
    }
    return "v$name ${name}_source 0 [pwl $points %.6g]"
}

# PWL source text from time and value pairs
proc characterise::pwl {points format} {
    return "pwl([join [lmap value $points {format $format $value}] { }])"
}

# Sampler and bottom-plate lines of both arrays, each bottom-plate line with its sampler
proc characterise::sampler_lines {vdd samp_p samp_n} {
    list [pulses samp_p $vdd $samp_p] [pulses bot_p $vdd $samp_p] \
        [pulses samp_n $vdd $samp_n] [pulses bot_n $vdd $samp_n]
}

# Signal samples without the search, one for each exposure
# A dark reset sample (cycles 5 and 6 of a conversion) leads in. The first level
# then runs cycles 1 to 6 of a conversion and holds the N array on code 8 for a
# cycle. Each later level takes the column
# reset, the signal sample and the pixel reset alone. The photocurrent lowers the
# photodiode from its reset level during the P array's column reset and is off
# through the sampling window.
proc characterise::transfer_deck {root point deck} {
    variable levels
    variable level_step
    variable pd_capacitance
    set vdd [dict get $point vdd]
    set period 500e-9
    set first 1.7e-6
    set stop [expr {[level_start $levels $first $period] + 100e-9}]

    # Lead in with a dark reset sample
    # The N top plate must sit below VCM while level 0's signal is sampled, as it does
    # after any conversion. Left at its operating point (1.69 V at tt), it held the
    # comparator's floating tail 0.15 V higher through that sample than at the other
    # levels, and level 0's P top plate read 1.5 mV low.
    set lead [expr {$first - 2 * $period}]
    set col_rst [list 0 [expr {$lead + $period}]]
    set sel [list [expr {$lead + $period}] $first]
    set pix_rst [list 0.2e-6 [expr {$lead + $period - 100e-9}]]
    set samp_p {}
    set samp_n [list $lead $first]
    set wave [list 0 0]
    for {set level 0} {$level < $levels} {incr level} {
        set start [level_start $level $first $period]
        set steps {col_rst 0 1 sel 1 2 samp_p 0 2 pix_rst 2.5 4}
        if {$level == 0} {
            lappend steps col_rst 4 5 sel 5 6 samp_n 4 6
        }
        foreach {name from to} $steps {
            lappend $name [expr {$start + $from * $period}] [expr {$start + $to * $period}]
        }
        if {$level > 0} {
            set on [expr {$start + 10e-9}]
            set off [expr {$start + $period - 50e-9}]
            set current [expr {$pd_capacitance * $level * $level_step / ($off - $on)}]
            lappend wave $on 0 [expr {$on + 1e-9}] $current $off $current [expr {$off + 1e-9}] 0
        }
    }

    set lines [list "* NERCA transfer characterisation at [dict get $point corner]"]
    lappend lines {*}[bench_lines $root $point]
    lappend lines [pulses col_rst $vdd $col_rst] [pulses sel $vdd $sel] [pulses pix_rst $vdd $pix_rst]
    lappend lines {*}[sampler_lines $vdd $samp_p $samp_n]
    lappend lines "vcmp_clk cmp_clk_source 0 0"
    lappend lines "iphoto pd 0 [pwl $wave %.6g]"
    lappend lines ".ic v(pd)=[dict get $point vpix]"

    # one unit capacitor on a 1 V/us ramp
    lappend lines "vunit unit 0 pwl(0 0 1u 1)"
    lappend lines "xunit unit 0 $characterise::mim W=[dict get $point unit_width] L=[dict get $point unit_length] MF=1 m=1"

    lappend lines ".control" "set num_threads=1"
    lappend lines "save v(pd) v(col) v(samp_p) v(samp_n) v(xchannel.topp) v(xchannel.topn) i(vunit)"
    lappend lines "tran 5n [format %.6g $stop] 0 20n"
    lappend lines "meas tran unit_current avg i(vunit) from=0.2u to=0.8u"
    set half [expr {$vdd / 2.0}]
    for {set level 0} {$level < $levels} {incr level} {
        set held [expr {[level_start $level $first $period] + ($level == 0 ? 6.8 : 3.8) * $period}]
        lappend lines "meas tran pd_p_$level find v(pd) when v(samp_p)=$half fall=[expr {$level + 1}]"
        lappend lines "meas tran top_p_$level find v(xchannel.topp) at=[format %.6g $held]"
    }
    lappend lines "meas tran pd_n find v(pd) when v(samp_n)=$half fall=2"
    lappend lines "meas tran top_n find v(xchannel.topn) at=[format %.6g [expr {$first + 6.8 * $period}]]"
    lappend lines ".endc" ".end"
    write_deck $deck $lines
}

# Group weights, dummy and top-plate parasitic of both arrays
# Both arrays sample the grounded column and hold code 0 (the P array its 8-unit group on
# VREFP). VREFN then steps by weight_step while the P sampler holds TOPP at VCM, which moves
# TOPN by its whole array's share, and again while the N sampler holds TOPN, which moves
# TOPP by its array's share on VREFN. VREFP steps next, which moves TOPP by its 8-unit
# group's share. Last, each N group alone goes to VREFP for 100 ns between 100 ns of code 0,
# with both top plates floating as in a search. The other top plate is held during the
# reference steps, because both plates would otherwise move together and their coupling
# through the comparator's input pair would count as array.
proc characterise::weights_deck {root point deck} {
    variable vrefp
    variable vrefn
    variable weight_step
    set vdd [dict get $point vdd]
    set sample [list 0.1e-6 0.4e-6]
    set lines [list "* NERCA array weights at [dict get $point corner]"]
    lappend lines {*}[bench_lines $root $point {dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0}]
    lappend lines [pulses col_rst $vdd [list 0 0.5e-6]] [pulses sel $vdd {}] [pulses pix_rst $vdd {}]
    lappend lines [pulses samp_p $vdd [concat $sample 0.8e-6 1.15e-6]] [pulses bot_p $vdd $sample]
    lappend lines [pulses samp_n $vdd [concat $sample 1.2e-6 1.95e-6]] [pulses bot_n $vdd $sample]
    lappend lines "vcmp_clk cmp_clk_source 0 0"
    for {set bit 0} {$bit < 8} {incr bit} {
        set start [expr {2.1e-6 + 200e-9 * $bit}]
        lappend lines [pulses dac$bit $vdd [list $start [expr {$start + 100e-9}]]]
    }

    # reference steps through their own sources, in place of the bench's constant ones
    set high_n [expr {$vrefn + $weight_step}]
    set high_p [expr {$vrefp + $weight_step}]
    set refn [list 0 $vrefn 0.9e-6 $vrefn 0.901e-6 $high_n 1.05e-6 $high_n 1.051e-6 $vrefn \
        1.3e-6 $vrefn 1.301e-6 $high_n 1.45e-6 $high_n 1.451e-6 $vrefn]
    set refp [list 0 $vrefp 1.6e-6 $vrefp 1.601e-6 $high_p 1.75e-6 $high_p 1.751e-6 $vrefp]
    set lines [lmap line $lines {
        if {[string match "vrefn refn_source *" $line]} {
            set line "vrefn refn_source 0 [pwl $refn %.6g]"
        } elseif {[string match "vrefp refp_source *" $line]} {
            set line "vrefp refp_source 0 [pwl $refp %.6g]"
        }
        set line
    }]
    lappend lines ".ic v(pd)=[dict get $point vpix]"

    lappend lines ".control" "set num_threads=1"
    lappend lines "save v(xchannel.topp) v(xchannel.topn)"
    lappend lines "tran 5n 3.8u 0 5n"
    foreach {name side at} {before_n n 0.89 refn_n n 1.04 after_n n 1.14
                            before_p p 1.29 refn_p p 1.44 after_refn_p p 1.59 refp_p p 1.74 after_refp_p p 1.89} {
        lappend lines "meas tran $name find v(xchannel.top$side) at=${at}u"
    }
    for {set bit 0} {$bit <= 8} {incr bit} {
        set zero [expr {2.09e-6 + 200e-9 * $bit}]
        lappend lines "meas tran zero_$bit find v(xchannel.topn) at=[format %.6g $zero]"
        if {$bit < 8} {
            lappend lines "meas tran on_$bit find v(xchannel.topn) at=[format %.6g [expr {$zero + 100e-9}]]"
        }
    }
    lappend lines ".endc" ".end"
    write_deck $deck $lines
}

# A level against the mean of the levels read before and after it, which takes out drift
proc characterise::step_between {values name before after} {
    expr {[dict get $values $name] - ([dict get $values $before] + [dict get $values $after]) / 2.0}
}

# Model capacitances from the measured top-plate steps
# Each step is a share of its array's whole top-plate capacitance, so only the ratios are
# measured. The scale is set so that each array holds total_units units of unit farads,
# which cancels in the model. The P array's groups other than the 8-unit one share what is
# left of its array in the proportion of their units, since they always move together.
proc characterise::measured_capacitances {steps unit total_units p_units} {
    variable vrefp
    variable vrefn
    variable weight_step
    foreach name {refn_p refn_n refp_p} {
        if {![dict exists $steps $name]} {
            error "the weights run gave no $name step"
        }
    }
    if {![dict exists $steps bits] || [llength [dict get $steps bits]] != 8} {
        error "the weights run needs one step for each of the 8 N groups"
    }
    if {[llength $p_units] != 9} {
        error "the P array needs units for its 8 groups and its dummy"
    }

    # shares of the whole top-plate capacitance
    set array_n [expr {[dict get $steps refn_n] / $weight_step}]
    set group_p [expr {[dict get $steps refp_p] / $weight_step}]
    set array_p [expr {[dict get $steps refn_p] / $weight_step + $group_p}]
    set groups_n [lmap step [dict get $steps bits] {expr {$step / ($vrefp - $vrefn)}}]
    set sum_n [::tcl::mathop::+ {*}$groups_n]
    foreach share [concat $array_n $array_p $group_p $groups_n] {
        if {$share <= 0 || $share >= 1} {
            error [format "a measured share of the top plate reads %.4g, outside 0 to 1" $share]
        }
    }
    if {$sum_n >= $array_n || $group_p >= $array_p} {
        error "the groups measure more than their whole array"
    }

    # the scale that puts total_units units on each array
    set total_n [expr {$total_units * $unit / $array_n}]
    set total_p [expr {$total_units * $unit / $array_p}]
    set others [expr {[::tcl::mathop::+ {*}$p_units] - [lindex $p_units 3]}]
    set rest [expr {($array_p - $group_p) * $total_p}]
    set capacitance_p {}
    for {set bit 0} {$bit < 8} {incr bit} {
        if {$bit == 3} {
            lappend capacitance_p [expr {$group_p * $total_p}]
        } else {
            lappend capacitance_p [expr {$rest * [lindex $p_units $bit] / $others}]
        }
    }
    return [dict create \
        n [lmap share $groups_n {expr {$share * $total_n}}] \
        dummy_n [expr {($array_n - $sum_n) * $total_n}] \
        parasitic_n [expr {(1.0 - $array_n) * $total_n}] \
        p $capacitance_p \
        dummy_p [expr {$rest * [lindex $p_units 8] / $others}] \
        parasitic_p [expr {(1.0 - $array_p) * $total_p}]]
}

# Comparator trials through the arrays, the column driven from the bench
# Each trial samples the column on the P array, then the column stepped by the
# trial's difference on the N array, 150 ns each, and clocks the comparator once in
# the second half of a 300 ns cycle. The pixel is held off with its photodiode at ground.
proc characterise::offset_deck {root point deck level differences} {
    set vdd [dict get $point vdd]
    set sample 150e-9
    set cycle 300e-9
    set length [expr {2 * $sample + $cycle}]
    set first 0.2e-6
    set stop [expr {$first + [llength $differences] * $length}]

    set samp_p {}
    set samp_n {}
    set clock {}
    set column [list 0 $level]
    set index 0
    foreach difference $differences {
        set start [expr {$first + $index * $length}]
        set held [expr {$start + 2 * $sample}]
        lappend samp_p $start [expr {$start + $sample}]
        lappend samp_n [expr {$start + $sample}] $held
        lappend clock [expr {$held + $cycle / 2}] [expr {$held + $cycle - 5e-9}]
        lappend column [expr {$start + $sample}] $level [expr {$start + $sample + 1e-9}] [expr {$level + $difference}]
        lappend column [expr {$held + 10e-9}] [expr {$level + $difference}] [expr {$held + 11e-9}] $level
        incr index
    }

    set lines [list "* NERCA comparator trials through the arrays at [dict get $point corner]"]
    lappend lines {*}[bench_lines $root $point]
    lappend lines "vcol_rst col_rst_source 0 0" "vsel sel_source 0 0" "vpix_rst pix_rst_source 0 0"
    lappend lines {*}[sampler_lines $vdd $samp_p $samp_n]
    lappend lines [pulses cmp_clk $vdd $clock]
    lappend lines "vcolumn column_source 0 [pwl $column %.9g]"
    lappend lines "rcolumn column_source col 100"
    lappend lines ".ic v(pd)=0"

    lappend lines ".control" "set num_threads=1"
    lappend lines "save v(cmp_out) v(xchannel.topp) v(xchannel.topn)"
    lappend lines "tran 5n [format %.6g $stop] 0 20n"
    set index 0
    foreach difference $differences {
        set at [expr {$first + ($index + 1) * $length - 10e-9}]
        lappend lines "meas tran decision_$index find v(cmp_out) at=[format %.6g $at]"
        incr index
    }
    lappend lines ".endc" ".end"
    write_deck $deck $lines
}

# Start of a level: the first takes 8 cycles, each later one 4
proc characterise::level_start {level first period} {
    expr {$first + ($level > 0 ? 8 + 4 * ($level - 1) : 0) * $period}
}

proc characterise::write_deck {deck lines} {
    set channel [open $deck w]
    puts $channel [join $lines \n]
    close $channel
}

# Column difference at which the decisions turn from low to high
# The trials are evenly spaced. Near the edge a decision can also follow the one
# before it, so the edge is placed by the count of low decisions rather than by the
# first high one: with one clean turn the two agree.
proc characterise::decision_edge {differences decisions half} {
    set count [llength $differences]
    if {$count != [llength $decisions] || $count < 2} {
        error "decision edge needs one decision a difference, two or more"
    }
    set step [expr {([lindex $differences end] - [lindex $differences 0]) / ($count - 1)}]
    if {$step <= 0} {
        error "the differences must rise"
    }
    set lows 0
    set index 0
    foreach difference $differences decision $decisions {
        if {![string is double -strict $decision]} {
            error "decision '$decision' is not a number"
        }
        if {abs($difference - [lindex $differences 0] - $index * $step) > 1e-3 * $step} {
            error "the differences must be evenly spaced"
        }
        if {$decision <= $half} {
            incr lows
        }
        incr index
    }
    if {[lindex $decisions 0] > $half} {
        error "the first trial at [format %.3g [lindex $differences 0]] V already decides high"
    }
    if {[lindex $decisions end] <= $half} {
        error "no trial up to [format %.3g [lindex $differences end]] V decides high"
    }
    return [expr {[lindex $differences 0] + ($lows - 0.5) * $step}]
}

# Comparator trials around a column difference in rising order, and the edge that they find
proc characterise::trial_edge {root point stem level center step} {
    variable trials
    variable trial_cpu
    set differences {}
    for {set trial 0} {$trial < $trials} {incr trial} {
        lappend differences [expr {$center + ($trial - ($trials - 1) / 2.0) * $step}]
    }

    # The first decision after the start comes out low whatever the input, so one
    # trial at the first difference leads the sweep and is not counted.
    set warm 1
    offset_deck $root $point $stem.sp $level [concat [lrepeat $warm [lindex $differences 0]] $differences]
    puts [format "characterise: %d comparator trials %.2f mV apart at a column of %.3f V" $trials [expr {$step * 1e3}] $level]
    lassign [spice::run $stem.sp $stem.log] text seconds
    set trial_cpu [expr {$trial_cpu + $seconds}]
    set names {}
    for {set trial 0} {$trial < $trials} {incr trial} {
        lappend names decision_[expr {$trial + $warm}]
    }
    set values [spice::values $text $names]
    return [decision_edge $differences [lmap name $names {dict get $values $name}] [expr {[dict get $point vdd] / 2.0}]]
}

# Run the block runs at this point and write the model's parameters
proc characterise::run {root point} {
    variable levels
    variable least_column
    variable trial_cpu
    variable trials
    variable trial_step
    variable vrefp
    variable vrefn
    variable vcm
    set dir [dict get $point dir]
    set trial_cpu 0.0

    # unit size and the P array's units from the netlist, used for scale and proportion only
    # The N array is judged by its measured steps alone, so a unit missing from its groups
    # shows in the model's weights and not as a netlist that cannot be read.
    set cells [subcircuits [dict get $point netlist]]
    lassign [array_units $cells nerca_hold] top_p units_p size_p
    dict set point unit_width [lindex $size_p 0]
    dict set point unit_length [lindex $size_p 1]
    set p_units [lmap group [concat $characterise::groups BD] {dict get $units_p $group}]

    # conversions without the search, and the unit capacitance
    set deck [file join $dir transfer.sp]
    transfer_deck $root $point $deck
    puts "characterise: $levels conversions without the search"
    lassign [spice::run $deck [file join $dir transfer.log]] text transfer_seconds
    set names [list unit_current pd_n top_n]
    for {set level 0} {$level < $levels} {incr level} {
        lappend names pd_p_$level top_p_$level
    }
    set values [spice::values $text $names]
    set unit [expr {-[dict get $values unit_current] * 1e-6}]
    if {$unit <= 0} {
        error "the unit capacitor reads [format %.3g $unit] F"
    }

    # group weights, dummy and top-plate parasitic, measured on both arrays
    set deck [file join $dir weights.sp]
    weights_deck $root $point $deck
    lassign [spice::run $deck [file join $dir weights.log]] weights_text weights_seconds
    set names {before_n refn_n after_n before_p refn_p after_refn_p refp_p after_refp_p}
    for {set bit 0} {$bit <= 8} {incr bit} {
        lappend names zero_$bit
        if {$bit < 8} {
            lappend names on_$bit
        }
    }
    set weights [spice::values $weights_text $names]
    set steps [dict create \
        refn_n [step_between $weights refn_n before_n after_n] \
        refn_p [step_between $weights refn_p before_p after_refn_p] \
        refp_p [step_between $weights refp_p after_refn_p after_refp_p]]
    dict set steps bits [lmap bit {0 1 2 3 4 5 6 7} {step_between $weights on_$bit zero_$bit zero_[expr {$bit + 1}]}]
    set measured [measured_capacitances $steps $unit 256 $p_units]
    foreach side {p n} {
        set capacitance($side) [dict get $measured $side]
        set dummy($side) [dict get $measured dummy_$side]
        set stray($side) [dict get $measured parasitic_$side]
    }
    set weights_unit [lindex $capacitance(n) 0]
    puts "characterise: N groups [lmap c $capacitance(n) {format %.3f [expr {$c / $weights_unit}]}] units of the least group"
    puts [format "characterise: top-plate parasitic P %.2f fF, N %.2f fF, dummy N %.2f fF, P 8-unit group %.2f fF, measured" \
        [expr {$stray(p) * 1e15}] [expr {$stray(n) * 1e15}] [expr {$dummy(n) * 1e15}] [expr {[lindex $capacitance(p) 3] * 1e15}]]

    # follower transfer: the level the P array holds, read back from its top plate
    set code8 [code_levels 8]
    # Levels that leave the column near ground lie past full scale, where the follower is
    # cut off, and are left out of the fit.
    set xs {}
    set ys {}
    for {set level 0} {$level < $levels} {incr level} {
        set held [sampled_level $capacitance(p) $dummy(p) $stray(p) [dict get $values top_p_$level] $code8 $vrefn]
        if {$held >= $least_column} {
            lappend xs [dict get $values pd_p_$level]
            lappend ys $held
        }
    }
    if {[llength $xs] < $levels - 2} {
        error "only [llength $xs] of $levels levels leave the column above [format %.3f $least_column] V"
    }
    set reset_level [dict get $values pd_n]
    set lowest_level [::tcl::mathfunc::min {*}$xs]
    set center [expr {[::tcl::mathop::+ {*}$xs] / [llength $xs]}]
    lassign [follower_fit $xs $ys $center] degree coefficients residual
    puts [format "characterise: follower degree %d over %d levels, largest residual %.3f mV, reset level %.4f V" \
        $degree [llength $xs] [expr {$residual * 1e3}] $reset_level]

    # the N array's reset sample against what the P array's transfer gives it
    set held [evaluate $coefficients $center $reset_level]
    set reset_sample [expr {[dict get $values top_n] - [top_plate $capacitance(n) $dummy(n) $stray(n) $held $code8 $vrefn]}]
    puts [format "characterise: N top plate %.3f mV above the P array's transfer at the reset level" [expr {$reset_sample * 1e3}]]

    # comparator threshold near the dark and near the full-scale column, through the arrays
    set dark_column [evaluate $coefficients $center $reset_level]
    set commons {}
    set thresholds {}
    foreach name {dark bright} below {0.03 0.45} {
        set level [expr {$dark_column - $below}]
        set top_p [top_plate $capacitance(p) $dummy(p) $stray(p) $level $code8 $vrefn]
        set top_n [top_plate $capacitance(n) $dummy(n) $stray(n) $level $code8 $vrefn]
        set attenuation [expr {$top_n - [top_plate $capacitance(n) $dummy(n) $stray(n) [expr {$level + 1e-3}] $code8 $vrefn]}]
        set expected [expr {($top_n - $top_p) / $attenuation * 1e-3}]
        set edge [trial_edge $root $point [file join $dir comparator_$name] $level $expected $trial_step]
        set threshold [expr {$top_p + $reset_sample - [top_plate $capacitance(n) $dummy(n) $stray(n) [expr {$level + $edge}] $code8 $vrefn]}]
        puts [format "characterise: %s edge at %.3f mV on the column (%.3f mV from the capacitances alone), threshold %.3f mV at %.3f V" \
            $name [expr {$edge * 1e3}] [expr {$expected * 1e3}] [expr {$threshold * 1e3}] $top_p]
        lappend commons $top_p
        lappend thresholds $threshold
    }

    # threshold linear in the common level
    set comparator_center [expr {([lindex $commons 0] + [lindex $commons 1]) / 2.0}]
    set offset [expr {([lindex $thresholds 0] + [lindex $thresholds 1]) / 2.0}]
    set slope [expr {([lindex $thresholds 1] - [lindex $thresholds 0]) / ([lindex $commons 1] - [lindex $commons 0])}]

    # parameters
    set parameters [file join $dir model_parameters.txt]
    set channel [open $parameters w]
    puts $channel "# NERCA model parameters at [dict get $point corner], written by benches/lib/characterise.tcl"
    puts $channel "vrefp $vrefp"
    puts $channel "vrefn $vrefn"
    puts $channel "vcm $vcm"
    puts $channel "follower_center $center"
    puts $channel "follower_degree $degree"
    set index 0
    foreach coefficient $coefficients {
        puts $channel "follower_coefficient_$index $coefficient"
        incr index
    }
    foreach side {p n} {
        for {set bit 0} {$bit < 8} {incr bit} {
            puts $channel "cap_${side}_$bit [lindex $capacitance($side) $bit]"
        }
        puts $channel "cap_${side}_dummy $dummy($side)"
        puts $channel "cap_${side}_parasitic $stray($side)"
    }
    puts $channel "comparator_offset $offset"
    puts $channel "comparator_center $comparator_center"
    puts $channel "comparator_slope $slope"
    close $channel

    return [dict create parameters $parameters reset_level $reset_level lowest_level $lowest_level degree $degree \
        residual $residual center $center coefficients $coefficients unit $unit \
        offset $offset slope $slope reset_sample $reset_sample parasitic_p $stray(p) parasitic_n $stray(n) \
        cpu_s [expr {$transfer_seconds + $weights_seconds + $trial_cpu}]]
}
