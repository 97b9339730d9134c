# sg13_hv current mirror

namespace eval finrx::mirror {
    # Kit device, rail, ring tap and well of each type
    variable types {
        nmos {device sg13_hv_nmos rail VSS tap {hvpsd hvpsc} well 0}
        pmos {device sg13_hv_pmos rail VDD tap {hvnsd hvnsc} well 1}
    }

    # Shortest thick-oxide gate of each type, the narrowest channel that takes a contact row
    # (a 0.16 um cut with 0.07 um of Activ each side), and the grid of a width or length,
    # whose half must fall on Magic's grid because the generator centres the device
    variable length_min {nmos 0.45 pmos 0.4}
    variable width_min 0.3
    variable size_max 20
    variable grid 0.01

    # Activ space between neighbouring units (Act.b)
    variable unit_space 0.21

    # Metal2 buses under the row, and the Metal1 gate line over it
    variable bus_min 0.3
    variable gate_min 0.3

    # Space between the buses. At 5 um the kit's extraction couples two Metal2 buses by under
    # 4 % of what it gives at 0.22 um, and more space only lengthens the drain drops and the cell.
    variable bus_space_min 0.22
    variable bus_space_max 5.0

    # Ring tap to the devices' Activ, and Metal1 to the ring for runs over 1 um (M1.e)
    variable ring_clearance 0.5
    variable metal1_space 0.22

    # NWell beyond the n+ tap of the pmos ring, which lies in ThickGateOx (NW.e1)
    variable well_margin 0.62

    variable defaults {type nmos w 2.0 l 0.45 fingers 2 ratios 1 reference 1 dummies 1 current 0.05 bus_space 0.22 outer drain}
}

proc finrx::hv_mirror {name args} {
    set params [finrx::options $finrx::mirror::defaults $args]
    finrx::check_name $name
    set type [finrx::oneof type [dict get $params type] [dict keys $finrx::mirror::types]]
    set width [finrx::length w [dict get $params w] $finrx::mirror::width_min \
        $finrx::mirror::size_max $finrx::mirror::grid "a contact row across the channel"]
    set length [finrx::length l [dict get $params l] [dict get $finrx::mirror::length_min $type] \
        $finrx::mirror::size_max $finrx::mirror::grid "the kit's shortest $type thick-oxide gate"]
    set fingers [finrx::integer fingers [dict get $params fingers] 1 8]
    set ratios [dict get $params ratios]
    if {[catch {llength $ratios} count] || $count < 1 || $count > 4} {
        error "finrx: ratios must be a list of one to four integers, got '$ratios'"
    }
    foreach ratio $ratios {
        finrx::integer ratio $ratio 1 16
    }
    set reference [finrx::integer reference [dict get $params reference] 1 4]
    set dummies [finrx::oneof dummies [dict get $params dummies] {0 1}]
    set current [finrx::real current [dict get $params current] 0 5]
    set bus_space [finrx::length bus_space [dict get $params bus_space] $finrx::mirror::bus_space_min \
        $finrx::mirror::bus_space_max $finrx::mirror::grid "Metal2's 0.21 um spacing (M2.b) with 10 nm to spare"]
    set outer [finrx::oneof outer [dict get $params outer] {drain source}]

    set row [finrx::mirror::row $ratios $reference $dummies]
    set call [list finrx::hv_mirror $name -type $type -w $width -l $length -fingers $fingers \
        -ratios $ratios -reference $reference -dummies $dummies -current $current -bus_space $bus_space -outer $outer]
    finrx::draw $name $call [list finrx::mirror::layout $name $type $width $length $fingers \
        $ratios $reference $row $current $bus_space $outer]
}

