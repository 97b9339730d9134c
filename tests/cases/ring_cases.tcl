# Damaged guard rings around drawn hbt_pair cells, for the ring check

# The outline of a pair drawn with -ring 1 is the outer edge of its ring

# Lower, upper, left and right side of the ring
proc ring_sides {cell} {
    set width [dict get $finrx::ring::defaults width]
    lassign [finrx::outline $cell] x1 y1 x2 y2
    dict create \
        lower [list $x1 $y1 $x2 [expr {$y1 + $width}]] \
        upper [list $x1 [expr {$y2 - $width}] $x2 $y2] \
        left [list $x1 [expr {$y1 + $width}] [expr {$x1 + $width}] [expr {$y2 - $width}]] \
        right [list [expr {$x2 - $width}] [expr {$y1 + $width}] $x2 [expr {$y2 - $width}]]
}

# Erase all paint of the cell inside a rectangle
proc erase_area {cell rect} {
    load $cell -silent
    box {*}[lmap value $rect {finrx::fmt $value}]
    erase
    select clear
}

# Delete one side of the ring
proc delete_side {cell side} {
    erase_area $cell [dict get [ring_sides $cell] $side]
}

# Cut the lower side across, between its first two contacts, leaving a gap of the given width.
# A neck above zero stops the cut short of the lower edge and leaves that much of the side.
proc cut_lower_side {cell gap {neck 0}} {
    set width [dict get $finrx::ring::defaults width]
    set pitch [dict get $finrx::ring::defaults pitch]
    lassign [finrx::outline $cell] x1 y1 x2 y2
    set inner [list [expr {$x1 + $width}] [expr {$y1 + $width}] [expr {$x2 - $width}] [expr {$y2 - $width}]]
    set lower [lsort -real [lmap point [finrx::ring::contacts $inner $width $pitch] {
        if {abs([lindex $point 1] - ($y1 + $width / 2.0)) > 1e-6} continue
        lindex $point 0
    }]]
    set middle [expr {([lindex $lower 0] + [lindex $lower 1]) / 2.0}]
    set from [expr {round(($middle - $gap / 2.0) / 0.005) * 0.005}]
    erase_area $cell [list $from [expr {$y1 + $neck}] [expr {$from + $gap}] [expr {$y1 + $width}]]
}

# Erase the lower left corner square, so that the lower and left sides touch at a point
proc cut_corner {cell} {
    set width [dict get $finrx::ring::defaults width]
    lassign [finrx::outline $cell] x1 y1
    erase_area $cell [list $x1 $y1 [expr {$x1 + $width}] [expr {$y1 + $width}]]
}

# Take the Metal1 off between the ring and the tap strap at both ends, so that the ring is
# on no port's net
proc untie_ring {cell} {
    set width [dict get $finrx::ring::defaults width]
    lassign [finrx::outline $cell] x1 y1 x2 y2
    lassign $finrx::hbt::tap_strap low high
    load $cell -silent
    foreach rect [list [list [expr {$x1 + $width}] $low [expr {$x1 + $width + 0.2}] $high] \
                       [list [expr {$x2 - $width - 0.2}] $low [expr {$x2 - $width}] $high]] {
        box {*}[lmap value $rect {finrx::fmt $value}]
        erase metal1
    }
    select clear
}

# Take every contact off the ring and paint its tap and Metal1 back
proc uncontact_ring {cell} {
    dict for {side rect} [ring_sides $cell] {
        erase_area $cell $rect
        finrx::rect psd {*}$rect
        finrx::rect metal1 {*}$rect
    }
}

# Move one kit unit by dx um
proc move_unit {cell unit dx} {
    load $cell -silent
    select cell $unit
    move e [finrx::fmt $dx]
    select clear
}

# Paint an emitter window of Magic's own beside the ring, in no kit cell
proc stray_emitter {cell} {
    lassign [finrx::outline $cell] x1 y1 x2 y2
    load $cell -silent
    finrx::rect nec [expr {$x2 + 2.0}] 0 [expr {$x2 + 2.5}] 0.5
    select clear
}

# Paint NWell over one side of the ring, which turns its tap to n+
proc nwell_side {cell side} {
    load $cell -silent
    finrx::rect nwell {*}[dict get [ring_sides $cell] $side]
    select clear
}
