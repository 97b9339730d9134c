# Rewiring of one unit of a drawn hbt_pair

# Move the Via2 cuts of the unit at x from its own tracks to those of the other side. The unit
# must lie before the first crossing of a pair drawn with 0.4 um tracks, where side A has the
# inner collector track and the outer base track. Terminals: both, or collector alone.
proc rewire_unit {cell x from to {terminals both}} {
    set places {A {C 1.7 B -2.9} B {C 2.9 B -1.7}}
    load $cell -silent
    foreach terminal {C B} {
        if {$terminal eq "B" && $terminals ne "both"} continue
        set old [dict get $places $from $terminal]
        set new [dict get $places $to $terminal]

        # Take the cut off, keeping the stub and the track under it
        finrx::rect via2 [expr {$x - 0.1}] [expr {$old - 0.1}] [expr {$x + 0.1}] [expr {$old + 0.1}]
        erase via2
        paint metal2
        paint metal3

        # Reach the other track and cut down to the stub there
        if {$terminal eq "C"} {
            finrx::rect metal2 [expr {$x - 0.15}] 1.02 [expr {$x + 0.15}] 3.1
        }
        finrx::cut via2 $x $new
    }
}
