# Rings of the guard_ring sweep, each placed around one kit npn13G2

# The unit's substrate loop reaches from -3.15 to 3.15 um across and from -3.13 to 3.58 um up
# its origin. Only the ring ties that loop to VSS, so LVS judges the ring's tie.
proc guarded {name ring} {
    set call [finrx::built_netlist [file join $finrx::build_dir netlist $ring.spice]]
    set options [lrange [dict get $call call] 2 end]
    lassign [dict get $options -inner] x1 y1 x2 y2
    set width [dict get $options -width]

    finrx::parent $name {
        finrx::place_built $ring 0 0 XRING
        set x [expr {($x1 + $x2) / 2.0}]
        set y [expr {($y1 + $y2) / 2.0 - 0.225}]
        finrx::place npn13G2 $x $y XQ1

        # Pins on the unit's collector and base bars and its emitter pad, and on the ring's corner
        set index 0
        foreach {pin layer left bottom right top} {
            C metal1 -0.925 1.01 0.925 1.25
            B metal1 -0.975 -1.26 0.975 -1.02
            E metal2 -0.925 -0.785 0.925 0.77
        } {
            finrx::rect $layer [expr {$x + $left}] [expr {$y + $bottom}] [expr {$x + $right}] [expr {$y + $top}]
            finrx::pin $pin $layer [expr {$x + $left}] [expr {$y + $bottom}] [expr {$x + $right}] [expr {$y + $top}] [incr index]
        }
        set corner [list [expr {$x1 - $width}] [expr {$y1 - $width}] $x1 $y1]
        finrx::rect metal1 {*}$corner
        finrx::pin VSS metal1 {*}$corner [incr index]

        list {C B E VSS} [list "XQ1 C B E VSS npn13G2 Nx=1 le=0.9u we=0.07u" "XRING VSS $ring"]
    }
}

guarded guard_ring_7x7 ring_7x7
guarded guard_ring_60x8 ring_60x8
guarded guard_ring_200x8 ring_200x8
