# Schematic writer for device lists

namespace eval schematic {
    variable program {}
    variable lines {}
    variable count 0
    variable ports 0
    variable column 0
    variable row_top 0
    variable columns 6
    variable column_pitch 260
    variable row_pitch 190
}

# Start an empty schematic
proc schematic::begin {name} {
    variable program
    variable lines
    variable count
    variable ports
    variable column
    variable row_top
    set program $name
    set lines {}
    set count 0
    set ports 0
    set column 0
    set row_top 0
    emit "v {xschem version=3.4.5 file_version=1.2}"
    foreach part {G K V S E} {
        emit "$part {}"
    }
}

proc schematic::emit {line} {
    variable lines
    lappend lines $line
}

# Number instances in order, ports and labels alike
proc schematic::next_id {} {
    variable count
    incr count
    return $count
}

# Place a net label, flipped when it sits right of the pin
proc schematic::label {x y net side} {
    set flip [expr {$side eq "right" ? 1 : 0}]
    emit "C {devices/lab_pin.sym} $x $y 0 $flip {name=l[next_id] lab=$net}"
}

# Escape braces, which delimit the text in the file
proc schematic::text {x y content {size 0.25}} {
    set content [string map [list "\{" "\\\{" "\}" "\\\}"] $content]
    emit "T {$content} $x $y 0 0 $size $size {}"
}

# Place a size reason below a device
proc schematic::reason {x y content} {
    if {$content ne ""} {
        text [expr {$x - 60}] [expr {$y + 50}] $content 0.18
    }
}

# Start a new group of rows under a heading
proc schematic::section {title} {
    variable program
    variable column
    variable row_top
    variable row_pitch
    puts "$program: $title"
    if {$column != 0} {
        set row_top [expr {$row_top + $row_pitch}]
        set column 0
    }
    set row_top [expr {$row_top + 60}]
    text 360 [expr {$row_top - 40}] $title 0.4
}

# Return the next device position in the grid
proc schematic::next_slot {} {
    variable column
    variable row_top
    variable columns
    variable column_pitch
    variable row_pitch
    if {$column >= $columns} {
        set column 0
        set row_top [expr {$row_top + $row_pitch}]
    }
    set x [expr {400 + $column * $column_pitch}]
    set y [expr {$row_top + 40}]
    incr column
    return [list $x $y]
}

# Stack the ports in the left margin
proc schematic::pin {kind net} {
    variable ports
    set y [expr {$ports * 30}]
    incr ports
    emit "C {devices/$kind.sym} 0 $y 0 0 {name=p[next_id] lab=$net}"
}

# Place a kit MOSFET with the symbol's junction area expressions
proc schematic::mosfet {model name width length fingers drain gate source body reason} {
    lassign [next_slot] x y
    emit "C {sky130_fd_pr/$model.sym} $x $y 0 0 {name=$name
W=$width
L=$length
nf=$fingers
mult=1
ad=\"'int((nf+1)/2) * W/nf * 0.29'\"
pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"
as=\"'int((nf+2)/2) * W/nf * 0.29'\"
ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"
nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"
sa=0 sb=0 sd=0
model=$model
spiceprefix=X
}"

    # Label the pins, source on top for a PMOS
    set upper $drain
    set lower $source
    if {[string match pfet* $model]} {
        set upper $source
        set lower $drain
    }
    label [expr {$x + 20}] [expr {$y - 30}] $upper right
    label [expr {$x - 20}] $y $gate left
    label [expr {$x + 20}] [expr {$y + 30}] $lower right
    label [expr {$x + 20}] $y $body right
    reason $x $y $reason
}

# Place a kit MIM capacitor
proc schematic::mim_capacitor {name width length top bottom reason} {
    lassign [next_slot] x y
    emit "C {sky130_fd_pr/cap_mim_m3_1.sym} $x $y 0 0 {name=$name model=cap_mim_m3_1 W=$width L=$length MF=1 spiceprefix=X}"
    label $x [expr {$y - 30}] $top right
    label $x [expr {$y + 30}] $bottom right
    reason $x $y $reason
}

# Place a plain capacitor as a wire estimate
proc schematic::wire_estimate {name value net ground reason} {
    lassign [next_slot] x y
    emit "C {devices/capa.sym} $x $y 0 0 {name=$name
m=1
value=$value
footprint=1206
device=\"wire estimate\"}"
    label $x [expr {$y - 30}] $net right
    label $x [expr {$y + 30}] $ground right
    reason $x $y $reason
}

# Write the schematic
proc schematic::save {file} {
    variable program
    variable lines
    set content [join $lines \n]
    set channel [open $file w]
    puts $channel $content
    close $channel
    puts "$program: wrote $file with [llength [split $content \n]] lines"
}

# Take the output path from the command line, else the schematic beside the generator
proc schematic::output_path {default_name} {
    global argc argv
    if {$argc > 0} {
        return [lindex $argv 0]
    }
    return [file join [file dirname [info script]] $default_name]
}
