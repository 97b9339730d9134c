# cap_cmim unit array

namespace eval finrx::cmim {
    # Least and largest side of a unit that Magic's generator draws, and the grid of a
    # side, whose half must fall on Magic's grid because the generator centres the unit
    variable side_min 2.0
    variable side_max 30.0
    variable grid 0.01

    # Metal5 around the MIM (MIM.c), MIM space (MIM.b), and TopMetal1 width and space
    # (TM1.a, TM1.b). The generator insets its TopMetal1 0.2 um into the MIM, or less to
    # keep it 1.64 um wide.
    variable bottom_margin 0.6
    variable mim_space 0.6
    variable top_width 1.64
    variable top_space 1.64
    variable top_inset 0.2

    # Magic's via5 area of 0.62 um, which holds one 0.42 um TopVia1 cut, ties the dummies'
    # top plates to Metal5 in the gaps between them
    variable tie_via 0.62

    variable defaults {side 5.0 rows 1 columns 1 dummies 0}
}

proc finrx::cmim_array {name args} {
    set params [finrx::options $finrx::cmim::defaults $args]
    finrx::check_name $name
    set side [finrx::length side [dict get $params side] $finrx::cmim::side_min \
        $finrx::cmim::side_max $finrx::cmim::grid "the least cap_cmim unit whose TopMetal1 is 1.64 um wide"]
    set rows [finrx::integer rows [dict get $params rows] 1 16]
    set columns [finrx::integer columns [dict get $params columns] 1 16]
    set dummies [finrx::oneof dummies [dict get $params dummies] {0 1}]

    set call [list finrx::cmim_array $name -side $side -rows $rows -columns $columns -dummies $dummies]
    finrx::draw $name $call [list finrx::cmim::layout $side $rows $columns $dummies]
}

# TopMetal1 inset of the generator's unit into its MIM
proc finrx::cmim::inset {side} {
    variable top_width
    variable top_inset
    expr {min($top_inset, ($side - $top_width) / 2.0)}
}

# MIM space of the array. A dummy's top plate is on MINUS beside an active one on PLUS,
# so with dummies the TopMetal1 space sets it.
proc finrx::cmim::gap {side dummies} {
    variable mim_space
    variable top_space
    if {!$dummies} {
        return $mim_space
    }
    set gap [expr {max($mim_space, $top_space - 2 * [inset $side])}]
    expr {ceil($gap * 100 - 1e-6) / 100.0}
}

# Column of the dummy that the lower row of the ring leaves out, where PLUS leaves on TopMetal1
proc finrx::cmim::opening {across} {
    expr {$across / 2}
}

# Centres of the gaps between neighbouring dummies around the ring. The two gaps of the lower
# row beside the opening hold no tie, because a dummy lies on one side of them only.
proc finrx::cmim::ties {side gap across down} {
    set pitch [expr {$side + $gap}]
    set middle [expr {$side / 2.0}]
    set opening [opening $across]
    set result {}
    for {set column 0} {$column < $across - 1} {incr column} {
        set x [expr {$column * $pitch + $side + $gap / 2.0}]
        if {$column != $opening - 1 && $column != $opening} {
            lappend result [list $x $middle]
        }
        lappend result [list $x [expr {($down - 1) * $pitch + $middle}]]
    }
    for {set row 0} {$row < $down - 1} {incr row} {
        set y [expr {$row * $pitch + $side + $gap / 2.0}]
        foreach column [list 0 [expr {$across - 1}]] {
            lappend result [list [expr {$column * $pitch + $middle}] $y]
        }
    }
    return $result
}

