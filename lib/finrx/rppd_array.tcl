# rppd unit-segment resistor array

namespace eval finrx::rppd {
    # Narrowest and shortest body (Rppd.a, Rppd.e), and the grid of a width or length,
    # whose half must fall on Magic's grid because the generator centres the body
    variable width_min 0.5
    variable length_min 0.5
    variable size_max 50
    variable grid 0.01

    # Contacted poly head at each end of the body, and its contact row from the outer end
    variable head 0.43
    variable contact_row {0.07 0.23}

    # Contacts of a head: 0.16 um cuts 0.18 um apart, as many as Magic's generator fits
    # into the width less 0.14 um
    variable cut_size 0.16
    variable cut_space 0.18
    variable cut_margin 0.14

    # Body space, the least GatPoly space (Gat.b). SalBlock, pSD and EXTBlock of neighbouring
    # bodies merge, and the Metal1 over their heads keeps 0.22 um (M1.e).
    variable space 0.18

    # Poly to the ring's tap. EXTBlock reaches 0.18 um beyond the poly (Rppd.d), must keep
    # 0.31 um from the ring's pSD (EXTB.c), which Magic draws 0.03 um beyond the tap.
    variable ring_clearance 0.55

    # Metal1 space from the straps to the ring, for a run over 1 um (M1.e)
    variable metal1_space 0.22

    # Largest body current, 1.2 mA per um of width (process specification, section 2.8)
    variable body_density 1.2

    # Narrowest strap on Metal1, and the inset of the generator's Metal1 head pads from the
    # body's sides, which the straps keep
    variable strap_min 0.3
    variable strap_inset 0.02

    variable defaults {w 1.0 l 3.6 segments 1 connection series dummies 1 current 0.2}
}

proc finrx::rppd_array {name args} {
    set params [finrx::options $finrx::rppd::defaults $args]
    finrx::check_name $name
    set width [finrx::length w [dict get $params w] $finrx::rppd::width_min \
        $finrx::rppd::size_max $finrx::rppd::grid "the kit's least rppd body"]
    set length [finrx::length l [dict get $params l] $finrx::rppd::length_min \
        $finrx::rppd::size_max $finrx::rppd::grid "the kit's least rppd body"]
    set segments [finrx::integer segments [dict get $params segments] 1 64]
    set connection [finrx::oneof connection [dict get $params connection] {series parallel}]
    set dummies [finrx::oneof dummies [dict get $params dummies] {0 1}]
    set current [finrx::real current [dict get $params current] 0 10]
    set strap [finrx::rppd::strap $width $segments $connection $current]

    set call [list finrx::rppd_array $name -w $width -l $length -segments $segments \
        -connection $connection -dummies $dummies -current $current]
    finrx::draw $name $call [list finrx::rppd::layout $width $length $segments $connection $dummies $strap]
}

proc finrx::rppd::cuts {width} {
    variable cut_size
    variable cut_space
    variable cut_margin
    expr {int(floor(($width - $cut_margin + $cut_space) / ($cut_size + $cut_space) + 1e-9))}
}

# Current of one segment in mA
proc finrx::rppd::segment_current {segments connection current} {
    expr {$connection eq "parallel" ? double($current) / $segments : double($current)}
}

# Strap width for the current, in um. Refuses a segment current beyond the lesser rating
# of its body and of the contacts in its head.
proc finrx::rppd::strap {width segments connection current} {
    variable body_density
    variable strap_min

    set each [segment_current $segments $connection $current]
    set rating [expr {min($body_density * $width, [cuts $width] * [finrx::rating::cut contact])}]
    if {$each > $rating + 1e-9} {
        error [format "finrx: a segment would carry %.3f mA, above the %.3f mA that a segment\
            %.2f um wide is rated for, the lesser of its body and its %d head contacts; draw\
            wider segments, more in parallel or a lower current" $each $rating $width [cuts $width]]
    }

    # Straps carry the whole current
    finrx::rating::width metal1 $strap_min $current
}

# Lower left corners of the bodies' cells along the row, dummies included
proc finrx::rppd::positions {width count} {
    variable space
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        lappend result [expr {$k * ($width + $space)}]
    }
    return $result
}