# Order of the units along the row: R for the reference, 1 to 4 for the outputs and D for
# the dummies. Each group's units are split evenly about the centre, and the middle holds
# one unit of each group with an odd count, the reference in the centre.
proc finrx::mirror::row {ratios reference dummies} {
    set counts [dict create R $reference]
    set k 0
    foreach ratio $ratios {
        dict set counts [incr k] [expr {$ratio * $reference}]
    }

    # Half row, spreading each group by its share
    set halves [dict map {group count} $counts {expr {$count / 2}}]
    set total [tcl::mathop::+ {*}[dict values $halves]]
    set placed [dict map {group count} $halves {expr 0}]
    set half ""
    for {set position 1} {$position <= $total} {incr position} {
        set best ""
        set most -1.0
        dict for {group count} $halves {
            set deficit [expr {double($position) * $count / $total - [dict get $placed $group]}]
            if {[dict get $placed $group] < $count && $deficit > $most + 1e-9} {
                set best $group
                set most $deficit
            }
        }
        dict incr placed $best
        append half $best
    }

    # Middle, the reference between the other odd groups
    set left ""
    set right ""
    set side 0
    dict for {group count} $counts {
        if {$group eq "R" || $count % 2 == 0} continue
        if {$side} {
            append right $group
        } else {
            set left $group$left
        }
        set side [expr {!$side}]
    }
    set middle $left[expr {$reference % 2 ? "R" : ""}]$right
    set dummy [string repeat D $dummies]
    return $dummy$half$middle[string reverse $half]$dummy
}

# Shapes of the generator's unit around its origin: Activ, the outline, the source and drain
# strips from the left, each with its terminal, and the gate strip over the row. The strips
# alternate from the terminal named by outer.
proc finrx::mirror::unit {master fingers {outer drain}} {
    set outline [finrx::outline $master]
    set diff [finrx::mirror::bounds [finrx::drawn::boxes $master DIFF]]
    lassign $diff dx1 dy1 dx2 dy2

    set strips {}
    set gates {}
    foreach rect [finrx::drawn::boxes $master MET1] {
        lassign $rect x1 y1 x2 y2
        if {$y1 >= $dy1 && $y2 <= $dy2} {
            lappend strips $rect
        } elseif {$y1 > $dy2} {
            lappend gates $rect
        } else {
            error "finrx: Magic's generator drew a Metal1 shape at $rect in $master, which the mirror does not expect"
        }
    }
    if {[llength $strips] != $fingers + 1 || [llength $gates] != 1} {
        error "finrx: Magic's generator drew [llength $strips] source and drain strips and\
            [llength $gates] gate strips in $master, not [expr {$fingers + 1}] and 1"
    }
    set strips [lsort -real -index 0 $strips]
    set ends [dict get {drain {D S} source {S D}} $outer]
    set terminals [lmap strip $strips {lindex $ends [expr {[incr k] % 2 == 0}]}]

    # Contacts under each strip
    set contacts [finrx::drawn::boxes $master CONT]
    set cuts [lmap strip $strips {
        lassign $strip x1 y1 x2 y2
        set count 0
        foreach cut $contacts {
            lassign $cut cx1 cy1 cx2 cy2
            if {$cx1 >= $x1 && $cx2 <= $x2 && $cy1 >= $y1 && $cy2 <= $y2} {
                incr count
            }
        }
        set count
    }]
    dict create outline $outline diff $diff strips $strips terminals $terminals cuts $cuts \
        gate [lindex $gates 0]
}

proc finrx::mirror::bounds {rects} {
    if {![llength $rects]} {
        error "finrx: no shapes to bound"
    }
    lassign [lindex $rects 0] bx1 by1 bx2 by2
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set bx1 [expr {min($bx1, $x1)}]
        set by1 [expr {min($by1, $y1)}]
        set bx2 [expr {max($bx2, $x2)}]
        set by2 [expr {max($by2, $y2)}]
    }
    list $bx1 $by1 $bx2 $by2
}

# Current in mA of each group
proc finrx::mirror::currents {ratios current} {
    set result [dict create R $current]
    set k 0
    foreach ratio $ratios {
        dict set result [incr k] [expr {$ratio * $current}]
    }
    return $result
}

