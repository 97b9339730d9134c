# A gap in the ring of a drawn hv_mirror

# Erase the Metal1 of the ring's lower side across a gap of the given width at its middle
proc open_mirror_ring {cell gap} {
    set lower {}
    foreach label [finrx::drawn::labels $cell] {
        lassign $label name layer rect
        lassign $rect x1 y1 x2 y2
        if {$name eq "B" && $x2 - $x1 > $y2 - $y1 && ($lower eq "" || $y1 < [lindex $lower 1])} {
            set lower $rect
        }
    }
    lassign $lower x1 y1 x2 y2
    set middle [expr {($x1 + $x2) / 2.0}]
    load $cell -silent
    finrx::rect metal1 [expr {$middle - $gap / 2.0}] $y1 [expr {$middle + $gap / 2.0}] $y2
    erase metal1
    select clear
}
