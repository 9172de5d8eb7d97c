# CPU time of a shell and its children

# Read the two lines of bash's times: the shell's own user and system time, then its children's
proc seconds {text} {
    if {![regexp {^(\d+)m([0-9.]+)s$} $text -> minutes seconds]} {
        error "'$text' is not a time of the form 1m2.5s"
    }
    return [expr {$minutes * 60 + $seconds}]
}

if {$argc != 1} {
    puts stderr "usage: tclsh cpu_time.tcl TIMES_FILE"
    exit 2
}
set channel [open [lindex $argv 0] r]
set lines [split [string trim [read $channel]] \n]
close $channel
if {[llength $lines] != 2} {
    puts stderr "cpu_time: expected two lines of times, found [llength $lines]"
    exit 1
}

# Add user and system time of the shell and its children
set total 0.0
foreach line $lines {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] != 2} {
        puts stderr "cpu_time: garbled line '$line'"
        exit 1
    }
    foreach field $fields {
        set total [expr {$total + [seconds $field]}]
    }
}
puts [format "ci: cpu time %.1f CPU-minutes (user and system, with every child process)" [expr {$total / 60.0}]]
