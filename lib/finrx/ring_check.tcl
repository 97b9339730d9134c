# Closure of the substrate ring around every npn13G2 of a drawn cell

namespace eval finrx::ring {
    # Most raster cells that the flood takes on
    variable raster_max 1000000

    # Margin of the raster around the cell, so that its edge lies outside every shape
    variable frame 1.0
}

# Check that a closed ring of contacted p+ tap on VSS surrounds every npn13G2 of the cell.
# Returns what was read and a list of problems, empty when the cell passes.
proc finrx::ring::check {cell} {
    finrx::drawn::require $cell
    set hbts [lsort -real -index {1 0} [finrx::drawn::kit_outlines $cell]]
    if {![llength $hbts]} {
        return [verdict $cell {} {} [list "no npn13G2 in $cell"]]
    }

    # Every emitter window must belong to a kit cell, which the flood can then place
    set problems {}
    foreach window [finrx::drawn::boxes $cell EMITTER] {
        set inside 0
        foreach hbt $hbts {
            set inside [expr {$inside || [contains [lindex $hbt 1] $window]}]
        }
        if {!$inside} {
            lappend problems "an emitter window at [join $window { }] lies in no npn13G2 cell, which the check cannot place"
        }
    }
    set guarded [lmap hbt $hbts {list "npn13G2 [join [lindex $hbt 0] /]" [lindex $hbt 1]}]
    set result [flood $cell $guarded]
    verdict $cell $hbts $result [concat $problems [dict get $result problems]]
}

# Check that the ring of a guard_ring cell on VSS closes around its inner box
proc finrx::ring::check_alone {cell inner} {
    finrx::drawn::require $cell
    set result [flood $cell [list [list "inner box" $inner]]]
    verdict $cell {} $result [dict get $result problems]
}

proc finrx::ring::verdict {cell hbts result problems} {
    dict create cell $cell hbts [llength $hbts] read $result problems $problems
}

