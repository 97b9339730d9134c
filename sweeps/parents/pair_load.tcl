# A ringed pair with an rppd_array load on each collector, placed from their built cells

# The loads sit left of the pair, RLA beside it and RLB beyond, level with its lower edge. Each
# collector runs left on the extension of its track, drops onto its load's R1 and reaches it
# through a Via2 and Via1. The loads' R2 join on a Metal2 VDD strap. The emitter return's left
# end is the VSS port, and a Metal2 strap ties it to RLA's ring, which a Metal1 bridge ties to
# RLB's. With mirror 1 the whole cell is drawn mirrored about x = 0: every cell is placed
# sideways and the loads lie right of the pair.
proc pair_load {name pair load {mirror 0}} {
    set ::pair_load_sign [expr {$mirror ? -1 : 1}]
    set options [lrange [dict get [finrx::built_netlist [file join $finrx::build_dir netlist $pair.spice]] call] 2 end]
    set side [expr {[dict get $options -units] * [dict get $options -unit_current]}]
    set emitter [expr {2 * $side * (1 + 1.0 / $finrx::rating::beta_min)}]
    set gap 0.5

    finrx::parent $name {
        set q [finrx::built_view $pair]
        set r [finrx::built_view $load]
        lassign [dict get $q outline] qx1 qy1
        lassign [dict get $r outline] rx1 ry1 rx2 ry2
        set xa [expr {$qx1 - $gap - $rx2}]
        set xb [expr {$xa - $gap - ($rx2 - $rx1)}]
        set y [expr {$qy1 - $ry1}]
        mirrored_place $pair 0 0 XQ
        mirrored_place $load $xa $y XRA
        mirrored_place $load $xb $y XRB

        # Run the collectors down to R1
        lassign [lindex [dict get $r pins R1] 0] px1 py1 px2 py2
        foreach net {CA CB} x [list $xa $xb] {
            lassign [lindex [dict get $q pins $net] 0] cx1 cy1 cx2 cy2
            set half [expr {($cy2 - $cy1) / 2.0}]
            set column [expr {$x + ($px1 + $px2) / 2.0}]
            set pad [expr {$y + ($py1 + $py2) / 2.0}]
            mirrored_wire metal3 [expr {$column - $half}] $cy1 $cx2 $cy2 $side
            mirrored_wire metal3 [expr {$column - $half}] [expr {$y + $py1}] [expr {$column + $half}] $cy2 $side
            mirrored_rect metal2 [expr {$x + $px1}] [expr {$y + $py1}] [expr {$x + $px2}] [expr {$y + $py2}]
            mirrored_cuts via1 $column $pad $side
            mirrored_cuts via2 $column $pad $side
        }

        # Join the loads' R2 on the VDD strap
        lassign [lindex [dict get $r pins R2] 0] tx1 ty1 tx2 ty2
        set supply [list [expr {$xb + $tx1}] [expr {$y + $ty1}] [expr {$xa + $tx2}] [expr {$y + $ty2}]]
        mirrored_wire metal2 {*}$supply [expr {2 * $side}]
        foreach x [list $xa $xb] {
            mirrored_cuts via1 [expr {$x + ($tx1 + $tx2) / 2.0}] [expr {$y + ($ty1 + $ty2) / 2.0}] $side
        }

        # Tie the emitter return to the loads' rings. The lowest of each ring's VSS pins is its
        # lower side, and its pSD reaches as far beyond the outer edge on every side.
        set return [lindex [lsort -real -index 0 [dict get $q pins VSS]] 0]
        lassign $return vx1 vy1 vx2 vy2
        lassign [lindex [lsort -real -index 1 [dict get $r pins VSS]] 0] gx1 gy1 gx2 gy2
        set ring [expr {$gy2 - $gy1}]
        set gx2 [expr {$gx1 + $ring}]
        set inside [expr {$rx2 - ($gx1 - $rx1) - $ring}]
        set middle [finrx::snap [expr {($vy1 + $vy2) / 2.0}]]
        mirrored_wire metal2 [expr {$xa + $inside}] $vy1 $vx2 $vy2 $emitter
        mirrored_cuts via1 [expr {$xa + $inside + $ring / 2.0}] $middle 0
        mirrored_rect metal1 [expr {$xb + $inside}] [expr {$middle - 0.25}] [expr {$xa + $gx2}] [expr {$middle + 0.25}]

        # Label the pair's track ends, RLB's R2 and the emitter return's left end
        set ports {}
        foreach pin {BA BB CA CB} {
            dict set ports $pin [list metal3 [lindex [dict get $q pins $pin] 0]]
        }
        dict set ports VDD [list metal2 [list [expr {$xb + $tx1}] [expr {$y + $ty1}] \
            [expr {$xb + $tx2}] [expr {$y + $ty2}]]]
        dict set ports VSS [list metal2 $return]
        set index 0
        dict for {pin where} $ports {
            lassign $where layer rect
            mirrored_rect $layer {*}$rect
            mirrored_pin $pin $layer {*}$rect [incr index]
        }
        list [dict keys $ports] [list \
            "XQ CA CB BA BB VSS $pair" \
            "XRA CA VDD VSS $load" \
            "XRB CB VDD VSS $load"]
    }
}

# Drawing steps of pair_load, mirrored about x = 0 where the cell is drawn mirrored

proc mirrored_x {x} {
    expr {$::pair_load_sign * $x}
}

proc mirrored_box {x1 y1 x2 y2} {
    set a [mirrored_x $x1]
    set b [mirrored_x $x2]
    list [expr {min($a, $b)}] $y1 [expr {max($a, $b)}] $y2
}

proc mirrored_place {cell x y name} {
    finrx::place_built $cell [mirrored_x $x] $y $name [expr {$::pair_load_sign < 0 ? "h" : "0"}]
}

proc mirrored_wire {layer x1 y1 x2 y2 current} {
    finrx::wire $layer {*}[mirrored_box $x1 $y1 $x2 $y2] $current
}

proc mirrored_rect {layer x1 y1 x2 y2} {
    finrx::rect $layer {*}[mirrored_box $x1 $y1 $x2 $y2]
}

proc mirrored_cuts {type x y current} {
    finrx::cuts $type [mirrored_x $x] $y $current
}

proc mirrored_pin {name layer x1 y1 x2 y2 index} {
    finrx::pin $name $layer {*}[mirrored_box $x1 $y1 $x2 $y2] $index
}

pair_load pair_load_u2 hbt_pair_u2_vss_ring rppd_array_3k
pair_load pair_load_u2_mirrored hbt_pair_u2_vss_ring rppd_array_3k 1
