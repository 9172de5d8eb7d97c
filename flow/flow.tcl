# NERCA controller flow bench

set root [file dirname [file dirname [file normalize [info script]]]]
set flow_dir [file join $root flow]

proc fail {message} {
    puts "flow: $message"
    exit 1
}

# Show the end of a failed tool's log
proc fail_log {what log} {
    if {[file exists $log]} {
        set channel [open $log r]
        set lines [split [string trimright [read $channel]] \n]
        close $channel
        puts [join [lrange $lines end-19 end] \n]
    }
    fail "$what failed, see $log"
}

# Run a tool into a log of its own
proc run {what log args} {
    if {[catch {exec {*}$args >& $log}]} {
        fail_log $what $log
    }
}

# Read the figures a tool printed as name = number
proc figures {log names} {
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set found {}
    foreach name $names {
        if {![regexp -line "^$name = (\[-+0-9.eE\]+)\$" $text -> value] || ![string is double -strict $value]} {
            fail "$log printed no $name"
        }
        dict set found $name $value
    }
    return $found
}

proc need {path} {
    if {![file exists $path]} {
        fail "$path is missing"
    }
    return $path
}

# Check the tools and the kit
foreach tool {make yosys openroad klayout iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || ![file isdirectory $env($name)]} {
        fail "$name does not name a folder"
    }
}
set liberty [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
set models [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]

# Work in the sign-off run's folder, or in build/flow
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build flow]
}
foreach folder {logs objects reports results gate} {
    file delete -force [file join $work $folder]
}
file mkdir [file join $work gate]
set results [file join $work results sky130hd nerca_ctrl base]
set logs [file join $work logs sky130hd nerca_ctrl base]

# Run the stock flow a stage at a time
# Yosys's abc hangs under a long TMPDIR where TERM is unset or dumb.
set env(TMPDIR) /tmp
set make [list make -f [file join $env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $flow_dir config.mk] WORK_HOME=$work NUM_CORES=1]
foreach {stage target} {synthesis synth floorplan floorplan placement place "clock tree" cts
                        routing route "final layout" finish} {
    puts "flow: $stage"
    run "make $target" [file join $work make_$target.log] {*}$make $target
}
foreach file {6_final.odb 6_final.spef 6_final.v 6_final.gds} {
    need [file join $results $file]
}

# Time each corner in a session of its own
set env(NERCA_RESULTS) $results
set env(NERCA_SDC_FILE) [file join $flow_dir nerca_ctrl.sdc]
set openroad [list openroad -no_init -threads 1 -exit]
foreach {corner file} {slow ss_100C_1v60 fast ff_n40C_1v95} {
    puts "flow: timing at $corner ($file)"
    set env(NERCA_LIBERTY) [need [file join $liberty sky130_fd_sc_hd__$file.lib]]
    set env(NERCA_REPORT) [file join $work timing_$corner.rpt]
    set log [file join $work sta_$corner.log]
    run "timing at $corner" $log {*}$openroad [file join $flow_dir sta.tcl]
    set timing($corner) [figures $log {drc_markers latch_checks gating_checks setup_slack_ns hold_slack_ns}]
}

# Compare the routed design's DRC markers with the router's own count
set channel [open [need [file join $logs 5_2_route.json]] r]
set metrics [read $channel]
close $channel
if {![regexp {"detailedroute__route__drc_errors"\s*:\s*(\d+)} $metrics -> router_count]} {
    fail "the router's metrics give no DRC count"
}
set violations [dict get $timing(slow) drc_markers]
if {$violations != $router_count} {
    fail "the routed design holds $violations DRC markers, the router counted $router_count"
}

# Simulate a conversion and a static motion conversion of the routed netlist, each dumped alone
puts "flow: gate-level simulation"
set gate [file join $work gate]
set bench [file join $gate nerca_ctrl_gate_tb.vvp]
run "iverilog" [file join $gate iverilog.log] iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 \
    -s nerca_ctrl_gate_tb -o $bench \
    [need [file join $models primitives.v]] [need [file join $models sky130_fd_sc_hd.v]] \
    [file join $results 6_final.v] [file join $flow_dir nerca_ctrl_gate_tb.sv]
foreach window {conversion motion} {
    set log [file join $gate $window.log]
    run "gate-level simulation of the $window window" $log \
        vvp -N $bench +vcd=[file join $gate $window.vcd] +window=$window
    need [file join $gate $window.vcd]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {![regexp -line "^gate bench: $window window (\\d+) to (\\d+)," $text -> from to]} {
        fail "$log gives no $window window"
    }
    set window_us($window) [expr {($to - $from) * 1e-6}]
}

