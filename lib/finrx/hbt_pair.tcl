# npn13G2 interdigitated pair

namespace eval finrx::hbt {
    # Unit pitch at which neighbouring kit cells share one substrate loop
    variable pitch 5.8

    # Outer edges of the kit cell's substrate loop, from the unit's centre
    variable loop 3.15
    variable loop_y {-3.13 3.58}

    # Activ space from the loops to a guard ring (Act.b)
    variable ring_space 0.21

    # Metal2 emitter strap over the kit cells' emitter pads
    variable strap {-0.77 0.785}

    # Metal3 tracks, collectors above the emitters and bases below. Distances are taken
    # outward from the emitter strap, to the inner edge of the inner track.
    variable track_offset 1.5
    variable track_gap_min 0.8
    variable track_gap_max 2.0
    variable track_width 0.4
    variable stub_width 0.3

    # Metal1 strap over the top bar of the kit's substrate loops, and the contact row under it
    variable tap_strap {3.13 3.53}
    variable taps {3.25 3.41}

    # Largest collector current of one unit: one Via1 and one Via2 on each stub
    variable unit_current_max 0.4

    variable defaults {units 2 dummies 1 pattern abba emitter E unit_current 0.15 ring 0 track_gap 0.8}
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
    set params [finrx::options $finrx::hbt::defaults $args]
    finrx::check_name $name
    set units [finrx::integer units [dict get $params units] 1 16]
    set dummies [finrx::integer dummies [dict get $params dummies] 1 4]
    set pattern [finrx::oneof pattern [dict get $params pattern] {abba abab}]
    set emitter [finrx::oneof emitter [dict get $params emitter] {E VSS}]
    set current [finrx::real unit_current [dict get $params unit_current] 0 $finrx::hbt::unit_current_max]
    set ring [finrx::oneof ring [dict get $params ring] {0 1}]
    set gap [finrx::length track_gap [dict get $params track_gap] $finrx::hbt::track_gap_min \
        $finrx::hbt::track_gap_max 0.01 "the space that the crossings were drawn for"]

    set row [string repeat D $dummies][finrx::hbt::order $pattern $units][string repeat D $dummies]
    set sizes [finrx::hbt::sizes $row $current]
    dict set sizes track_gap $gap
    set call [list finrx::hbt_pair $name -units $units -dummies $dummies -pattern $pattern \
        -emitter $emitter -unit_current $current -ring $ring -track_gap $gap]
    finrx::draw $name $call [list finrx::hbt::layout $row $emitter $sizes $ring]
}

# Widths and cut counts for the currents of the row, in mA and um.
# Refuses a row whose emitter current is beyond the rating of its return.
proc finrx::hbt::sizes {row current} {
    variable strap
    variable track_width

    set units [regexp -all A $row]
    set emitter [expr {2 * $units * $current * (1 + 1.0 / $finrx::rating::beta_min)}]
    lassign $strap low high
    set rating [finrx::rating::wire metal2 [expr {$high - $low}]]
    if {$emitter > $rating} {
        error [format "finrx: the emitter return would carry %.3f mA at one end, above the\
            %.3f mA that its Metal2 strap is rated for; draw fewer units or a lower unit_current" \
            $emitter $rating]
    }

    # Collector tracks carry a side's whole current at the port, on the next 10 nm above
    set need [expr {(floor(100 * $units * $current / [finrx::rating::wire metal3 1.0]) + 1) / 100.0}]
    set collector_width [expr {max($track_width, $need)}]

    # A crossing carries the current of the units beyond it toward the ports
    set crossing 0
    foreach centre [dict get [plan $row] crossings] {
        set beyond {A 0 B 0}
        foreach side [split $row ""] x [positions $row] {
            if {$side ne "D" && $x > $centre} {
                dict incr beyond $side
            }
        }
        set crossing [expr {max($crossing, max([dict get $beyond A], [dict get $beyond B]) * $current)}]
    }
    set cuts [expr {max(1, int(ceil($crossing / [finrx::rating::cut via2] - 1e-9)))}]

    dict create current $current emitter $emitter collector_width $collector_width \
        base_width $track_width crossing $crossing crossing_cuts $cuts
}