# Draw the array into the edited cell and return its ports and instances
proc finrx::cmim::layout {side rows columns dummies} {
    variable bottom_margin
    variable top_width
    variable tie_via

    set gap [gap $side $dummies]
    set pitch [expr {$side + $gap}]
    set across [expr {$columns + 2 * $dummies}]
    set down [expr {$rows + 2 * $dummies}]
    set inset [inset $side]

    # Place units from one cell, MIM lower left corners on the grid, leaving out the opening
    set master [finrx::gencell cap_cmim w $side l $side nx 1 ny 1 doports 0]
    set opening [opening $across]
    set k 0
    for {set row 0} {$row < $down} {incr row} {
        for {set column 0} {$column < $across} {incr column} {
            if {$dummies && $row == 0 && $column == $opening} continue
            finrx::place $master [expr {$column * $pitch + $side / 2.0}] \
                [expr {$row * $pitch + $side / 2.0}] C[incr k]
        }
    }

    # Bottom plates joined on one Metal5 sheet
    set width [expr {($across - 1) * $pitch + $side}]
    set height [expr {($down - 1) * $pitch + $side}]
    finrx::rect metal5 -$bottom_margin -$bottom_margin \
        [expr {$width + $bottom_margin}] [expr {$height + $bottom_margin}]

    # Top plates of the active units joined on one TopMetal1 sheet
    set x1 [expr {$dummies * $pitch + $inset}]
    set y1 [expr {$dummies * $pitch + $inset}]
    set x2 [expr {($dummies + $columns - 1) * $pitch + $side - $inset}]
    set y2 [expr {($dummies + $rows - 1) * $pitch + $side - $inset}]
    finrx::rect metal6 $x1 $y1 $x2 $y2
    if {!$dummies} {
        finrx::pin PLUS metal6 $x1 $y1 [expr {$x1 + $top_width}] [expr {$y1 + $top_width}] 1
    }

    # Join the dummies' top plates on a TopMetal1 ring 1.64 um from the active sheet, open at
    # the missing dummy, and tie it to the Metal5 sheet with one TopVia1 in each gap between
    # two dummies
    if {$dummies} {
        set hx1 [expr {$side - $inset}]
        set hy1 [expr {$side - $inset}]
        set hx2 [expr {$width - $side + $inset}]
        set hy2 [expr {$height - $side + $inset}]
        set ox2 [expr {$width - $inset}]
        set oy2 [expr {$height - $inset}]
        set left [expr {($opening - 1) * $pitch + $side - $inset}]
        set right [expr {($opening + 1) * $pitch + $inset}]
        finrx::rect metal6 $inset $inset $left $hy1
        finrx::rect metal6 $right $inset $ox2 $hy1
        finrx::rect metal6 $inset $hy2 $ox2 $oy2
        finrx::rect metal6 $inset $hy1 $hx1 $hy2
        finrx::rect metal6 $hx2 $hy1 $ox2 $hy2

        set half [expr {$tie_via / 2.0}]
        foreach point [ties $side $gap $across $down] {
            lassign $point x y
            finrx::rect via5 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        }

        # Run PLUS out through the opening on a track as wide as a unit's TopMetal1, with its
        # pin at the outer end. The dummies beside the track lie the MIM space and two insets
        # away, at least 1.64 um (TM1.b), as the ring lies from the active sheet.
        set tx1 [expr {$opening * $pitch + $inset}]
        set tx2 [expr {$opening * $pitch + $side - $inset}]
        finrx::rect metal6 $tx1 -$bottom_margin $tx2 $y1
        finrx::pin PLUS metal6 $tx1 -$bottom_margin $tx2 [expr {$top_width - $bottom_margin}] 1
    }

    # Bottom plate port on the Metal5 margin at the lower left corner
    finrx::pin MINUS metal5 -$bottom_margin -$bottom_margin 0 0 2

    set size "w=${side}u l=${side}u"
    set lines [list "XC1 PLUS MINUS cap_cmim $size m=[expr {$rows * $columns}]"]
    if {$dummies} {
        lappend lines "XCD1 MINUS MINUS cap_cmim $size m=[expr {$across * $down - $rows * $columns - 1}]"
    }
    list {PLUS MINUS} $lines
}

# The drawn grid, dummy ties and PLUS exit of a built array against its call. LVS drops the
# dummies, and sees no net fenced in, so only this reading finds them.
proc finrx::cmim::check {cell call} {
    variable defaults
    set params [finrx::options $defaults [lrange $call 2 end]]
    dict with params {}
    set gap [gap $side $dummies]
    set pitch [expr {$side + $gap}]
    set across [expr {$columns + 2 * $dummies}]
    set down [expr {$rows + 2 * $dummies}]
    set opening [opening $across]

    set placed [finrx::drawn::placed $cell cap_cmim_*]
    set centres [dict get $placed centres]
    set problems {}
    if {[llength [dict get $placed masters]] > 1} {
        lappend problems "the units come from [llength [dict get $placed masters]] cells, not one"
    }

    # List the grid places of the call, leaving out the opening of a ring
    set wanted {}
    for {set row 0} {$row < $down} {incr row} {
        for {set column 0} {$column < $across} {incr column} {
            if {!($dummies && $row == 0 && $column == $opening)} {
                lappend wanted [list $column $row]
            }
        }
    }

    # Put the drawn units on grid places, counted from the lowest and leftmost centres
    set units [grid_places $centres $pitch]
    lappend problems {*}[dict get $units problems]
    set units [dict get $units places]
    if {[llength $centres] != [llength $wanted]} {
        lappend problems "drawn [llength $centres] cap_cmim units, the call draws [llength $wanted]"
    } else {
        foreach place [dict keys $units] {
            if {$place ni $wanted} {
                lassign $place column row
                if {$dummies && $row == 0 && $column == $opening} {
                    lappend problems "a cap_cmim unit fills the opening of the ring at column $column row 0"
                } else {
                    lappend problems "a cap_cmim unit lies at column $column row $row, outside the grid of the call"
                }
            }
        }
        foreach place $wanted {
            if {![dict exists $units $place]} {
                lappend problems "no cap_cmim unit at column [lindex $place 0] row [lindex $place 1]"
            }
        }
    }

    set vias [finrx::drawn::boxes $cell VIA5]
    set expected [expr {$dummies ? [llength [ties $side $gap $across $down]] : 0}]
    if {[llength $vias] != $expected} {
        lappend problems "drawn [llength $vias] TopVia1 ties of the dummies, the call draws $expected"
    }

    # Find the TopMetal1 pieces under the active units and under the dummies
    set top [finrx::drawn::boxes $cell MET6]
    set pieces [pieces $top]
    set plus {}
    set held {}
    dict for {place centre} $units {
        if {$place ni $wanted} continue
        lassign $place column row
        set piece [piece_at $top $pieces $centre]
        if {$piece eq ""} {
            lappend problems "the cap_cmim unit at column $column row $row has no TopMetal1 over it"
            continue
        }
        set active [expr {$column >= $dummies && $column < $dummies + $columns
            && $row >= $dummies && $row < $dummies + $rows}]
        if {$active} {
            lappend plus $piece
        } elseif {![dict exists $held $piece]} {
            dict set held $piece $place
        }
    }
    set plus [lsort -unique $plus]
    if {[llength $plus] > 1} {
        lappend problems "the top plates of the active units lie on [llength $plus] TopMetal1 pieces, not one"
    }
    dict for {piece place} $held {
        lassign $place column row
        if {$piece in $plus} {
            lappend problems "the dummy at column $column row $row is on the PLUS TopMetal1"
            continue
        }
        set tied 0
        foreach via $vias {
            lassign $via vx1 vy1 vx2 vy2
            if {[piece_at $top $pieces [list [expr {($vx1 + $vx2) / 2.0}] [expr {($vy1 + $vy2) / 2.0}]]] eq $piece} {
                set tied 1
                break
            }
        }
        if {!$tied} {
            lappend problems "the dummies' TopMetal1 piece over column $column row $row holds no TopVia1 tie"
        }
    }

    # Require the PLUS piece to reach the outline wherever other TopMetal1 could fence it in
    set reach ""
    if {[llength $plus] == 1} {
        set plus [lindex $plus 0]
        set reach [reach $top $pieces $plus [finrx::outline $cell]]
        if {[llength [lsort -unique $pieces]] > 1 && $reach > 1e-3} {
            lappend problems [format "the PLUS TopMetal1 stops %.3f um inside the cell outline, beside\
                the dummies' TopMetal1" $reach]
        }
    }
    dict create drawn [llength $centres] across $across down $down ties [llength $vias] \
        pieces [llength [lsort -unique $pieces]] reach $reach problems $problems
}

