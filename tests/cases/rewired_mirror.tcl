# Rewiring of one unit of a drawn hv_mirror

# Bus of a port, from the square pin at its left end
proc mirror_bus {cell port} {
    load $cell -silent
    select clear
    findlabel $port
    lassign [box values] x1 y1 x2 y2
    list $y1 $y2
}

# Move the leftmost Via1 of one output bus to another bus below it, and reach that bus with
# the unit's drain strip
proc rewire_mirror_unit {cell from to} {
    lassign [mirror_bus $cell $from] from_low from_high
    lassign [mirror_bus $cell $to] to_low to_high
    set from_centre [expr {($from_low + $from_high) / 2.0}]
    set cuts {}
    foreach rect [finrx::drawn::boxes $cell VIA1] {
        lassign $rect x1 y1 x2 y2
        if {abs(($y1 + $y2) / 2.0 - $from_centre) < 1e-3} {
            lappend cuts [expr {($x1 + $x2) / 2.0}]
        }
    }
    set x [lindex [lsort -real $cuts] 0]
    load $cell -silent

    # Take the cut off, keeping the strip and the bus under it
    finrx::rect via1 [expr {$x - 0.1}] [expr {$from_centre - 0.1}] [expr {$x + 0.1}] [expr {$from_centre + 0.1}]
    erase via1
    paint metal1
    paint metal2

    # Reach the other bus and cut down to the strip there
    finrx::rect metal1 [expr {$x - 0.13}] $to_low [expr {$x + 0.13}] $from_low
    finrx::cut via1 $x [expr {($to_low + $to_high) / 2.0}]
}
