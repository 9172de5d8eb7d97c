# NERCA controller power from one window of the gate-level simulation

source [file join [file dirname [info script]] routed.tcl]

# Take cmp_clk's activity from the simulation
# As a clock it would pulse in every cycle, while it pulses only in the trial and search cycles.
delete_generated_clock [get_clocks cmp_clk]

set scene [sta::cmd_scene]
set columns $::env(NERCA_COLUMNS)
set column_load_ff $::env(NERCA_COLUMN_LOAD_FF)
set switch_lines {col_rst sel pix_rst samp_p samp_n bot_p bot_n}

proc owner_module {instance} {
    if {[regexp {^(sequencer|column)/} [get_full_name $instance] -> module]} {
        return $module
    }
    return ""
}

proc net_of {pin} {
    return [get_nets -quiet -of_objects $pin]
}

# Name the input port on a net, or none
# get_ports -of_objects with a filter crashes this OpenROAD, so the names are compared.
set input_ports [lmap port [all_inputs] {get_full_name $port}]
proc input_port_of {net} {
    foreach port [get_ports -quiet -of_objects $net] {
        if {[get_full_name $port] in $::input_ports} {
            return [get_full_name $port]
        }
    }
    return ""
}

# Attribute every instance to the sequencer or the column
# Instances of either module carry its name. A cell that the flow added (clock tree, port and
# repair buffers, ties) joins the other added cells it shares a net with, and the group goes
# to the sequencer if it reaches any sequencer pin, else to the column. The clock tree and the
# reset's buffers reach both, so they serve the sequencer's broadcast. Well taps and fillers
# have no signal pins and must draw no power.
set side {}
foreach instance [get_cells *] {
    set module [owner_module $instance]
    if {$module ne ""} {
        dict set side [get_full_name $instance] $module
    }
}
foreach instance [get_cells *] {
    set name [get_full_name $instance]
    if {[dict exists $side $name]} {
        continue
    }
    if {[llength [get_pins -of_objects $instance]] == 0} {
        continue
    }
    set group [list $name]
    set queue [list $instance]
    set reaches {}
    while {[llength $queue] > 0} {
        set queue [lassign $queue current]
        foreach pin [get_pins -of_objects $current] {
            set net [net_of $pin]
            if {$net eq ""} {
                continue
            }
            foreach other [get_pins -of_objects $net] {
                set other_instance [get_cells -of_objects $other]
                set module [owner_module $other_instance]
                if {$module ne ""} {
                    dict set reaches $module 1
                } elseif {[get_full_name $other_instance] ni $group} {
                    lappend group [get_full_name $other_instance]
                    lappend queue $other_instance
                }
            }
        }
    }
    if {[dict exists $reaches sequencer]} {
        set group_side sequencer
    } elseif {[dict exists $reaches column]} {
        set group_side column
    } else {
        fail "instance $name reaches neither the sequencer nor the column"
    }
    foreach member $group {
        dict set side $member $group_side
    }
}

proc side_of_pin {pin} {
    return [dict get $::side [get_full_name [get_cells -of_objects $pin]]]
}

# Find where a net's signal leaves the sequencer or enters the block
# The search walks back through the buffers and inverters that the flow added.
proc line_origin {net} {
    while 1 {
        set drivers [get_pins -quiet -of_objects $net -filter "direction == output"]
        if {[llength $drivers] == 0} {
            set port [input_port_of $net]
            if {$port eq ""} {
                fail "net [get_full_name $net] has no driver"
            }
            return $port
        }
        set driver [lindex $drivers 0]
        set instance [get_cells -of_objects $driver]
        set inputs [get_pins -of_objects $instance -filter "direction == input"]
        if {[owner_module $instance] ne "" || [llength $inputs] != 1} {
            return [get_full_name $driver]
        }
        set net [net_of [lindex $inputs 0]]
    }
}