# Ring of the cell, and a flood from the edge of a raster on the distinct edges of the ring
# and the guarded areas. Each guarded area, {name rect}, that the flood reaches is a problem.
proc finrx::ring::flood {cell guarded} {
    variable raster_max
    variable frame

    # Metal1 on a net that carries a VSS port
    set model [finrx::drawn::model $cell]
    set vss {}
    foreach rect [dict get $model shapes MET1] {
        set net [dict get $model nets MET1,[lindex [finrx::drawn::cells $model $rect] 0]]
        if {"VSS" in [finrx::drawn::port_names $model $net]} {
            lappend vss $rect
        }
    }

    # Shapes that make a ring, leaving out those inside one guarded area
    set outlines [lmap area $guarded {lindex $area 1}]
    set layers [dict create DIFF 1 PSD 2 MET1 4 NWELL 8]
    set shapes {}
    dict for {layer bit} $layers {
        set rects [expr {$layer eq "MET1" ? $vss : [finrx::drawn::boxes $cell $layer]}]
        dict set shapes $layer [lmap rect $rects {
            if {[within $rect $outlines]} continue
            set rect
        }]
    }

    # Compressed coordinates, framed so that the raster's edge is outside every shape
    set xs {}
    set ys {}
    set all [concat $outlines {*}[dict values $shapes]]
    foreach rect $all {
        lassign $rect x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -real $xs]
    set ys [lsort -real $ys]
    lappend xs [expr {[lindex $xs 0] - $frame}] [expr {[lindex $xs end] + $frame}]
    lappend ys [expr {[lindex $ys 0] - $frame}] [expr {[lindex $ys end] + $frame}]
    set xs [lsort -real -unique [lmap value $xs {format %.4f $value}]]
    set ys [lsort -real -unique [lmap value $ys {format %.4f $value}]]
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]
    set total [expr {$nx * $ny}]
    set raster [dict create xs $xs ys $ys nx $nx ny $ny]
    if {$total > $raster_max} {
        error "finrx: the ring raster of $cell would take $nx x $ny cells, above $raster_max"
    }

    # Layers over each raster cell, one bit a layer, and the guarded areas over it
    set flags [lrepeat $total 0]
    dict for {layer bit} $layers {
        foreach rect [dict get $shapes $layer] {
            foreach index [finrx::drawn::cells $raster $rect] {
                lset flags $index [expr {[lindex $flags $index] | $bit}]
            }
        }
    }
    set owners {}
    set number 0
    foreach outline $outlines {
        foreach index [finrx::drawn::cells $raster $outline] {
            dict lappend owners $index $number
        }
        incr number
    }

    # Ring cells, tap under Metal1 on VSS and out of the NWell and the guarded areas
    set ring [lrepeat $total 0]
    for {set index 0} {$index < $total} {incr index} {
        if {[lindex $flags $index] == 7 && ![dict exists $owners $index]} {
            lset ring $index 1
        }
    }

    # Pieces of the ring, joined side to side, that hold a contact
    set pieces [pieces $raster $ring]
    set contacts {}
    set cuts {}
    foreach rect [finrx::drawn::boxes $cell CONT] {
        set index [locate $raster $rect]
        if {$index >= 0 && [lindex $ring $index]} {
            dict incr contacts [lindex $pieces $index]
            lappend cuts $rect
        }
    }
    set ring_cells 0
    for {set index 0} {$index < $total} {incr index} {
        if {![lindex $ring $index]} continue
        if {[dict exists $contacts [lindex $pieces $index]]} {
            incr ring_cells
        } else {
            lset ring $index 0
        }
    }
    set piece_boxes {}
    for {set index 0} {$index < $total} {incr index} {
        if {[lindex $ring $index]} {
            dict lappend piece_boxes [lindex $pieces $index] $index
        }
    }
    set piece_boxes [lmap {piece members} $piece_boxes {extent $raster $members}]

    # Parts of the ring beyond the reach of its contacts
    set stretches [stretches $raster $ring $cuts]
    set ring_shapes 0
    foreach rect [dict get $shapes DIFF] {
        foreach index [finrx::drawn::cells $raster $rect] {
            if {[lindex $ring $index]} {
                incr ring_shapes
                break
            }
        }
    }
    set read [dict create nx $nx ny $ny cells $total pieces [llength $piece_boxes] \
        ring_shapes $ring_shapes ring_cells $ring_cells contacts [::tcl::mathop::+ 0 {*}[dict values $contacts]]]

    if {![llength $piece_boxes]} {
        dict set read problems [list "no ring: no substrate tap outside the guarded areas carries Cont and Metal1 on VSS"]
        return $read
    }

    # Flood from the frame through every cell that is not ring, corner to corner as well, so
    # that ring pieces which only touch at a corner do not close
    set seen [lrepeat $total 0]
    set queue {}
    for {set i 0} {$i < $nx} {incr i} {
        lappend queue $i [expr {($ny - 1) * $nx + $i}]
    }
    for {set j 0} {$j < $ny} {incr j} {
        lappend queue [expr {$j * $nx}] [expr {$j * $nx + $nx - 1}]
    }
    foreach index $queue {
        lset seen $index 1
    }
    set reached {}
    for {set head 0} {$head < [llength $queue]} {incr head} {
        set index [lindex $queue $head]
        if {[dict exists $owners $index]} {
            foreach number [dict get $owners $index] {
                dict set reached $number 1
            }
        }
        foreach next [neighbours $raster $index 8] {
            if {[lindex $seen $next] || [lindex $ring $next]} continue
            lset seen $next 1
            lappend queue $next
        }
    }

    # Report each part beyond the reach of the contacts
    variable reach
    set problems [lmap stretch $stretches {
        format "the ring from %s to %s lies more than %s um from every contact" \
            [join [lmap value [lrange $stretch 0 1] {format %.3f $value}] { }] \
            [join [lmap value [lrange $stretch 2 3] {format %.3f $value}] { }] $reach
    }]

    # An area reached inside a ring piece's extent finds an opening; one beyond it is outside
    foreach number [lsort -integer [dict keys $reached]] {
        lassign [lindex $guarded $number] name outline
        set where [join [lmap value [lrange $outline 0 1] {format %.3f $value}] { }]
        set enclosed 0
        foreach box $piece_boxes {
            set enclosed [expr {$enclosed || [contains $box $outline]}]
        }
        if {$enclosed} {
            lappend problems "the ring is open: the flood from the cell's edge reaches $name at $where"
        } else {
            lappend problems "$name at $where lies outside the ring"
        }
    }
    dict set read problems $problems
    return $read
}

