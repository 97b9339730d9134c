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

# Centres of the gaps between neighbouring dummies around the ring
proc finrx::cmim::ties {side gap across down} {
    set pitch [expr {$side + $gap}]
    set middle [expr {$side / 2.0}]
    set result {}
    for {set column 0} {$column < $across - 1} {incr column} {
        set x [expr {$column * $pitch + $side + $gap / 2.0}]
        foreach row [list 0 [expr {$down - 1}]] {
            lappend result [list $x [expr {$row * $pitch + $middle}]]
        }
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

    # Units from one cell, MIM lower left corners on the grid
    set master [finrx::gencell cap_cmim w $side l $side nx 1 ny 1 doports 0]
    set k 0
    for {set row 0} {$row < $down} {incr row} {
        for {set column 0} {$column < $across} {incr column} {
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
    finrx::pin PLUS metal6 $x1 $y1 [expr {$x1 + $top_width}] [expr {$y1 + $top_width}] 1

    # Top plates of the dummies joined on a TopMetal1 ring, 1.64 um from the active sheet,
    # and tied to the Metal5 sheet through one TopVia1 in each gap between two dummies
    if {$dummies} {
        set hx1 [expr {$side - $inset}]
        set hy1 [expr {$side - $inset}]
        set hx2 [expr {$width - $side + $inset}]
        set hy2 [expr {$height - $side + $inset}]
        set ox2 [expr {$width - $inset}]
        set oy2 [expr {$height - $inset}]
        finrx::rect metal6 $inset $inset $ox2 $hy1
        finrx::rect metal6 $inset $hy2 $ox2 $oy2
        finrx::rect metal6 $inset $hy1 $hx1 $hy2
        finrx::rect metal6 $hx2 $hy1 $ox2 $hy2

        set half [expr {$tie_via / 2.0}]
        foreach point [ties $side $gap $across $down] {
            lassign $point x y
            finrx::rect via5 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        }
    }

    # Bottom plate port on the Metal5 margin at the lower left corner
    finrx::pin MINUS metal5 -$bottom_margin -$bottom_margin 0 0 2

    set size "w=${side}u l=${side}u"
    set lines [list "XC1 PLUS MINUS cap_cmim $size m=[expr {$rows * $columns}]"]
    if {$dummies} {
        lappend lines "XCD1 MINUS MINUS cap_cmim $size m=[expr {$across * $down - $rows * $columns}]"
    }
    list {PLUS MINUS} $lines
}

# The drawn grid and dummy ties of a built array against its call. LVS drops the dummies, so
# only this reading sees them.
proc finrx::cmim::check {cell call} {
    variable defaults
    set params [finrx::options $defaults [lrange $call 2 end]]
    dict with params {}
    set gap [gap $side $dummies]
    set across [expr {$columns + 2 * $dummies}]
    set down [expr {$rows + 2 * $dummies}]

    set placed [finrx::drawn::placed $cell cap_cmim_*]
    set centres [dict get $placed centres]
    set problems {}
    if {[llength [dict get $placed masters]] > 1} {
        lappend problems "the units come from [llength [dict get $placed masters]] cells, not one"
    }
    lappend problems {*}[finrx::drawn::grid_problems $centres $across $down [expr {$side + $gap}] "cap_cmim unit"]

    set ties [llength [finrx::drawn::boxes $cell VIA5]]
    set expected [expr {$dummies ? [llength [ties $side $gap $across $down]] : 0}]
    if {$ties != $expected} {
        lappend problems "drawn $ties TopVia1 ties of the dummies, the call draws $expected"
    }
    dict create drawn [llength $centres] across $across down $down ties $ties problems $problems
}
