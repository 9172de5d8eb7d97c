# NERCA controller timing at one corner

source [file join [file dirname [info script]] routed.tcl]

# Count the router's DRC markers in the routed design
set category [[ord::get_db_block] findMarkerCategory DRC]
if {$category eq "NULL" || $category eq ""} {
    fail "the routed design holds no DRC markers of the detailed router"
}
puts "drc_markers = [$category getMarkerCount]"

# Report the worst paths
report_checks -path_delay max -format full_clock_expanded -group_path_count 5 -digits 3 \
    > $::env(NERCA_REPORT)
report_checks -path_delay min -format full_clock_expanded -group_path_count 5 -digits 3 \
    >> $::env(NERCA_REPORT)

# Collect every timed end, one path each
proc timed_ends {min_max} {
    set ends {}
    foreach end [find_timing_paths -path_delay $min_max -group_path_count 1000000 \
                     -endpoint_path_count 1 -unique_paths_to_endpoint] {
        dict lappend ends [get_full_name [$end pin]] [list [$end check_role] [$end slack]]
    }
    return $ends
}
set setup_ends [timed_ends max]
set hold_ends [timed_ends min]

proc has_check {ends pin roles} {
    if {![dict exists $ends $pin]} {
        return 0
    }
    foreach check [dict get $ends $pin] {
        if {[lindex $check 0] in $roles} {
            return 1
        }
    }
    return 0
}

# Find the gate inputs that an output drives, through any buffers or delay cells
proc gate_inputs {output} {
    set found {}
    foreach pin [get_pins -of_objects [get_nets -of_objects $output] -filter "direction == input"] {
        set instance [get_cells -of_objects $pin]
        if {[get_property [get_lib_cells -of_objects $instance] is_buffer]} {
            lappend found {*}[gate_inputs [get_pins -of_objects $instance -filter "direction == output"]]
        } else {
            lappend found $pin
        }
    }
    return $found
}

# Check that every clock gate's latch and gate are timed
set latch_checks 0
set gating_checks 0
foreach latch [all_registers -level_sensitive -cells] {
    set name [get_full_name $latch]
    set data ""
    foreach pin [get_pins -of_objects $latch -filter "direction == input"] {
        if {[get_property $pin lib_pin_name] eq "D"} {
            set data [get_full_name $pin]
        }
    }
    if {![has_check $setup_ends $data {{latch setup}}] || ![has_check $hold_ends $data {hold}]} {
        fail "latch $name has no setup or hold check at $data"
    }
    incr latch_checks
    foreach enable [gate_inputs [get_pins -of_objects $latch -filter "direction == output"]] {
        set enable [get_full_name $enable]
        if {![has_check $setup_ends $enable {{clock gating setup} {data check setup}}]
            || ![has_check $hold_ends $enable {{clock gating hold} {data check hold}}]} {
            fail "the gate after latch $name has no gating check at $enable"
        }
        incr gating_checks
    }
}
puts "latch_checks = $latch_checks"
puts "gating_checks = $gating_checks"

# Take the worst slack of each kind
# A latch that borrows shows zero slack by definition and its margin appears on the path
# after it, so such an end is left out of setup. A borrow beyond the latch's limit is
# negative and counts.
proc worst_slack {ends skip_borrow} {
    set worst ""
    dict for {pin checks} $ends {
        foreach check $checks {
            lassign $check role slack
            if {!$skip_borrow || $role ne "latch setup" || $slack != 0.0} {
                if {$worst eq "" || $slack < $worst} {
                    set worst $slack
                }
            }
        }
    }
    return $worst
}
foreach {name ends skip_borrow} [list setup_slack_ns $setup_ends 1 hold_slack_ns $hold_ends 0] {
    set slack [worst_slack $ends $skip_borrow]
    if {$slack eq ""} {
        fail "no constrained path for $name"
    }
    puts [format "%s = %.3f" $name [expr {$slack * 1e9}]]
}
