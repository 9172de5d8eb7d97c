# Datasheet plots

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib spice.tcl]

# Runs to plot: the channel's sign-off folder, and the folder that holds the block benches' runs
set runs [file join $root build signoff nerca]
set blocks [file join $root build signoff]
set work [file join $root build plots]
foreach {option value} $argv {
    switch -- $option {
        --runs {set runs [file normalize $value]}
        --blocks {set blocks [file normalize $value]}
        default {error "unknown option $option"}
    }
}
file mkdir $work

proc read_file {path} {
    if {![file readable $path]} {
        error "cannot read $path; run the sign-off first"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# One named figure from a bench's log
proc figure {path name} {
    dict get [spice::values [read_file $path] [list $name]] $name
}

# Draw one plot with gnuplot
proc plot {name commands} {
    global work root
    set script [file join $work $name.gp]
    set picture [file join $root doc $name.png]
    write_file $script "set terminal pngcairo size 640,400 font 'sans,10' noenhanced\nset output '$picture'\n$commands\n"
    exec gnuplot $script
    mark_generated $picture "Plot $name of the NERCA datasheet, drawn by make plots (doc/plots.tcl)"
    puts "plots: wrote doc/$name.png"
}

# Put a Comment text chunk behind a PNG's header chunk
proc mark_generated {picture text} {
    set channel [open $picture rb]
    set data [read $channel]
    close $channel
    if {[string range $data 12 15] ne "IHDR"} {
        error "$picture is not a PNG file"
    }
    set body "tEXtComment\0$text"
    set chunk [binary format I [expr {[string length $body] - 4}]]$body[binary format I [zlib crc32 $body]]
    set channel [open $picture wb]
    puts -nonewline $channel [string range $data 0 32]$chunk[string range $data 33 end]
    close $channel
}

# Transfer at the three corners
set corners {tt {tt, 1.8 V, 27 C} ss_cold_temp_-40 {ss_cold, 1.62 V, -40 C} ff_hot_temp_85 {ff_hot, 1.98 V, 85 C}}
set lines {}
foreach {point label} $corners {
    set text [read_file [file join $runs spec channel $point command.log]]
    set rows [regexp -all -inline -line {^channel: conversion +([0-9]+) +swing (\S+) V +code +([0-9]+)$} $text]
    if {[llength $rows] < 16 * 4} {
        error "the channel log at $point holds [expr {[llength $rows] / 4}] conversions, not 17"
    }
    set data "# swing_v code, channel bench at $point\n"
    foreach {line conversion swing code} $rows {
        if {$conversion != 2} {
            append data "$swing $code\n"
        }
    }
    write_file [file join $work transfer_$point.dat] $data
    lappend lines "'[file join $work transfer_$point.dat]' using 1:2 with linespoints title '$label'"
}
plot transfer "set xlabel 'photodiode swing (V)'\nset ylabel 'code'\nset key left top\nset grid\nset xrange \[0:0.8\]\nset yrange \[0:260\]\nplot [join $lines {, }]"

# DNL and INL of the model at the three corners
set lines_dnl {}
set lines_inl {}
foreach corner {tt ss_cold ff_hot} {
    set source [file join $runs spec model $corner model_linearity.txt]
    read_file $source
    lappend lines_dnl "'$source' using 1:2 with lines title '$corner'"
    lappend lines_inl "'$source' using 1:3 with lines title '$corner'"
}
plot model_linearity "set multiplot layout 2,1\nset grid\nset xrange \[0:255\]\nset key right top\nset ylabel 'DNL (LSB)'\nplot [join $lines_dnl {, }]\nset xlabel 'code'\nset ylabel 'INL (LSB)'\nplot [join $lines_inl {, }]\nunset multiplot"

# Energy a conversion by block at tt
set channel_pj [figure [file join $runs spec channel tt command.log] energy_pj]
set reference_pj [figure [file join $runs spec channel tt command.log] reference_energy_pj]
set follower_pj [figure [file join $runs spec follower tt run.log] dynamic_energy_pj]
set comparator_pj [figure [file join $blocks blocks.sim.comp_energy spec comp_energy tt run.log] energy_pj]
set drivers_pj [figure [file join $blocks blocks.sim.drivers_energy spec drivers_energy tt run.log] energy_pj]
set flow_log [lindex [glob -nocomplain [file join $runs spec flow * command.log]] 0]
if {$flow_log eq ""} {
    error "no flow log under [file join $runs spec flow]"
}
set column_pj [figure $flow_log column_energy_pj]
set rest_pj [expr {$channel_pj - $follower_pj - $comparator_pj - $drivers_pj}]
set data "# block energy_pj at tt\n"
foreach {label value} [list follower $follower_pj comparator $comparator_pj drivers $drivers_pj \
        "rest of the channel" $rest_pj references $reference_pj "column logic" $column_pj] {
    append data [format "\"%s\" %.3f\n" $label $value]
}
write_file [file join $work energy.dat] $data
plot energy "set style data histogram\nset style fill solid 0.6 border -1\nset boxwidth 0.7\nset ylabel 'energy a conversion (pJ)'\nset grid ytics\nset xtics rotate by -20\nunset key\nplot '[file join $work energy.dat]' using 2:xtic(1)"
