# Small cells for the wire check: kit units with their emitters led out on straps

# One kit unit at x with its collector and base ported on their own Metal1 bars, so that only
# the emitter current flows in drawn wiring. The emitter pad is led along x on a strap of the
# given layer and width, to a port at its far end. A Metal3 strap starts from a single Via2 cut
# on a wide Metal2 lead, a Metal1 strap from two Via1 cuts, and a Metal4 strap from two Via3
# cuts on a Metal3 pad that two Via2 cuts join to the lead. Length is signed: a negative one
# leads the strap to the left.
proc strap_unit {x suffix layer width length} {
    finrx::place npn13G2 $x 0 Q$suffix
    finrx::pin C$suffix metal1 [expr {$x - 0.925}] 1.01 [expr {$x + 0.925}] 1.25 [port_index]
    finrx::pin B$suffix metal1 [expr {$x - 0.975}] -1.26 [expr {$x + 0.975}] -1.02 [port_index]

    set direction [expr {$length < 0 ? -1 : 1}]
    set edge [expr {$x + $direction * 0.925}]
    set far [expr {$edge + $length}]
    set half [expr {$width / 2.0}]
    if {$layer ne "metal2"} {
        set cut [expr {$edge + $direction * 0.3}]
        finrx::rect metal2 [expr {min($edge, $cut + $direction * 0.3)}] -0.5 [expr {max($edge, $cut + $direction * 0.3)}] 0.5
        if {$layer eq "metal3"} {
            finrx::cut via2 $cut 0
        } elseif {$layer eq "metal4"} {
            finrx::rect via2 [expr {$cut - 0.1}] -0.305 [expr {$cut + 0.1}] 0.305
            set step [expr {$cut + $direction * 0.6}]
            finrx::rect metal3 [expr {min($cut, $step) - 0.3}] -0.5 [expr {max($cut, $step) + 0.3}] 0.5
            finrx::rect via3 [expr {$step - 0.1}] -0.305 [expr {$step + 0.1}] 0.305
            set cut $step
        } else {
            finrx::rect via1 [expr {$cut - 0.1}] -0.305 [expr {$cut + 0.1}] 0.305
        }
        set edge [expr {$cut - $direction * 0.15}]
    }
    finrx::rect $layer [expr {min($edge, $far)}] [expr {-$half}] [expr {max($edge, $far)}] $half
    set pin_edge [expr {$far - $direction * 0.4}]
    finrx::pin E$suffix $layer [expr {min($pin_edge, $far)}] [expr {-$half}] [expr {max($pin_edge, $far)}] $half [port_index]
}

proc port_index {} {
    global case_ports
    incr case_ports
}

# Draw a case cell from a list of units {x layer width length}, numbered from 1 in the
# order given
proc strap_case {name units} {
    global case_ports
    set case_ports 0
    finrx::load_kit
    finrx::forget $name
    load $name -silent
    set number 0
    foreach unit $units {
        strap_unit {*}[linsert $unit 1 [incr number]]
    }
    return $name
}

# Collector current of a unit whose emitter carries the given current
proc collector_for {emitter} {
    expr {$emitter / (1 + 1.0 / $finrx::rating::beta_min)}
}
