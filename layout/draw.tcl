# Layout drawing helpers

# convert microns to a box coordinate on the 5 nm grid
proc um {value} {
    format %.3fum [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# draw a contact with its two metals
# Each metal is stretched along v or h by the kit's one-direction enclosure. That lets a via sit on
# the generator's 0.23 um source and drain strips. A second figure for a metal widens it all round.
array set viaspec {
    via1 {0.26 metal1 0.03 metal2 0.03}
    via2 {0.28 metal2 0.045 metal3 0.025}
    via3 {0.32 metal3 0.03 metal4 0.005}
}
proc via {layer x y {along v}} {
    set spec $::viaspec($layer)
    set half [expr {[lindex $spec 0] / 2.0}]
    foreach {metal extra} [lrange $spec 1 end] {
        lassign $extra stretch round
        if {$round eq ""} { set round 0 }
        set dx [expr {$half + ($along eq "h" ? $stretch : $round)}]
        set dy [expr {$half + ($along eq "v" ? $stretch : $round)}]
        rect $metal [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    }
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# generate a kit device and put its origin at x y
proc place {name generator x y orient args} {
    units internal
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$generator {*}$args]
    units microns
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell {*}$orient child 0 0
    identify $name
}

# place a transistor by its diffusion centre, gate contacted at the top, bottom or both
# With one gate contact the generator's origin sits 0.155 um (nfet) or 0.18 um (pfet) off the
# diffusion centre, towards the contact.
proc device {name type x y gate args} {
    set shift [expr {[string match p* $type] ? 0.18 : 0.155}]
    set topc [expr {$gate ne "bottom"}]
    set botc [expr {$gate ne "top"}]
    set y0 [expr {$y + ($topc - $botc) * $shift}]
    place $name $type $x $y0 {} topc $topc botc $botc guard 0 {*}$args
}

# draw a tap strip for a rail
proc tap {kind x1 x2 y} {
    rect ${kind}d $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rect ${kind}c [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect locali [expr {$x1 + 0.04}] [expr {$y - 0.17}] [expr {$x2 - 0.04}] [expr {$y + 0.17}]
    rect mcon [expr {$x1 + 0.25}] [expr {$y - 0.085}] [expr {$x2 - 0.25}] [expr {$y + 0.085}]
}