# Draw the array into the edited cell, with its ring, and return its ports and instances
proc finrx::rppd::layout {width length segments connection dummies strap} {
    variable head
    variable contact_row
    variable ring_clearance
    variable metal1_space
    variable strap_inset

    set height [expr {$length + 2 * $head}]
    set count [expr {$segments + 2 * $dummies}]
    set xs [positions $width $count]
    lassign $contact_row row_low row_high

    # Segments, dummies at both ends, from one cell without contact bar, vias or guard ring
    set master [finrx::gencell rppd w $width l $length bar 0 guard 0 nx 1 m 1 vias 0]
    set k 0
    foreach x $xs {
        finrx::place $master [expr {$x + $width / 2.0}] [expr {$height / 2.0}] S[incr k]
    }

    # Strap rows over the contact rows, growing outward from the bodies
    set bottom [list [expr {$row_high - $strap}] $row_high]
    set top [list [expr {$height - $row_high}] [expr {$height - $row_high + $strap}]]
    set inset $strap_inset

    # Ring around the row, clear of the EXTBlock and of the straps
    set reach [expr {max($ring_clearance, $strap - $row_high + $metal1_space)}]
    set reach [expr {ceil($reach * 200 - 1e-6) / 200.0}]
    set inner [list [expr {-$ring_clearance}] [expr {-$reach}] \
        [expr {[lindex $xs end] + $width + $ring_clearance}] [expr {$height + $reach}]]
    set ring_width [dict get $finrx::ring::defaults width]
    finrx::ring::draw $inner $ring_width [dict get $finrx::ring::defaults pitch]

    # Active segments, then their joins and end pads
    set active [lrange $xs $dummies [expr {$dummies + $segments - 1}]]
    set ends {}
    if {$connection eq "parallel"} {
        set left [expr {[lindex $active 0] + $inset}]
        set right [expr {[lindex $active end] + $width - $inset}]
        finrx::rect metal1 $left [lindex $bottom 0] $right [lindex $bottom 1]
        finrx::rect metal1 $left [lindex $top 0] $right [lindex $top 1]
        set ends [list [list [lindex $active 0] $bottom] [list [lindex $active 0] $top]]
    } else {
        for {set k 0} {$k < $segments} {incr k} {
            set x [lindex $active $k]
            set rows [expr {$k % 2 ? [list $top $bottom] : [list $bottom $top]}]
            lassign $rows entry exit
            if {$k == 0} {
                lappend ends [list $x $entry]
            }
            if {$k == $segments - 1} {
                lappend ends [list $x $exit]
                continue
            }
            set next [lindex $active [expr {$k + 1}]]
            finrx::rect metal1 [expr {$x + $inset}] [lindex $exit 0] \
                [expr {$next + $width - $inset}] [lindex $exit 1]
        }
    }
    foreach end $ends name {R1 R2} index {1 2} {
        lassign $end x rows
        lassign $rows low high
        finrx::rect metal1 [expr {$x + $inset}] $low [expr {$x + $width - $inset}] $high
        finrx::pin $name metal1 [expr {$x + $inset}] $low [expr {$x + $width - $inset}] $high $index
    }

    # Dummies joined to the ring at both heads
    if {$dummies} {
        lassign $inner x1 y1 x2 y2
        set first [lindex $xs 0]
        set last [lindex $xs end]
        foreach rows [list $bottom $top] {
            lassign $rows low high
            finrx::rect metal1 $x1 $low [expr {$first + $width - $inset}] $high
            finrx::rect metal1 [expr {$last + $inset}] $low $x2 $high
        }
    }
    finrx::ring::pins VSS $inner $ring_width 3

    list {R1 R2 VSS} [netlist $width $length $segments $connection $dummies] {extblock}
}

proc finrx::rppd::netlist {width length segments connection dummies} {
    set size "w=${width}u l=${length}u"
    set lines {}
    if {$connection eq "parallel"} {
        lappend lines "XR1 R1 R2 VSS rppd $size m=$segments"
    } else {
        for {set k 1} {$k <= $segments} {incr k} {
            set from [expr {$k == 1 ? "R1" : "N[expr {$k - 1}]"}]
            set to [expr {$k == $segments ? "R2" : "N$k"}]
            lappend lines "XR$k $from $to VSS rppd $size"
        }
    }
    if {$dummies} {
        lappend lines "XRD1 VSS VSS VSS rppd $size" "XRD2 VSS VSS VSS rppd $size"
    }
    return $lines
}

# The drawn row of a built array against its call. LVS drops the dummies, so only this
# reading sees them.
proc finrx::rppd::check {cell call} {
    variable defaults
    variable space
    set params [finrx::options $defaults [lrange $call 2 end]]
    set count [expr {[dict get $params segments] + 2 * [dict get $params dummies]}]
    set pitch [expr {[dict get $params w] + $space}]

    set placed [finrx::drawn::placed $cell rppd_*]
    set centres [dict get $placed centres]
    set problems {}
    if {[llength [dict get $placed masters]] > 1} {
        lappend problems "the segments come from [llength [dict get $placed masters]] cells, not one"
    }
    lappend problems {*}[finrx::drawn::grid_problems $centres $count 1 $pitch "rppd segment"]
    dict create drawn [llength $centres] pitch $pitch problems $problems
}