# Drawn centres on the places of a grid at a pitch, from the lowest and the leftmost centre
proc finrx::cmim::grid_places {centres pitch} {
    set places {}
    set problems {}
    if {![llength $centres]} {
        return [dict create places {} problems {}]
    }
    set x0 [tcl::mathfunc::min {*}[lmap centre $centres {lindex $centre 0}]]
    set y0 [tcl::mathfunc::min {*}[lmap centre $centres {lindex $centre 1}]]
    foreach centre $centres {
        lassign $centre x y
        set column [expr {round(($x - $x0) / $pitch)}]
        set row [expr {round(($y - $y0) / $pitch)}]
        if {abs($x - $x0 - $column * $pitch) > 1e-3 || abs($y - $y0 - $row * $pitch) > 1e-3} {
            lappend problems [format "the cap_cmim unit at %.3f %.3f is off the grid" $x $y]
        } elseif {[dict exists $places [list $column $row]]} {
            lappend problems "two cap_cmim units lie at column $column row $row"
        } else {
            dict set places [list $column $row] $centre
        }
    }
    dict create places $places problems $problems
}

# Piece of each rectangle, where rectangles that overlap or share a stretch of edge join, on
# the union of finrx::drawn
proc finrx::cmim::pieces {rects} {
    upvar #0 finrx::drawn::parent parent
    array unset parent
    set count [llength $rects]
    for {set k 0} {$k < $count} {incr k} {
        set parent($k) $k
    }
    for {set a 0} {$a < $count} {incr a} {
        lassign [lindex $rects $a] ax1 ay1 ax2 ay2
        for {set b [expr {$a + 1}]} {$b < $count} {incr b} {
            lassign [lindex $rects $b] bx1 by1 bx2 by2
            set wide [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
            set high [expr {min($ay2, $by2) - max($ay1, $by1)}]
            if {$wide < -1e-6 || $high < -1e-6 || ($wide < 1e-6 && $high < 1e-6)} continue
            finrx::drawn::join_nets $a $b
        }
    }
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        lappend result [finrx::drawn::root $k]
    }
    return $result
}

# Piece of the rectangles under a point, or "" where none lies
proc finrx::cmim::piece_at {rects pieces point} {
    lassign $point x y
    foreach rect $rects piece $pieces {
        lassign $rect x1 y1 x2 y2
        if {$x >= $x1 - 1e-6 && $x <= $x2 + 1e-6 && $y >= $y1 - 1e-6 && $y <= $y2 + 1e-6} {
            return $piece
        }
    }
    return ""
}

# Least distance in um from a piece to the edges of an outline
proc finrx::cmim::reach {rects pieces piece outline} {
    lassign $outline ox1 oy1 ox2 oy2
    set least Inf
    foreach rect $rects of $pieces {
        if {$of != $piece} continue
        lassign $rect x1 y1 x2 y2
        set least [expr {min($least, $x1 - $ox1, $y1 - $oy1, $ox2 - $x2, $oy2 - $y2)}]
    }
    return $least
}
