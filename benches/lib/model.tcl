# Conversions through the real-number model

package require Tcl 8.6
package provide nerca_model 1.0

namespace eval model {}

# Convert photodiode level pairs {signal reset} and return one code a pair
proc model::convert {root dir parameters pairs} {
    set inputs [file join $dir model_inputs.txt]
    set codes_path [file join $dir model_codes.txt]
    set channel [open $inputs w]
    foreach pair $pairs {
        lassign $pair signal reset
        if {![string is double -strict $signal] || ![string is double -strict $reset]} {
            error "model input '$pair' is not a pair of levels"
        }
        puts $channel [format "%.9f %.9f" $signal $reset]
    }
    close $channel
    file delete $codes_path

    # compile and run
    set program [file join $dir model_ramp.vvp]
    exec iverilog -g2012 -Wall -s nerca_model_ramp_tb -o $program \
        [file join $root benches model_ramp_tb.sv] [file join $root model nerca_model.sv] \
        {*}[controller::sources $root] \
        >& [file join $dir model_compile.log]
    set status [catch {exec vvp -N $program +parameters=$parameters +inputs=$inputs +codes=$codes_path \
        >& [file join $dir model_run.log]} message]
    set channel [open [file join $dir model_run.log] r]
    set log [read $channel]
    close $channel
    if {$status || ![regexp -line {^ramp: ([0-9]+) conversions$} $log -> count] || $count != [llength $pairs]} {
        error "the model run failed, see [file join $dir model_run.log]"
    }

    # read the codes back
    set channel [open $codes_path r]
    set codes [regexp -all -inline {\S+} [read $channel]]
    close $channel
    if {[llength $codes] != [llength $pairs]} {
        error "the model wrote [llength $codes] codes for [llength $pairs] conversions"
    }
    foreach code $codes {
        if {![string is integer -strict $code] || $code < 0 || $code > 255} {
            error "the model wrote '$code', not a code"
        }
    }
    return $codes
}