# Parts of the ring farther than the reach from every contact, along x or along y, each as the
# box around a group of touching parts. Each ring cell of the raster is cut on the edges of the
# squares that the contacts reach.
proc finrx::ring::stretches {raster ring contacts} {
    variable reach
    set squares [lmap rect $contacts {
        lassign $rect x1 y1 x2 y2
        list [expr {$x1 - $reach}] [expr {$y1 - $reach}] [expr {$x2 + $reach}] [expr {$y2 + $reach}]
    }]
    set xs [dict get $raster xs]
    set ys [dict get $raster ys]
    set nx [dict get $raster nx]
    set parts {}
    set index 0
    foreach inside $ring {
        if {$inside} {
            set i [expr {$index % $nx}]
            set j [expr {$index / $nx}]
            set rect [list [lindex $xs $i] [lindex $ys $j] [lindex $xs $i+1] [lindex $ys $j+1]]
            lappend parts {*}[uncovered $rect $squares]
        }
        incr index
    }
    merge $parts
}

# Parts of a rectangle that no square covers, on the raster of the edges of the squares over it
proc finrx::ring::uncovered {rect squares} {
    lassign $rect x1 y1 x2 y2
    set over {}
    set xs [list $x1 $x2]
    set ys [list $y1 $y2]
    foreach square $squares {
        lassign $square sx1 sy1 sx2 sy2
        if {$sx2 <= $x1 || $sx1 >= $x2 || $sy2 <= $y1 || $sy1 >= $y2} continue
        lappend over $square
        lappend xs [expr {max($sx1, $x1)}] [expr {min($sx2, $x2)}]
        lappend ys [expr {max($sy1, $y1)}] [expr {min($sy2, $y2)}]
    }
    set xs [lsort -real -unique [lmap value $xs {format %.4f $value}]]
    set ys [lsort -real -unique [lmap value $ys {format %.4f $value}]]
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]
    set local [dict create xs $xs ys $ys nx $nx ny $ny]
    set covered [lrepeat [expr {$nx * $ny}] 0]
    foreach square $over {
        lassign $square sx1 sy1 sx2 sy2
        set clipped [list [expr {max($sx1, $x1)}] [expr {max($sy1, $y1)}] [expr {min($sx2, $x2)}] \
            [expr {min($sy2, $y2)}]]
        foreach index [finrx::drawn::cells $local $clipped] {
            lset covered $index 1
        }
    }
    set result {}
    for {set j 0} {$j < $ny} {incr j} {
        for {set i 0} {$i < $nx} {incr i} {
            if {[lindex $covered [expr {$j * $nx + $i}]]} continue
            lappend result [list [lindex $xs $i] [lindex $ys $j] [lindex $xs $i+1] [lindex $ys $j+1]]
        }
    }
    return $result
}