proc finrx::hbt::positions {row} {
    variable pitch
    set result {}
    for {set k 0} {$k < [string length $row]} {incr k} {
        lappend result [expr {$k * $pitch}]
    }
    return $result
}

# Crossings and track ends of a row. The tracks cross twice, in the gaps about a quarter of
# the units from each end, and reach as far beyond the crossings as half the distance between
# them, so that each net runs on the inner track for exactly half its length and jogs once.
# One unit a side has a single gap, which takes both crossings.
proc finrx::hbt::plan {row} {
    variable pitch
    set count [string length $row]
    set dummies [expr {$count - [string length [string trimleft $row D]]}]
    set units [expr {($count - 2 * $dummies) / 2}]
    set first [expr {$dummies * $pitch}]
    set last [expr {($count - 1 - $dummies) * $pitch}]

    if {$units == 1} {
        set gap [expr {$first + $pitch / 2.0}]
        set crossings [list [expr {$gap - 1.7}] [expr {$gap + 1.7}]]
    } else {
        set left [expr {$units / 2 - 1}]
        set right [expr {2 * $units - 2 - $left}]
        set crossings [list [expr {$first + ($left + 0.5) * $pitch}] [expr {$first + ($right + 0.5) * $pitch}]]
    }
    lassign $crossings c1 c2
    set reach [expr {($c2 - $c1) / 2.0}]
    dict create first $first last $last crossings $crossings \
        start [expr {$c1 - $reach}] end [expr {$c2 + $reach}]
}

# Rectangle given by its distance u from the emitter strap, upward for the collector
# tracks (side 1) and downward for the base tracks (side -1)
proc finrx::hbt::urect {layer side x1 u1 x2 u2} {
    lassign [span $side $u1 $u2] y1 y2
    finrx::rect $layer $x1 $y1 $x2 $y2
}

proc finrx::hbt::span {side u1 u2} {
    set y1 [expr {$side * $u1}]
    set y2 [expr {$side * $u2}]
    list [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]
}

# Inner and outer band of a pair of tracks, as distances from the strap
proc finrx::hbt::bands {width gap} {
    variable track_offset
    set outer [expr {$track_offset + $width + $gap}]
    list inner [list $track_offset [expr {$track_offset + $width}]] \
        outer [list $outer [expr {$outer + $width}]]
}

# Pair of tracks that swap between inner and outer at each crossing. At a crossing the net on
# the outer track stays on Metal3, and the net on the inner track jogs under it on Metal2.
proc finrx::hbt::tracks {side width gap cuts start crossings end} {
    set bands [bands $width $gap]
    lassign [dict get $bands inner] i1 i2
    lassign [dict get $bands outer] o1 o2
    set half [expr {$width / 2.0}]
    set space 0.21
    set margin 0.08
    set length [expr {0.2 + ($cuts - 1) * 0.41}]
    set ui [expr {($i1 + $i2) / 2.0}]
    set uo [expr {($o1 + $o2) / 2.0}]

    # Track segments between crossings
    set inner_from $start
    set outer_from $start
    foreach centre $crossings {
        urect metal3 $side $inner_from $i1 [expr {$centre - $half - $space}] $i2
        urect metal3 $side $outer_from $o1 [expr {$centre + $half}] $o2
        set inner_from [expr {$centre - $half}]
        set outer_from [expr {$centre + $half + $space}]
    }
    urect metal3 $side $inner_from $i1 $end $i2
    urect metal3 $side $outer_from $o1 $end $o2

    foreach centre $crossings {
        # Outer to inner on Metal3
        urect metal3 $side [expr {$centre - $half}] $i1 [expr {$centre + $half}] $o2

        # Inner to outer on Metal2, with a row of Via2 cuts at each end
        set left [expr {$centre - $half - $space}]
        set right [expr {$centre + $half + $space}]
        urect via2 $side [expr {$left - $margin - $length}] [expr {$ui - 0.1}] [expr {$left - $margin}] [expr {$ui + 0.1}]
        urect metal2 $side [expr {$left - 2 * $margin - $length}] $i1 [expr {$right + $width}] $i2
        urect metal2 $side $right $i1 [expr {$right + $width}] $o2
        urect metal2 $side $right $o1 [expr {$right + 2 * $margin + $length}] $o2
        urect via2 $side [expr {$right + $margin}] [expr {$uo - 0.1}] [expr {$right + $margin + $length}] [expr {$uo + 0.1}]
    }
}

