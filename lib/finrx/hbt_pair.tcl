# npn13G2 interdigitated pair

namespace eval finrx::hbt {
    # Unit pitch at which neighbouring kit cells share one substrate loop
    variable pitch 5.8

    # Metal3 tracks, collectors above the emitters and bases below
    variable track_width 0.4
    variable tracks {CA 1.7 CB 2.9 BB -1.7 BA -2.9}
    variable stub_width 0.3

    # Metal1 strap over the top bar of the kit's substrate loops, and the contact row under it
    variable strap {3.13 3.53}
    variable taps {3.25 3.41}
}

# Unit order along the row, A or B, for the given units a side
proc finrx::hbt::order {pattern units} {
    set motif [dict get {abba ABBA abab AB} $pattern]
    set result ""
    while {[string length $result] < 2 * $units} {
        append result $motif
    }
    return [string range $result 0 [expr {2 * $units - 1}]]
}

proc finrx::hbt_pair {name args} {
    set params [finrx::options {units 2 dummies 1 pattern abba emitter E} $args]
    finrx::check_name $name
    set units [finrx::integer units [dict get $params units] 1 16]
    set dummies [finrx::integer dummies [dict get $params dummies] 1 4]
    set pattern [finrx::oneof pattern [dict get $params pattern] {abba abab}]
    set emitter [finrx::oneof emitter [dict get $params emitter] {E VSS}]

    set row [string repeat D $dummies][finrx::hbt::order $pattern $units][string repeat D $dummies]
    finrx::draw $name [list finrx::hbt::layout $row $emitter]
}

# Draw the row and return its ports and reference instances
proc finrx::hbt::layout {row emitter} {
    variable pitch
    variable tracks
    variable track_width
    variable stub_width
    variable strap
    variable taps

    set count [string length $row]
    set dummies [expr {$count - [string length [string trimleft $row D]]}]
    set left 0
    set right [expr {($count - 1) * $pitch}]
    set first [expr {$dummies * $pitch}]
    set last [expr {($count - 1 - $dummies) * $pitch}]
    set half [expr {$track_width / 2.0}]
    set stub [expr {$stub_width / 2.0}]

    # Units, each its own instance so that each draws its own mismatch
    set instances {}
    set serial [dict create A 0 B 0 D 0]
    for {set k 0} {$k < $count} {incr k} {
        set side [string index $row $k]
        dict incr serial $side
        set label Q$side[dict get $serial $side]
        finrx::place npn13G2 [expr {$k * $pitch}] 0 $label
        set nets [dict get [list A "CA BA $emitter" B "CB BB $emitter" D {VSS VSS VSS}] $side]
        lappend instances "X$label $nets VSS npn13G2 Nx=1 le=0.9u we=0.07u"
    }

    # Collector and base tracks, so that each side has one inner and one outer track
    dict for {net y} $tracks {
        finrx::rect metal3 [expr {$first - 0.5}] [expr {$y - $half}] [expr {$last + 0.5}] [expr {$y + $half}]
    }

    # Metal2 stubs from each unit's collector and base bars to its tracks
    for {set k 0} {$k < $count} {incr k} {
        set side [string index $row $k]
        if {$side eq "D"} continue
        set x [expr {$k * $pitch}]

        set y [dict get $tracks C$side]
        finrx::cut via1 $x 1.14
        finrx::rect metal2 [expr {$x - $stub}] 1.02 [expr {$x + $stub}] [expr {$y + $half}]
        finrx::cut via2 $x $y

        set y [dict get $tracks B$side]
        finrx::cut via1 $x -1.13
        finrx::rect metal2 [expr {$x - $stub}] [expr {$y - $half}] [expr {$x + $stub}] -1.01
        finrx::cut via2 $x $y
    }

    # Dummies with collector, base and emitter joined on Metal1 and taken up to the strap
    lassign $strap strap_low strap_high
    for {set k 0} {$k < $count} {incr k} {
        if {[string index $row $k] ne "D"} continue
        set x [expr {$k * $pitch}]
        finrx::rect metal1 [expr {$x - 0.35}] -1.25 [expr {$x + 0.35}] $strap_high
    }
    finrx::rect metal1 [expr {$left - 3.0}] $strap_low [expr {$right + 3.0}] $strap_high

    # Contact only the top bar of the substrate loops, which ties the substrate to VSS beside
    # every unit. Contacted closed loops would stand in for the guard ring and hide an open ring
    # from the ring check.
    lassign $taps tap_low tap_high
    finrx::rect psc [expr {$left - 2.9}] $tap_low [expr {$right + 2.9}] $tap_high

    # Emitter strap on Metal2, across every unit when it is tied to VSS
    if {$emitter eq "VSS"} {
        finrx::rect metal2 [expr {$left - 0.925}] -0.77 [expr {$right + 0.925}] 0.785
    } else {
        finrx::rect metal2 [expr {$first - 0.925}] -0.77 [expr {$last + 0.925}] 0.785
    }

    # Ports at the left end
    set ports {CA CB BA BB}
    set index 0
    foreach net $ports {
        set y [dict get $tracks $net]
        finrx::pin $net metal3 [expr {$first - 0.5}] [expr {$y - $half}] [expr {$first - 0.1}] [expr {$y + $half}] [incr index]
    }
    if {$emitter eq "E"} {
        finrx::pin E metal2 [expr {$first - 0.925}] -0.77 [expr {$first - 0.525}] 0.785 [incr index]
        lappend ports E
    }
    finrx::pin VSS metal1 [expr {$left - 0.35}] $strap_low [expr {$left + 0.35}] $strap_high [incr index]
    lappend ports VSS

    return [list $ports $instances]
}
