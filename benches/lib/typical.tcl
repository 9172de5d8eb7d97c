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

# Print a bench's conversion lines and figures, and fail unless it printed them all
proc typical::report {root bench label conversion_pattern count figure_names done} {
    if {[catch {run $root $bench} result]} {
        puts "$label: $result"
        exit 1
    }
    lassign $result text log

    set conversions [regexp -all -line -inline -- $conversion_pattern $text]
    set pattern "^(?:[join $figure_names |]) = \\S+\$"
    set figures [regexp -all -line -inline -- $pattern $text]
    foreach line [concat $conversions $figures] {
        puts $line
    }

    # Judge the run itself, not the rows that need other benches
    if {[llength $conversions] != $count || [llength $figures] != [llength $figure_names]} {
        puts "$label: the bench did not complete, see $log"
        exit 1
    }
    puts "$label: $done"
}