# Draw the row and return its ports and reference instances
proc finrx::hbt::layout {row emitter sizes ring} {
    variable pitch
    variable loop
    variable loop_y
    variable ring_space
    variable strap
    variable stub_width
    variable tap_strap
    variable taps

    set count [string length $row]
    set dummies [expr {$count - [string length [string trimleft $row D]]}]
    set left 0
    set right [expr {($count - 1) * $pitch}]
    set plan [plan $row]
    set first [dict get $plan first]
    set last [dict get $plan last]
    set centre [expr {($first + $last) / 2.0}]
    set crossings [dict get $plan crossings]
    set start [dict get $plan start]
    set end [dict get $plan end]
    set stub [expr {$stub_width / 2.0}]
    lassign $strap strap_low strap_high
    lassign $tap_strap tap_low tap_high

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

    # Tracks, crossed twice so that each side runs on the inner track for half the row
    set collector_width [dict get $sizes collector_width]
    set base_width [dict get $sizes base_width]
    set gap [dict get $sizes track_gap]
    tracks 1 $collector_width $gap [dict get $sizes crossing_cuts] $start $crossings $end
    tracks -1 $base_width $gap 1 $start $crossings $end

    # Side on the inner track before, between and after the crossings
    set inner {C {A B A} B {B A B}}

    # Metal2 stubs from each unit's collector and base bars to its tracks
    for {set k 0} {$k < $count} {incr k} {
        set side [string index $row $k]
        if {$side eq "D"} continue
        set x [expr {$k * $pitch}]
        set region [expr {($x > [lindex $crossings 0]) + ($x > [lindex $crossings 1])}]

        foreach {terminal direction bar width} [list C 1 1.02 $collector_width B -1 1.01 $base_width] {
            set place [expr {[lindex [dict get $inner $terminal] $region] eq $side ? "inner" : "outer"}]
            lassign [dict get [bands $width $gap] $place] u1 u2
            finrx::cut via1 $x [expr {$direction * ($bar + 0.12)}]
            urect metal2 $direction [expr {$x - $stub}] $bar [expr {$x + $stub}] $u2
            finrx::cut via2 $x [expr {$direction * ($u1 + $u2) / 2.0}]
        }
    }

    # Contact only the top bar of the substrate loops, which ties the substrate to VSS beside
    # every unit. Contacted closed loops would stand in for the guard ring and hide an open ring
    # from the ring check.
    finrx::rect metal1 [expr {$left - 3.0}] $tap_low [expr {$right + 3.0}] $tap_high
    lassign $taps contact_low contact_high
    finrx::rect psc [expr {$left - 2.9}] $contact_low [expr {$right + 2.9}] $contact_high

    # Dummies with collector, base and emitter joined on Metal1
    set column_top [expr {$emitter eq "VSS" ? 1.25 : $tap_high}]
    for {set k 0} {$k < $count} {incr k} {
        if {[string index $row $k] ne "D"} continue
        set x [expr {$k * $pitch}]
        finrx::rect metal1 [expr {$x - 0.35}] -1.25 [expr {$x + 0.35}] $column_top
    }

    # Emitter return on Metal2 with a port at each end. On VSS, the dummies sit on it and the
    # tap strap meets it once, at the row centre, so that no emitter current flows in the
    # tap strap whichever end the parent ties.
    if {$emitter eq "VSS"} {
        set strap_left [expr {$left - $loop}]
        set strap_right [expr {$right + $loop}]
        finrx::rect metal1 [expr {$centre - 0.25}] -0.25 [expr {$centre + 0.25}] $tap_high
        finrx::cut via1 $centre 0
    } else {
        set strap_left [expr {$first - $pitch / 2.0}]
        set strap_right [expr {$last + $pitch / 2.0}]
    }
    finrx::rect metal2 $strap_left $strap_low $strap_right $strap_high

    # Ports, the tracks at the left end
    set ports {CA CB BA BB}
    set index 0
    set bands [list C [bands $collector_width $gap] B [bands $base_width $gap]]
    foreach {net place direction} {CA inner 1 CB outer 1 BA outer -1 BB inner -1} {
        lassign [span $direction {*}[dict get $bands [string index $net 0] $place]] y1 y2
        finrx::pin $net metal3 $start $y1 [expr {$start + 0.4}] $y2 [incr index]
    }
    set return_pins [list $strap_left [expr {$strap_right - 0.4}]]
    if {$emitter eq "E"} {
        incr index
        foreach x $return_pins {
            finrx::pin E metal2 $x $strap_low [expr {$x + 0.4}] $strap_high $index
        }
        lappend ports E
        finrx::pin VSS metal1 [expr {$left - 0.35}] $tap_low [expr {$left + 0.35}] $tap_high [incr index]
    } else {
        incr index
        foreach x $return_pins {
            finrx::pin VSS metal2 $x $strap_low [expr {$x + 0.4}] $strap_high $index
        }
    }
    lappend ports VSS

    # Guard ring one Activ space outside the loops, tied to the tap strap at both ends
    if {$ring} {
        lassign $loop_y loop_low loop_high
        set inner [list [expr {$left - $loop - $ring_space}] [expr {$loop_low - $ring_space}] \
            [expr {$right + $loop + $ring_space}] [expr {$loop_high + $ring_space}]]
        finrx::ring::draw $inner [dict get $finrx::ring::defaults width] [dict get $finrx::ring::defaults pitch]
        finrx::rect metal1 [lindex $inner 0] $tap_low [expr {$left - 2.5}] $tap_high
        finrx::rect metal1 [expr {$right + 2.5}] $tap_low [lindex $inner 2] $tap_high
    }

    return [list $ports $instances]
}