# Draw the mirror into the edited cell, with its ring, and return its ports and instances
proc finrx::mirror::layout {name type width length fingers ratios reference row current bus_space outer} {
    variable types
    variable unit_space
    variable bus_min
    variable gate_min
    variable ring_clearance
    variable metal1_space
    variable well_margin

    set device [dict get $types $type device]
    set rail [dict get $types $type rail]
    set master [finrx::gencell $device w $width l $length nf $fingers guard 0 conn_gates 1 \
        viasrc 0 viadrn 0 viagate 0 botc 0]
    set unit [unit $master $fingers $outer]
    load $name -silent
    lassign [dict get $unit diff] dx1 dy1 dx2 dy2
    lassign [dict get $unit outline] ox1 oy1 ox2 oy2
    lassign [dict get $unit gate] gx1 gy1 gx2 gy2
    set strips [dict get $unit strips]
    set terminals [dict get $unit terminals]

    # Refuse a unit current beyond a strip, its contacts or its Via1
    set unit_current [expr {double($current) / $reference}]
    set drains [llength [lsearch -all $terminals D]]
    set sources [llength [lsearch -all $terminals S]]
    set strip_current [expr {$unit_current / min($drains, $sources)}]
    set cuts [tcl::mathfunc::min {*}[dict get $unit cuts]]
    set strip_width [tcl::mathfunc::min {*}[lmap strip $strips {expr {[lindex $strip 2] - [lindex $strip 0]}}]]
    set rating [expr {min([finrx::rating::wire metal1 $strip_width], $cuts * [finrx::rating::cut contact], \
        [finrx::rating::cut via1])}]
    if {$strip_current > $rating + 1e-9} {
        error [format "finrx: a source or drain strip would carry %.3f mA, above the %.3f mA that\
            it is rated for, the least of its Metal1, its %d contacts and its Via1; draw more\
            fingers, a larger reference or a lower current" $strip_current $rating $cuts]
    }

    # Units along the row
    set pitch [expr {$dx2 - $dx1 + $unit_space}]
    set count [string length $row]
    set xs {}
    for {set k 0} {$k < $count} {incr k} {
        set x [finrx::snap [expr {$k * $pitch}]]
        lappend xs $x
        finrx::place $master $x 0 U[expr {$k + 1}]
    }

    # Buses under the row: the rail, then the outputs in turn
    set groups [currents $ratios $current]
    set total [tcl::mathop::+ {*}[dict values $groups]]
    set buses [list $rail [finrx::rating::width metal2 $bus_min $total]]
    for {set k 1} {$k <= [llength $ratios]} {incr k} {
        lappend buses OUT$k [finrx::rating::width metal2 $bus_min [dict get $groups $k]]
    }
    set left [expr {[lindex $xs 0] + $dx1}]
    set right [expr {[lindex $xs end] + $dx2}]
    set top $oy1
    set bus_y {}
    foreach {net bus} $buses {
        set bottom [finrx::snap [expr {$top - $bus}]]
        dict set bus_y $net [list $bottom $top]
        finrx::rect metal2 $left $bottom $right $top
        set top [expr {$bottom - $bus_space}]
    }
    set lowest [lindex [dict get $bus_y OUT[llength $ratios]] 0]

    # Gate line over the active units, joined to the reference's drains
    set active [lsearch -all -not [split $row ""] D]
    set gate_top [finrx::snap [expr {$gy1 + [finrx::rating::width metal1 $gate_min $current]}]]
    set line_left [expr {[lindex $xs [lindex $active 0]] + $gx1}]
    set line_right [expr {[lindex $xs [lindex $active end]] + $gx2}]
    finrx::rect metal1 $line_left $gy1 $line_right $gate_top

    # Strips down to their buses, and up to the gate for the reference's drains and the dummies
    foreach group [split $row ""] x $xs {
        foreach strip $strips terminal $terminals {
            lassign $strip sx1 sy1 sx2 sy2
            set net [expr {$group eq "D" || $terminal eq "S" ? $rail : ($group eq "R" ? "" : "OUT$group")}]
            if {$group eq "D" || ($group eq "R" && $terminal eq "D")} {
                finrx::rect metal1 [expr {$x + $sx1}] $sy1 [expr {$x + $sx2}] $gy2
            }
            if {$net eq ""} continue
            lassign [dict get $bus_y $net] low high
            finrx::rect metal1 [expr {$x + $sx1}] $low [expr {$x + $sx2}] $sy1
            finrx::cut via1 [expr {$x + ($sx1 + $sx2) / 2.0}] [expr {($low + $high) / 2.0}]
        }
    }

    # Ring of the bulk around the units, the gate line and the buses
    set inner [list \
        [finrx::snap [expr {$left - $ring_clearance}]] \
        [finrx::snap [expr {$lowest - $metal1_space}]] \
        [finrx::snap [expr {$right + $ring_clearance}]] \
        [finrx::snap [expr {max($gate_top + $metal1_space, $oy2 + $ring_clearance)}]]]
    set ring_width [dict get $finrx::ring::defaults width]
    lassign [finrx::ring::draw $inner $ring_width [dict get $finrx::ring::defaults pitch] \
        {*}[dict get $types $type tap]] rx1 ry1 rx2 ry2
    if {[dict get $types $type well]} {
        finrx::rect nwell [expr {$rx1 - $well_margin}] [expr {$ry1 - $well_margin}] \
            [expr {$rx2 + $well_margin}] [expr {$ry2 + $well_margin}]
    }

    # Ports at the left ends, so that the checks see every current run along its wire
    set index 0
    finrx::pin IREF metal1 $line_left $gy1 [expr {$line_left + $gate_top - $gy1}] $gate_top [incr index]
    foreach {net bus} $buses {
        lassign [dict get $bus_y $net] low high
        finrx::pin $net metal2 $left $low [expr {$left + $high - $low}] $high [incr index]
    }
    finrx::ring::pins B $inner $ring_width [incr index]

    set ports [concat IREF [dict keys $buses] B]
    list $ports [netlist $type $width $length $fingers $ratios $reference $row $rail] {}
}