# Boxes around groups of rectangles that touch or overlap, sorted along x
proc finrx::ring::merge {rects} {
    set count [llength $rects]
    set group {}
    for {set a 0} {$a < $count} {incr a} {
        lappend group $a
    }
    for {set a 0} {$a < $count} {incr a} {
        lassign [lindex $rects $a] ax1 ay1 ax2 ay2
        for {set b [expr {$a + 1}]} {$b < $count} {incr b} {
            lassign [lindex $rects $b] bx1 by1 bx2 by2
            if {$bx1 > $ax2 + 1e-6 || $bx2 < $ax1 - 1e-6 || $by1 > $ay2 + 1e-6 || $by2 < $ay1 - 1e-6} continue
            set from [lindex $group $b]
            set to [lindex $group $a]
            if {$from == $to} continue
            set group [lmap value $group {expr {$value == $from ? $to : $value}}]
        }
    }
    set boxes {}
    foreach rect $rects number $group {
        lassign $rect x1 y1 x2 y2
        if {![dict exists $boxes $number]} {
            dict set boxes $number $rect
            continue
        }
        lassign [dict get $boxes $number] bx1 by1 bx2 by2
        dict set boxes $number [list [expr {min($x1, $bx1)}] [expr {min($y1, $by1)}] \
            [expr {max($x2, $bx2)}] [expr {max($y2, $by2)}]]
    }
    lsort -real -index 0 [lsort -real -index 1 [dict values $boxes]]
}

# Whether rectangle a holds rectangle b
proc finrx::ring::contains {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    expr {$bx1 >= $ax1 - 1e-6 && $by1 >= $ay1 - 1e-6 && $bx2 <= $ax2 + 1e-6 && $by2 <= $ay2 + 1e-6}
}

proc finrx::ring::within {rect outlines} {
    foreach outline $outlines {
        if {[contains $outline $rect]} {
            return 1
        }
    }
    return 0
}

# Raster cell that holds the centre of a rectangle, or -1 off the raster
proc finrx::ring::locate {raster rect} {
    lassign $rect x1 y1 x2 y2
    set i [lsearch -bisect -real [dict get $raster xs] [expr {($x1 + $x2) / 2.0}]]
    set j [lsearch -bisect -real [dict get $raster ys] [expr {($y1 + $y2) / 2.0}]]
    set nx [dict get $raster nx]
    if {$i < 0 || $j < 0 || $i >= $nx || $j >= [dict get $raster ny]} {
        return -1
    }
    expr {$j * $nx + $i}
}

# Raster cells beside one, the 4 that share a side or the 8 that share a side or a corner
proc finrx::ring::neighbours {raster index count} {
    set nx [dict get $raster nx]
    set ny [dict get $raster ny]
    set i [expr {$index % $nx}]
    set j [expr {$index / $nx}]
    set steps [lrange {1 0 -1 0 0 1 0 -1 1 1 1 -1 -1 1 -1 -1} 0 [expr {2 * $count - 1}]]
    set result {}
    foreach {di dj} $steps {
        set ii [expr {$i + $di}]
        set jj [expr {$j + $dj}]
        if {$ii >= 0 && $jj >= 0 && $ii < $nx && $jj < $ny} {
            lappend result [expr {$jj * $nx + $ii}]
        }
    }
    return $result
}

# Piece number of every ring cell, joining cells that share a side
proc finrx::ring::pieces {raster ring} {
    set total [expr {[dict get $raster nx] * [dict get $raster ny]}]
    set piece [lrepeat $total -1]
    set count 0
    for {set start 0} {$start < $total} {incr start} {
        if {![lindex $ring $start] || [lindex $piece $start] >= 0} continue
        lset piece $start $count
        set queue [list $start]
        for {set head 0} {$head < [llength $queue]} {incr head} {
            foreach next [neighbours $raster [lindex $queue $head] 4] {
                if {![lindex $ring $next] || [lindex $piece $next] >= 0} continue
                lset piece $next $count
                lappend queue $next
            }
        }
        incr count
    }
    return $piece
}

# Box in um around raster cells
proc finrx::ring::extent {raster members} {
    set xs [dict get $raster xs]
    set ys [dict get $raster ys]
    set nx [dict get $raster nx]
    set is [lmap index $members {expr {$index % $nx}}]
    set js [lmap index $members {expr {$index / $nx}}]
    list [lindex $xs [tcl::mathfunc::min {*}$is]] [lindex $ys [tcl::mathfunc::min {*}$js]] \
        [lindex $xs [expr {[tcl::mathfunc::max {*}$is] + 1}]] [lindex $ys [expr {[tcl::mathfunc::max {*}$js] + 1}]]
}
