# Rings of the guard_ring sweep, each placed around one kit npn13G2

# The unit's substrate loop carries no contact, so only the ring ties it to VSS and LVS judges
# the ring's tie
proc guarded {name ring} {
    set call [finrx::built_netlist [file join $finrx::build_dir netlist $ring.spice]]
    set options [lrange [dict get $call call] 2 end]
    lassign [dict get $options -inner] x1 y1 x2 y2
    set width [dict get $options -width]

    finrx::parent $name {
        # Centre the unit's substrate loop in the ring
        finrx::place_built $ring 0 0 XRING
        lassign $finrx::hbt::loop_y low high
        set x [expr {($x1 + $x2) / 2.0}]
        set y [expr {($y1 + $y2 - $low - $high) / 2.0}]
        finrx::place npn13G2 $x $y XQ1

        # Label the unit's collector and base bars, its emitter pad and the ring's corner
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