# Reference netlist: one line a group with its units as m, and the dummies
proc finrx::mirror::netlist {type width length fingers ratios reference row rail} {
    variable types
    set device [dict get $types $type device]
    set size [format "w=%gu l=%gu ng=%d" [expr {$width * $fingers}] $length $fingers]
    set lines [list "XMR IREF IREF $rail B $device $size m=$reference"]
    set k 0
    foreach ratio $ratios {
        incr k
        lappend lines "XM$k OUT$k IREF $rail B $device $size m=[expr {$ratio * $reference}]"
    }
    set dummies [regexp -all D $row]
    if {$dummies} {
        lappend lines "XMD $rail $rail $rail B $device $size m=$dummies"
    }
    return $lines
}

# The drawn row of a built mirror against its call, read from the nets that each unit's
# drains, sources and gate reach, and the currents of its wiring against their ratings.
# LVS merges the units of a group and drops the dummies, so only this reading sees them.
proc finrx::mirror::check {cell call} {
    variable defaults
    variable types
    variable unit_space
    set params [finrx::options $defaults [lrange $call 2 end]]
    set type [dict get $params type]
    set rail [dict get $types $type rail]
    set ratios [dict get $params ratios]
    set reference [dict get $params reference]
    set expected [row $ratios $reference [dict get $params dummies]]

    set placed [finrx::drawn::placed $cell sg13_hv_*]
    set masters [dict get $placed masters]
    set problems {}
    if {[llength $masters] != 1} {
        return [dict create drawn "" expected $expected centroids {} wires {} \
            problems [list "the units come from [llength $masters] cells, not one"]]
    }
    set master [lindex $masters 0]
    set unit [unit $master [dict get $params fingers] [dict get $params outer]]
    lassign [dict get $unit outline] ox1 oy1 ox2 oy2
    lassign [dict get $unit diff] dx1 dy1 dx2 dy2
    set pitch [expr {$dx2 - $dx1 + $unit_space}]
    set centres [dict get $placed centres]
    lappend problems {*}[finrx::drawn::grid_problems $centres [string length $expected] 1 $pitch "unit"]

    # Group of each unit from its nets, from the left
    set model [finrx::drawn::model $cell]
    set drawn ""
    set flows {}
    set positions {}
    set unit_current [expr {double([dict get $params current]) / $reference}]
    set sign [expr {$type eq "nmos" ? 1 : -1}]
    set mx [expr {($ox1 + $ox2) / 2.0}]
    set my [expr {($oy1 + $oy2) / 2.0}]
    foreach centre [dict get $placed turned] {
        lassign $centre cx cy orientation
        set nets {D {} S {} G {}}
        set areas {D {} S {} G {}}
        foreach strip [dict get $unit strips] terminal [dict get $unit terminals] {
            set rect [shift [finrx::drawn::turn [shift $strip [expr {-$mx}] [expr {-$my}]] $orientation] $cx $cy]
            dict lappend areas $terminal $rect
            dict lappend nets $terminal [net_names $model $rect]
        }
        set rect [shift [finrx::drawn::turn [shift [dict get $unit gate] [expr {-$mx}] [expr {-$my}]] $orientation] $cx $cy]
        dict set areas G [list $rect]
        dict set nets G [list [net_names $model $rect]]
        dict for {terminal names} $nets {
            dict set nets $terminal [lsort -unique $names]
        }

        set drain [dict get $nets D]
        set group ?
        if {$drain eq [list $rail] && [dict get $nets S] eq $drain && [dict get $nets G] eq $drain} {
            set group D
        } elseif {[dict get $nets S] eq [list $rail] && [dict get $nets G] eq "IREF"} {
            if {$drain eq "IREF"} {
                set group R
            } elseif {[regexp {^OUT([1-4])$} $drain -> number]} {
                set group $number
            }
        }
        if {$group eq "?"} {
            lappend problems [format "the unit at %.3f um has its drains on '%s', its sources on '%s' and its gate on '%s'" \
                $cx [join $drain /] [join [dict get $nets S] /] [join [dict get $nets G] /]]
        }
        append drawn $group
        dict lappend positions $group $cx

        # Currents into the drains and out of the sources of an active unit
        if {$group ni {D ?}} {
            foreach terminal {D S} direction [list $sign [expr {-$sign}]] {
                set rects [dict get $areas $terminal]
                foreach rect $rects {
                    lappend flows [list [format "terminal %s of the unit at %.3f um" $terminal $cx] \
                        [finrx::drawn::covered_within $model MET1 $rect] \
                        [expr {$direction * $unit_current / [llength $rects]}]]
                }
            }
        }
    }
    if {$drawn ne $expected} {
        lappend problems "drawn order $drawn differs from $expected"
    }

    # Centroid of each group from the row's centre
    set centroids {}
    if {[llength $centres]} {
        set middle [expr {([lindex $centres 0 0] + [lindex $centres end 0]) / 2.0}]
        dict for {group xs} $positions {
            if {$group in {D ?}} continue
            dict set centroids $group [expr {[tcl::mathop::+ {*}$xs] / [llength $xs] - $middle}]
        }
    }

    # Currents of the wiring against their ratings
    set wires {}
    if {[llength $flows]} {
        set wires [finrx::wires::solve $model $flows]
        dict set wires unit_current $unit_current
        dict set wires units [regexp -all {[^D?]} $drawn]
        finrx::wires::report $wires
        if {[dict get $wires verdict] ne "pass"} {
            set worst [dict get $wires worst]
            lappend problems [format "%s carries %.3f mA, above its %.3f mA rating" \
                [dict get $worst what] [dict get $worst current] [dict get $worst rating]]
        }
    }
    dict create drawn $drawn expected $expected centroids $centroids wires $wires problems $problems
}

proc finrx::mirror::shift {rect dx dy} {
    lassign $rect x1 y1 x2 y2
    list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
}

# Ports on the Metal1 net under the middle of a rectangle, joined with /, or - for none
proc finrx::mirror::net_names {model rect} {
    set found [finrx::drawn::covered_within $model MET1 $rect]
    if {![llength $found]} {
        return -
    }
    set nets [lsort -unique [lmap index $found {dict get $model nets MET1,$index}]]
    set names {}
    foreach net $nets {
        lappend names {*}[finrx::drawn::port_names $model $net]
    }
    set names [lsort -unique $names]
    expr {[llength $names] ? [join $names /] : "-"}
}