# Check a drawn pair against the call that drew it: the order read from its wiring, equal
# centroids of A and B where the pattern promises them, and the currents in its wiring.
# Returns the figures and a list of problems, empty when the cell passes.
proc finrx::hbt::check {cell call} {
    variable defaults
    set params [finrx::options $defaults [lrange $call 2 end]]
    dict with params {}
    set expected [string repeat D $dummies][order $pattern $units][string repeat D $dummies]

    set model [finrx::drawn::model $cell]
    set drawn [finrx::drawn::pair_order $model]
    set problems {}
    if {$drawn ne $expected} {
        lappend problems "drawn order $drawn differs from $expected of the call"
    }

    # Centroids of the units of each side, from the drawn positions
    set sums {A {0.0 0} B {0.0 0}}
    foreach side [split $drawn ""] unit [dict get $model units] {
        if {$side eq "D"} continue
        lassign [dict get $sums $side] sum count
        dict set sums $side [list [expr {$sum + [lindex $unit 1]}] [incr count]]
    }
    set centroids {}
    dict for {side entry} $sums {
        lassign $entry sum count
        dict set centroids $side [expr {$count ? $sum / $count : "none"}]
    }
    if {$pattern eq "abba" && $units % 2 == 0} {
        if {"none" in [dict values $centroids]
            || abs([dict get $centroids A] - [dict get $centroids B]) > 1e-6} {
            lappend problems "centroids of A and B differ: [dict get $centroids A] and [dict get $centroids B] um"
        }
    }

    set wires [finrx::wires::check $cell $unit_current]
    if {[dict get $wires verdict] ne "pass"} {
        set worst [dict get $wires worst]
        lappend problems [format "%s carries %.3f mA, above its rating of %.3f mA" \
            [dict get $worst what] [dict get $worst current] [dict get $worst rating]]
    }
    dict create drawn $drawn expected $expected centroids $centroids wires $wires problems $problems
}