# Report power at the typical corner, tt_025C_1v80, from each window's activity
# Each window runs twice: with the routed loads, and with every broadcast line of the sequencer
# loaded by the other 255 columns of the sensor at 9 fF a line each (their pins and a column
# pitch of wire). The column's cells are taken from the first run, because the full line load
# slows the broadcast edges far beyond a buffered line's and the slow inputs would overstate
# their internal power.
set env(NERCA_LIBERTY) [need [file join $liberty sky130_fd_sc_hd__tt_025C_1v80.lib]]
set env(NERCA_COLUMN_LOAD_FF) 9
set sensor_columns 256
foreach window {conversion motion} {
    foreach {load columns} [list routed 1 sensor $sensor_columns] {
        puts "flow: power at typical (tt_025C_1v80), $window window, $load load"
        set env(NERCA_COLUMNS) $columns
        set env(NERCA_VCD) [file join $gate $window.vcd]
        set env(NERCA_REPORT) [file join $work power_${window}_$load.rpt]
        set log [file join $work power_${window}_$load.log]
        run "power of the $window window" $log {*}$openroad [file join $flow_dir power.tcl]
        set names {internal_uw switching_uw leakage_uw power_uw sequencer_uw column_uw}
        if {$columns > 1} {
            lappend names broadcast_lines
        }
        set power($window,$load) [figures $log $names]
    }
}

# Work out the energies
set conversion [dict get $power(conversion,routed) power_uw]
set sequencer_uw [dict get $power(conversion,sensor) sequencer_uw]
set sequencer_motion_uw [dict get $power(motion,sensor) sequencer_uw]
set column_uw [dict get $power(conversion,routed) column_uw]
set column_motion_uw [dict get $power(motion,routed) column_uw]
set sequencer_energy [expr {$sequencer_uw * $window_us(conversion)}]
set column_energy [expr {($column_uw + $sequencer_uw / $sensor_columns) * $window_us(conversion)}]
set column_motion_energy [expr {($column_motion_uw + $sequencer_motion_uw / $sensor_columns)
                                * $window_us(motion)}]

# Print the figures
puts "route_violations = $violations"
puts "setup_slack_ns = [dict get $timing(slow) setup_slack_ns]"
puts "hold_slack_ns = [dict get $timing(fast) hold_slack_ns]"
puts "setup_slack_fast_ns = [dict get $timing(fast) setup_slack_ns]"
puts "hold_slack_slow_ns = [dict get $timing(slow) hold_slack_ns]"
puts "latch_checks = [dict get $timing(slow) latch_checks]"
puts "gating_checks = [dict get $timing(slow) gating_checks]"
foreach name {power_uw internal_uw switching_uw leakage_uw} {
    puts "controller_$name = [dict get $power(conversion,routed) $name]"
}
puts [format "controller_energy_pj = %.2f" [expr {$conversion * $window_us(conversion)}]]
puts [format "conversion_window_us = %.3f" $window_us(conversion)]
puts [format "motion_window_us = %.3f" $window_us(motion)]
puts "broadcast_lines = [dict get $power(conversion,sensor) broadcast_lines]"
puts "sequencer_routed_power_uw = [dict get $power(conversion,routed) sequencer_uw]"
puts "sequencer_power_uw = $sequencer_uw"
puts "sequencer_motion_power_uw = $sequencer_motion_uw"
puts "column_power_uw = $column_uw"
puts "column_motion_power_uw = $column_motion_uw"
puts [format "sequencer_energy_pj = %.2f" $sequencer_energy]
puts [format "column_energy_pj = %.2f" $column_energy]
puts [format "column_motion_energy_pj = %.2f" $column_motion_energy]
puts "flow: every energy is internal, switching and leakage power at tt_025C_1v80 over its window"
puts "flow: controller_energy_pj is the whole nerca_ctrl with its routed loads over a conversion"
puts "flow: the sequencer's side is nerca_seq, the clock tree, the reset's and its own port\
      buffers and every line it broadcasts, loaded with $sensor_columns columns"
puts "flow: a column is nerca_col and its own port buffers with their routed loads, plus a\
      ${sensor_columns}th of the sequencer's side"

# Compare the column with its design targets
foreach {name energy target} [list column_energy_pj $column_energy 5.0 \
                                  column_motion_energy_pj $column_motion_energy 2.5] {
    set verdict [expr {$energy <= $target ? "met" : "missed"}]
    puts [format "flow: %s %.2f against a design target of %.1f pJ, %s" $name $energy $target $verdict]
}
