# ngspice runs for the command benches

package require Tcl 8.6
package provide nerca_spice 1.0

namespace eval spice {}

# Read the environment that signoff gives a command bench
proc spice::corner {} {
    set point [dict create]
    foreach {key name} {dir SIGNOFF_DIR header SIGNOFF_HEADER netlist SIGNOFF_NETLIST
                        corner SIGNOFF_CORNER vdd SIGNOFF_VDD temp SIGNOFF_TEMP vpix SIGNOFF_VPIX} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set; run this bench through signoff"
        }
        dict set point $key $::env($name)
    }
    return $point
}

# CPU seconds of the children waited for so far
proc spice::child_cpu_seconds {} {
    set channel [open /proc/self/stat r]
    set text [read $channel]
    close $channel

    # Skip past the command name, which may hold spaces
    set fields [split [string trim [string range $text [expr {[string last ")" $text] + 2}] end]]]
    set ticks [expr {[lindex $fields 13] + [lindex $fields 14]}]
    return [expr {$ticks / 100.0}]
}

# Run one deck in batch mode and return its log
proc spice::run {deck log} {
    set before [child_cpu_seconds]
    set status [catch {exec ngspice -b $deck >& $log} message]
    set seconds [expr {[child_cpu_seconds] - $before}]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$status} {
        error "ngspice failed on $deck: $message"
    }
    foreach pattern {{^Error} {[Ee]rror:} {simulation interrupted} {[Tt]imestep too small}} {
        if {[regexp -line -- $pattern $text line]} {
            error "ngspice reported a fault on $deck: $line"
        }
    }
    return [list $text $seconds]
}

# Pick named values out of a log, each exactly once
proc spice::values {text names} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> name value]} {
            set name [string tolower $name]
            if {$name in $names} {
                if {[dict exists $found $name]} {
                    error "$name is printed twice"
                }
                if {![string is double -strict $value]} {
                    error "$name reads '$value', not a number"
                }
                dict set found $name $value
            }
        }
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "$name was not measured"
        }
    }
    return $found
}
