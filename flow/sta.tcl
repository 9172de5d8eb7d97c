# NERCA controller timing and power at one corner

proc fail {message} {
    puts "sta: $message"
    exit 1
}

# Load the routed design at one corner
# The tree is built, so the constraints propagate the clock.
read_liberty $::env(NERCA_LIBERTY)
read_db [file join $::env(NERCA_RESULTS) 6_final.odb]
set ::clock_tree_built 1
read_sdc $::env(NERCA_SDC_FILE)
read_spef [file join $::env(NERCA_RESULTS) 6_final.spef]
if {![check_setup -verbose]} {
    fail "the constraints leave part of the design untimed"
}

# Count the router's DRC markers in the routed design
set category [[ord::get_db_block] findMarkerCategory DRC]
if {$category eq "NULL" || $category eq ""} {
    fail "the routed design holds no DRC markers of the detailed router"
}
puts "drc_markers = [$category getMarkerCount]"

# Time setup and hold
if {![info exists ::env(NERCA_VCD)]} {
    report_checks -path_delay max -format full_clock_expanded -group_path_count 5 -digits 3 \
        > $::env(NERCA_REPORT)
    report_checks -path_delay min -format full_clock_expanded -group_path_count 5 -digits 3 \
        >> $::env(NERCA_REPORT)
    foreach {name side} {setup_slack_ns -max hold_slack_ns -min} {
        set slack [sta::worst_slack $side]
        if {abs($slack) > 1e6} {
            fail "no constrained path for $name"
        }
        puts [format "%s = %.3f" $name $slack]
    }
    exit 0
}

# Annotate one conversion's activity
# Clock pins take their activity from the clock, which the simulation matches.
read_vcd -scope nerca_ctrl_gate_tb/dut $::env(NERCA_VCD)
set missing 0
foreach pin [get_pins -hierarchical *] {
    set origin [lindex [get_property $pin activity] 2]
    if {[get_property $pin direction] ne "internal" && $origin ni {vcd clock}} {
        incr missing
    }
}
if {$missing != 0} {
    fail "$missing pins have no activity from the gate-level simulation"
}

# Report power
report_power > $::env(NERCA_REPORT)
set total [lrange [sta::design_power [sta::cmd_scene]] 0 3]
foreach name {internal_uw switching_uw leakage_uw power_uw} watts $total {
    puts [format "%s = %.4f" $name [expr {$watts * 1e6}]]
}
