# Substrate-tap guard ring

namespace eval finrx::ring {
    # Narrowest contacted tap, a 0.16 um cut with 0.07 um of Activ on each side (Cnt.a, Cnt.c),
    # and the closest pitch of its cuts, 0.18 um apart (Cnt.b)
    variable width_min 0.3
    variable pitch_min 0.34
    variable cut 0.16

    # Magic's grid, and the grid of a width, whose half must fall on it too
    variable grid 0.005
    variable width_grid 0.01

    # Farthest that any point of a ring's tap may lie from a contact cut, along x or along y.
    # At the narrowest ring this is 2.82 squares of tap. The process specification gives no
    # sheet resistance for salicided Activ, so the tap takes the largest of salicided GatPoly,
    # 7.8 Ohm a square (Rsil, section 2.7), and 2.82 squares are then the 22 Ohm of one contact
    # on pSD-Activ (section 2.14).
    variable reach 0.845

    # Largest pitch and largest pitch plus width at which every ring that draw places keeps
    # every point within the reach. A left or right side shorter than two pitches gets no
    # contact of its own, and a corner lies up to half a pitch and half a width beyond the
    # nearest contact of the lower or upper side.
    variable pitch_max 0.925
    variable corner_max 1.85

    variable defaults {inner {} width 0.3 pitch 0.34}
}

# A ring cell around an inner box, with a VSS port on each side
proc finrx::guard_ring {name args} {
    set params [finrx::options $finrx::ring::defaults $args]
    finrx::check_name $name
    lassign [finrx::ring::sizes $params] inner width pitch
    set call [list finrx::guard_ring $name -inner $inner -width $width -pitch $pitch]
    finrx::draw $name $call [list finrx::ring::cell $inner $width $pitch]
}

# Inner box, width and pitch of a ring, checked against the kit's rules and Magic's grid
proc finrx::ring::sizes {params} {
    variable width_min
    variable pitch_min
    variable grid
    variable width_grid

    set inner [dict get $params inner]
    if {![is_box $inner]} {
        error "finrx: inner must be a box of four numbers, x1 y1 x2 y2 in um, got '$inner'"
    }
    lassign $inner x1 y1 x2 y2
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "finrx: inner box $inner is empty or inverted, x2 must be above x1 and y2 above y1"
    }
    foreach value $inner {
        finrx::on_grid inner $value $grid
    }

    set width [finrx::length width [dict get $params width] $width_min 100 $width_grid \
        "the narrowest contacted substrate tap"]
    set pitch [finrx::length pitch [dict get $params pitch] $pitch_min 100 $grid \
        "0.16 um cuts 0.18 um apart"]
    variable pitch_max
    variable corner_max
    variable reach
    if {$pitch > $pitch_max + 1e-9} {
        error "finrx: pitch must be at most $pitch_max um, so that no point of the ring lies more\
            than $reach um from a contact, got $pitch"
    }
    if {$pitch + $width > $corner_max + 1e-9} {
        error "finrx: pitch and width must add up to at most $corner_max um, so that the corners\
            lie within $reach um of a contact, got $pitch and $width"
    }
    list $inner $width $pitch
}

proc finrx::ring::is_box {value} {
    if {[catch {llength $value} count] || $count != 4} {
        return 0
    }
    foreach number $value {
        if {![string is double -strict $number]} {
            return 0
        }
    }
    return 1
}

# Centres of the ring's contacts, on its centre line. The lower and upper sides take the
# corners, and each run spreads its contacts evenly on Magic's grid.
proc finrx::ring::contacts {inner width pitch} {
    variable grid
    lassign [lmap value $inner {expr {round($value / $grid)}}] x1 y1 x2 y2
    set half [expr {round($width / $grid) / 2}]
    set step [expr {round($pitch / $grid)}]
    set left [expr {$x1 - $half}]
    set right [expr {$x2 + $half}]
    set bottom [expr {$y1 - $half}]
    set top [expr {$y2 + $half}]

    set result {}
    foreach y [list $bottom $top] {
        foreach x [run $left $right $step] {
            lappend result [list $x $y]
        }
    }

    # Sides, leaving out the contact nearest each corner
    set along [lrange [run $bottom $top $step] 1 end-1]
    foreach x [list $left $right] {
        foreach y $along {
            lappend result [list $x $y]
        }
    }
    lmap point $result {
        lmap value $point {expr {$value * $grid}}
    }
}

# Evenly spread points from one grid position to another, at most a step apart
proc finrx::ring::run {from to step} {
    set count [expr {($to - $from) / $step + 1}]
    set start [expr {$from + (($to - $from) - ($count - 1) * $step) / 2}]
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        lappend result [expr {$start + $k * $step}]
    }
    return $result
}

# Paint a ring of contacted tap around the inner box into the edited cell, and return its
# outer box. The tap is p+ unless Magic's types of another tap and its contact are given.
proc finrx::ring::draw {inner width pitch {tap psd} {contact psc}} {
    variable cut
    lassign $inner x1 y1 x2 y2
    set ox1 [expr {$x1 - $width}]
    set oy1 [expr {$y1 - $width}]
    set ox2 [expr {$x2 + $width}]
    set oy2 [expr {$y2 + $width}]

    # Tap and Metal1 of each side
    foreach side [sides $inner $width] {
        finrx::rect $tap {*}$side
        finrx::rect metal1 {*}$side
    }

    # One cut a contact, so that Magic keeps the pitch instead of its own grid
    set half [expr {$cut / 2.0}]
    foreach point [contacts $inner $width $pitch] {
        lassign $point x y
        finrx::rect $contact [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    list $ox1 $oy1 $ox2 $oy2
}

# Lower, upper, left and right sides of a ring around an inner box. The lower and upper sides
# run the whole width, and the left and right sides fill in between.
proc finrx::ring::sides {inner width} {
    lassign $inner x1 y1 x2 y2
    set ox1 [expr {$x1 - $width}]
    set oy1 [expr {$y1 - $width}]
    set ox2 [expr {$x2 + $width}]
    set oy2 [expr {$y2 + $width}]
    list [list $ox1 $oy1 $ox2 $y1] [list $ox1 $y2 $ox2 $oy2] [list $ox1 $y1 $x1 $y2] \
        [list $x2 $y1 $ox2 $y2]
}

# Label the Metal1 of each side of a ring drawn around an inner box as one port
proc finrx::ring::pins {name inner width index} {
    foreach side [sides $inner $width] {
        finrx::pin $name metal1 {*}$side $index
    }
}

# The ring alone, with its port
proc finrx::ring::cell {inner width pitch} {
    draw $inner $width $pitch
    pins VSS $inner $width 1
    list {VSS} {}
}
