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
set sta [list openroad -no_init -threads 1 -exit [file join $flow_dir sta.tcl]]
foreach {corner file} {slow ss_100C_1v60 fast ff_n40C_1v95} {
    puts "flow: timing at $corner ($file)"
    set env(NERCA_LIBERTY) [need [file join $liberty sky130_fd_sc_hd__$file.lib]]
    set env(NERCA_REPORT) [file join $work timing_$corner.rpt]
    set log [file join $work sta_$corner.log]
    run "timing at $corner" $log {*}$sta
    set timing($corner) [figures $log {drc_markers setup_slack_ns hold_slack_ns}]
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

# Simulate one conversion of the routed netlist
puts "flow: gate-level simulation"
set gate [file join $work gate]
set vcd [file join $gate conversion.vcd]
run "iverilog" [file join $gate iverilog.log] iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 \
    -s nerca_ctrl_gate_tb -o [file join $gate nerca_ctrl_gate_tb.vvp] \
    [need [file join $models primitives.v]] [need [file join $models sky130_fd_sc_hd.v]] \
    [file join $results 6_final.v] [file join $flow_dir nerca_ctrl_gate_tb.sv]
run "gate-level simulation" [file join $gate vvp.log] vvp -N [file join $gate nerca_ctrl_gate_tb.vvp] +vcd=$vcd
need $vcd

# Report power at the typical corner, tt_025C_1v80, with the conversion's activity
puts "flow: power at typical (tt_025C_1v80)"
set env(NERCA_LIBERTY) [need [file join $liberty sky130_fd_sc_hd__tt_025C_1v80.lib]]
set env(NERCA_REPORT) [file join $work power.rpt]
set env(NERCA_VCD) $vcd
set log [file join $work sta_power.log]
run "power" $log {*}$sta
set power [figures $log {internal_uw switching_uw leakage_uw power_uw}]

# Print the figures
# A conversion is 14 cycles of 500 ns, so energy in pJ is power in uW times 7.
set conversion_us 7.0
puts "route_violations = $violations"
puts "setup_slack_ns = [dict get $timing(slow) setup_slack_ns]"
puts "hold_slack_ns = [dict get $timing(fast) hold_slack_ns]"
puts "setup_slack_fast_ns = [dict get $timing(fast) setup_slack_ns]"
puts "hold_slack_slow_ns = [dict get $timing(slow) hold_slack_ns]"
foreach name {power_uw internal_uw switching_uw leakage_uw} {
    puts "controller_$name = [dict get $power $name]"
}
puts [format "controller_energy_pj = %.2f" [expr {[dict get $power power_uw] * $conversion_us}]]
puts "flow: the energy is internal, switching and leakage power at tt_025C_1v80 over one conversion"