# Load every broadcast line with the other columns
# A line is a net from the sequencer's side to column pins. Each of the other columns adds
# its pins and a column pitch of wire, column_load_ff in all, to the routed net, and a line
# that the flow buffered into several nets shares that load by their column pins.
if {$columns > 1} {
    set lines {}
    foreach net [get_nets *] {
        if {[$net is_power] || [$net is_ground]} {
            continue
        }
        set drivers [get_pins -quiet -of_objects $net -filter "direction == output"]
        if {[llength $drivers] == 1 && [side_of_pin [lindex $drivers 0]] ne "sequencer"} {
            continue
        }
        if {[llength $drivers] == 0} {
            if {[input_port_of $net] eq ""} {
                continue
            }
            set port_side column
            foreach pin [get_pins -of_objects $net] {
                if {[side_of_pin $pin] eq "sequencer"} {
                    set port_side sequencer
                }
            }
            if {$port_side ne "sequencer"} {
                continue
            }
        }
        set column_pins 0
        foreach pin [get_pins -of_objects $net -filter "direction == input"] {
            if {[owner_module [get_cells -of_objects $pin]] eq "column"} {
                incr column_pins
            }
        }
        if {$column_pins > 0} {
            dict lappend lines [line_origin $net] [list $net $column_pins]
        }
    }
    set extra_pf [expr {($columns - 1) * $column_load_ff * 1e-3}]
    dict for {origin nets} $lines {
        set total_pins 0
        foreach entry $nets {
            incr total_pins [lindex $entry 1]
        }
        set names {}
        foreach entry $nets {
            lassign $entry net pins
            set wire_pf [expr {[$net wire_capacitance $scene max] * 1e12}]
            set_load [expr {$wire_pf + $extra_pf * $pins / $total_pins}] $net
            lappend names [get_full_name $net]
        }
        puts "power: broadcast line from $origin on [join $names {, }]"
    }

    # Load the switch lines, which reach the drivers of every column
    foreach line $switch_lines {
        set port [get_ports $line]
        set net [get_nets -quiet $line]
        set driver [get_pins -quiet -of_objects $net -filter "direction == output"]
        if {$net eq "" || [get_full_name $port] ni [lmap other [get_ports -of_objects $net] {get_full_name $other}]
            || [llength $driver] != 1 || [side_of_pin $driver] ne "sequencer"} {
            fail "switch line $line is not driven from the sequencer"
        }
        set port_pf [expr {[sta::port_ext_pin_cap $port max] * 1e12}]
        set_load [expr {$port_pf + $extra_pf}] $port
        puts "power: switch line $line"
    }
    puts "broadcast_lines = [expr {[dict size $lines] + [llength $switch_lines]}]"
}

# Annotate the window's activity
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
set total [lrange [sta::design_power $scene] 0 3]
foreach name {internal_uw switching_uw leakage_uw power_uw} watts $total {
    puts [format "%s = %.4f" $name [expr {$watts * 1e6}]]
}

# Sum each side's instances, which must make up the whole
set sums {sequencer 0.0 column 0.0 physical 0.0}
foreach instance [get_cells *] {
    set name [get_full_name $instance]
    set watts [lindex [sta::instance_power $instance $scene] 3]
    if {[dict exists $side $name]} {
        dict set sums [dict get $side $name] [expr {[dict get $sums [dict get $side $name]] + $watts}]
    } else {
        dict set sums physical [expr {[dict get $sums physical] + $watts}]
    }
}
if {[dict get $sums physical] != 0.0} {
    fail "well taps and fillers draw [dict get $sums physical] W"
}
set parts [expr {[dict get $sums sequencer] + [dict get $sums column]}]
if {abs($parts - [lindex $total 3]) > 1e-6 * [lindex $total 3]} {
    fail "the sides sum to $parts W against the design's [lindex $total 3] W"
}
puts [format "sequencer_uw = %.4f" [expr {[dict get $sums sequencer] * 1e6}]]
puts [format "column_uw = %.4f" [expr {[dict get $sums column] * 1e6}]]
