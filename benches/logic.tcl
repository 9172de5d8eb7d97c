# Logic bench

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib controller.tcl]

# Work in the run's folder, or in build/logic by hand
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set dir $::env(SIGNOFF_DIR)
} else {
    set dir [file join $root build logic]
}
file mkdir $dir

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Compile and run one testbench, and return its log
# Any compiler message fails the bench, because Icarus only warns about some mistakes that
# change what a testbench does (a static initialiser in a procedural block runs once at time 0).
proc simulate {name top sources} {
    global root dir
    set image [file join $dir $name.vvp]
    set compile_log [file join $dir $name.compile.log]
    set log [file join $dir $name.log]

    puts "logic: compiling the $name testbench"
    if {[catch {exec iverilog -g2012 -Wall -I [file join $root benches] -s $top -o $image {*}$sources >& $compile_log}]} {
        puts [read_file $compile_log]
        error "iverilog failed on the $name testbench"
    }
    set messages [string trim [read_file $compile_log]]
    if {$messages ne ""} {
        puts $messages
        error "iverilog reported on the $name testbench"
    }

    puts "logic: running the $name testbench"
    set status [catch {exec vvp -N $image >& $log}]
    set text [read_file $log]
    puts -nonewline $text
    if {$status} {
        error "vvp failed on the $name testbench"
    }
    if {[regexp -line -nocase -- {^(vvp error|error|fatal|warning).*} $text line]} {
        error "vvp reported a fault in the $name testbench: $line"
    }
    return $text
}

# Read the count that a testbench prints, exactly once
proc count {text pattern} {
    set matches [regexp -all -line -inline -- $pattern $text]
    if {[llength $matches] != 2} {
        error "expected one line matching '$pattern', found [expr {[llength $matches] / 2}]"
    }
    return [lindex $matches 1]
}

# Run both testbenches, keeping what each can report
set ok 1
set figures {}
set controller [controller::sources $root]
foreach {figure name top sources pattern} {
    reset_unknowns reset logic_reset_tb
        {benches/logic_reset_tb.sv}
        {^logic reset: ([0-9]+) unknown output bits$}
    failures model logic_model_tb
        {benches/logic_model_tb.sv model/nerca_model.sv}
        {^logic model: ([0-9]+) failed checks$}
} {
    set paths [concat [lmap source $sources {file join $root $source}] $controller]
    if {[catch {count [simulate $name $top $paths] $pattern} result]} {
        puts "logic: $result"
        set ok 0
    } else {
        lappend figures $figure $result
    }
}

foreach {figure value} $figures {
    puts "$figure = $value"
}
exit [expr {!$ok}]
