# One bench at the typical corner, for the make targets

package require Tcl 8.6
package provide nerca_typical 1.0

namespace eval typical {}

# Run a bench of the channel's sign-off at tt and 27 C, and return its own log
proc typical::run {root bench} {
    set run_folder [file join $root build signoff nerca.sim.$bench]
    file delete -force $run_folder
    set status [catch {exec signoff sim [file join $root signoff nerca.toml] $bench --corner tt --at temp=27 \
        --out $run_folder 2>@1} output]
    puts $output

    set logs [glob -nocomplain [file join $run_folder spec $bench * command.log]]
    if {[llength $logs] != 1} {
        error "expected one run log under $run_folder, found [llength $logs]"
    }
    set channel [open [lindex $logs 0] r]
    set text [read $channel]
    close $channel
    return [list $text [lindex $logs 0]]
}

# Pick a bench's conversion lines and figures out of its log: the lines, and whether
# the log holds count conversion lines and each figure exactly once
proc typical::judge {text conversion_pattern count figure_names} {
    set conversions [regexp -all -line -inline -- $conversion_pattern $text]
    set complete [expr {[llength $conversions] == $count}]
    set figures {}
    foreach name $figure_names {
        set found [regexp -all -line -inline -- "^$name = \\S+\$" $text]
        if {[llength $found] != 1} {
            set complete 0
        }
        lappend figures {*}$found
    }
    return [list [concat $conversions $figures] $complete]
}

# Print a bench's conversion lines and figures, and fail unless it printed them all
proc typical::report {root bench label conversion_pattern count figure_names done} {
    if {[catch {run $root $bench} result]} {
        puts "$label: $result"
        exit 1
    }
    lassign $result text log
    lassign [judge $text $conversion_pattern $count $figure_names] lines complete
    foreach line $lines {
        puts $line
    }

    # Judge the run itself, not the rows that need other benches
    if {!$complete} {
        puts "$label: the bench did not complete, see $log"
        exit 1
    }
    puts "$label: $done"
}
