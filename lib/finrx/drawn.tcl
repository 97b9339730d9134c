# Reading a drawn cell back: shapes, kit units and their nets

namespace eval finrx::drawn {
    # CIF layers that can be read, and the metal layers of the connectivity with Magic's names.
    # MET6 and MET7 are TopMetal1 and TopMetal2, VIA5 and VIA6 TopVia1 and TopVia2.
    variable readable {MET1 MET2 MET3 MET4 MET5 MET6 MET7 VIA1 VIA2 VIA3 VIA4 VIA5 VIA6 CONT EMITTER
        DIFF PSD NWELL}
    variable metals {MET1 metal1 MET2 metal2 MET3 metal3 MET4 metal4 MET5 metal5 MET6 metal6 MET7 metal7}
    variable vias {
        VIA1 {MET1 MET2 via1} VIA2 {MET2 MET3 via2} VIA3 {MET3 MET4 via3} VIA4 {MET4 MET5 via4}
        VIA5 {MET5 MET6 via5} VIA6 {MET6 MET7 via6}
    }
    variable terminals {}
}

proc finrx::drawn::require {cell} {
    if {$cell eq "" || [cellname list exists $cell] eq "0"} {
        error "finrx: no cell '$cell' is loaded"
    }
}

# Centres in um of the top-level uses of a cell whose masters match a pattern, in rows from
# the bottom and from left to right, the same centres each with its use's orientation, and
# their masters. The centres are rounded to 0.1 nm, so that a row is not split by the
# rounding of an outline.
proc finrx::drawn::placed {cell pattern} {
    require $cell
    set turned {}
    set masters {}
    foreach use [finrx::uses $cell] {
        lassign $use instance master outline orientation
        if {![string match $pattern $master]} continue
        lassign $outline x1 y1 x2 y2
        lappend turned [list [expr {round(($x1 + $x2) * 5000) / 1e4}] \
            [expr {round(($y1 + $y2) * 5000) / 1e4}] $orientation]
        lappend masters $master
    }
    set turned [lsort -real -index 1 [lsort -real -index 0 $turned]]
    dict create centres [lmap use $turned {lrange $use 0 1}] turned $turned \
        masters [lsort -unique $masters]
}

# Problems of drawn centres against a grid of columns and rows at a pitch, from the first
proc finrx::drawn::grid_problems {centres columns rows pitch noun} {
    set problems {}
    if {[llength $centres] != $columns * $rows} {
        return [list "drawn [llength $centres] ${noun}s, the call draws [expr {$columns * $rows}]"]
    }
    lassign [lindex $centres 0] x0 y0
    set k 0
    foreach centre $centres {
        lassign $centre x y
        set column [expr {$k % $columns}]
        set row [expr {$k / $columns}]
        set want [list [expr {$x0 + $column * $pitch}] [expr {$y0 + $row * $pitch}]]
        if {abs($x - [lindex $want 0]) > 1e-3 || abs($y - [lindex $want 1]) > 1e-3} {
            lappend problems [format "the %s at %.3f %.3f is off the grid, which puts one at %.3f %.3f" \
                $noun $x $y {*}$want]
        }
        incr k
    }
    return $problems
}

# Rectangles of one CIF layer of a cell, flattened, in um
proc finrx::drawn::boxes {cell layer} {
    variable readable
    if {$layer ni $readable} {
        error "finrx: cannot read layer '$layer', expected one of [join $readable {, }]"
    }
    require $cell
    load $cell -silent
    select top cell
    feedback clear
    cif see $layer
    select clear
    lmap entry [finrx::feedback_entries] {lindex $entry 1}
}

# Terminal areas of the kit's npn13G2 around its origin: contact rows of C and B, emitter window
proc finrx::drawn::kit_terminals {} {
    variable terminals
    if {[dict size $terminals]} {
        return $terminals
    }
    if {[cellname list exists npn13G2] eq "0"} {
        error "finrx: the kit's npn13G2 is not loaded"
    }
    set found {}
    foreach rect [boxes npn13G2 CONT] {
        lassign $rect x1 y1 x2 y2
        dict lappend found [expr {$y1 > 0 ? "C" : "B"}] $rect
    }
    dict set found E [boxes npn13G2 EMITTER]
    foreach terminal {C B E} {
        if {![dict exists $found $terminal] || [llength [dict get $found $terminal]] != 1} {
            error "finrx: cannot find terminal $terminal of the kit's npn13G2"
        }
        dict set terminals $terminal [lindex [dict get $found $terminal] 0]
    }
    return $terminals
}

# Kit npn13G2 uses of a cell, as {name x y orientation}, where x y is the place of the kit
# cell's origin, sorted along x
proc finrx::drawn::units {cell} {
    require $cell
    set kit [finrx::outline npn13G2]

    set result {}
    foreach use [finrx::kit_uses $cell] {
        lassign $use name outline orientation
        lassign [placement $kit $outline $orientation] xx xy yx yy dx dy
        lappend result [list $name $dx $dy $orientation]
    }
    return [lsort -real -index 1 $result]
}

# Kit npn13G2 cells anywhere below a cell, each as its path of use names and its outline in
# the cell's um, through every use's orientation
proc finrx::drawn::kit_outlines {cell} {
    require $cell
    set result [outlines_below $cell {} {1 0 0 1 0.0 0.0}]
    load $cell -silent
    return $result
}

proc finrx::drawn::outlines_below {cell path transform} {
    set result {}
    foreach use [finrx::uses $cell] {
        lassign $use instance master bbox orientation
        if {$master eq "npn13G2"} {
            lappend result [list [concat $path $instance] [apply $transform $bbox]]
            continue
        }
        set inner [compose $transform [placement [finrx::outline $master] $bbox $orientation]]
        lappend result {*}[outlines_below $master [concat $path $instance] $inner]
    }
    return $result
}

# A transform is a list {xx xy yx yy dx dy}. It puts the point x y of a master at
# xx x + xy y + dx, yx x + yy y + dy in the cell that holds the use.

# Linear part of one of Magic's orientations. Magic turns clockwise, then flips x with h.
proc finrx::drawn::rotation {orientation} {
    if {![regexp {^(0|90|180|270)(h?)$} $orientation -> angle flip]} {
        error "finrx: cannot read the orientation '$orientation'"
    }
    set linear [dict get {0 {1 0 0 1} 90 {0 1 -1 0} 180 {-1 0 0 -1} 270 {0 -1 1 0}} $angle]
    if {$flip eq "h"} {
        lset linear 0 [expr {-[lindex $linear 0]}]
        lset linear 1 [expr {-[lindex $linear 1]}]
    }
    return $linear
}

# Transform of a use from its master's outline, the use's outline and its orientation. The
# orientation maps the master's outline onto the use's, so their centres meet.
proc finrx::drawn::placement {master outline orientation} {
    lassign [rotation $orientation] xx xy yx yy
    lassign $master mx1 my1 mx2 my2
    lassign $outline ux1 uy1 ux2 uy2
    set mx [expr {($mx1 + $mx2) / 2.0}]
    set my [expr {($my1 + $my2) / 2.0}]
    list $xx $xy $yx $yy [expr {($ux1 + $ux2) / 2.0 - $xx * $mx - $xy * $my}] \
        [expr {($uy1 + $uy2) / 2.0 - $yx * $mx - $yy * $my}]
}

# Transform of a use of a use: first inner, then outer
proc finrx::drawn::compose {outer inner} {
    lassign $outer a b c d e f
    lassign $inner p q r s t u
    list [expr {$a * $p + $b * $r}] [expr {$a * $q + $b * $s}] [expr {$c * $p + $d * $r}] \
        [expr {$c * $q + $d * $s}] [expr {$a * $t + $b * $u + $e}] [expr {$c * $t + $d * $u + $f}]
}

# A rectangle of a master as it lies in the cell that holds the use
proc finrx::drawn::apply {transform rect} {
    lassign $transform xx xy yx yy dx dy
    lassign $rect x1 y1 x2 y2
    set xs {}
    set ys {}
    foreach {x y} [list $x1 $y1 $x2 $y2] {
        lappend xs [expr {$xx * $x + $xy * $y + $dx}]
        lappend ys [expr {$yx * $x + $yy * $y + $dy}]
    }
    list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] \
        [tcl::mathfunc::max {*}$ys]
}

# Transform of a kit unit, from its origin and orientation
proc finrx::drawn::unit_transform {unit} {
    lassign $unit name x y orientation
    concat [rotation $orientation] [list $x $y]
}

# Raster of the metal layers on the compressed coordinates of their edges, with the nets that
# Via1 and Via2 join, the ports on them and the terminals of every kit unit
proc finrx::drawn::model {cell} {
    variable metals
    variable vias

    set shapes {}
    foreach layer [concat [dict keys $metals] [dict keys $vias]] {
        dict set shapes $layer [boxes $cell $layer]
    }
    set units [units $cell]
    set kit [expr {[llength $units] ? [kit_terminals] : {}}]
    set labels [labels $cell]

    # Compressed coordinates, from every shape and every terminal area
    set xs {}
    set ys {}
    dict for {layer rects} $shapes {
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            lappend xs $x1 $x2
            lappend ys $y1 $y2
        }
    }
    foreach label $labels {
        lassign [lindex $label 2] x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    foreach unit $units {
        set transform [unit_transform $unit]
        dict for {terminal rect} $kit {
            lassign [apply $transform $rect] x1 y1 x2 y2
            lappend xs $x1 $x2
            lappend ys $y1 $y2
        }
    }
    set xs [lsort -real -unique [lmap value $xs {format %.4f $value}]]
    set ys [lsort -real -unique [lmap value $ys {format %.4f $value}]]
    set model [dict create cell $cell xs $xs ys $ys nx [expr {[llength $xs] - 1}] \
        ny [expr {[llength $ys] - 1}] units $units kit $kit shapes $shapes]

    # Covered cells of each metal
    set covered {}
    foreach layer [dict keys $metals] {
        foreach rect [dict get $shapes $layer] {
            foreach cell_index [cells $model $rect] {
                dict set covered $layer,$cell_index 1
            }
        }
    }
    dict set model covered $covered

    # Nets: union of neighbouring covered cells, and of both metals under a via cut
    variable parent
    array unset parent
    dict for {key one} $covered {
        set parent($key) $key
    }
    set nx [dict get $model nx]
    dict for {key one} $covered {
        lassign [split $key ,] layer index
        set i [expr {$index % $nx}]
        if {$i + 1 < $nx && [dict exists $covered $layer,[expr {$index + 1}]]} {
            join_nets $key $layer,[expr {$index + 1}]
        }
        if {[dict exists $covered $layer,[expr {$index + $nx}]]} {
            join_nets $key $layer,[expr {$index + $nx}]
        }
    }
    dict for {via rule} $vias {
        lassign $rule lower upper
        foreach rect [dict get $shapes $via] {
            foreach index [cells $model $rect] {
                if {[dict exists $covered $lower,$index] && [dict exists $covered $upper,$index]} {
                    join_nets $lower,$index $upper,$index
                }
            }
        }
    }
    set nets {}
    dict for {key one} $covered {
        dict set nets $key [root $key]
    }
    dict set model nets $nets

    # Ports: each label of the top cell names the net under it
    set ports {}
    foreach label $labels {
        lassign $label name layer rect
        set under [under $model $layer $rect]
        if {![llength $under]} {
            error "finrx: label $name at $rect has no [dict get $metals $layer] under it"
        }
        set on [lsort -unique [lmap index $under {dict get $nets $layer,$index}]]
        if {[llength $on] > 1} {
            error "finrx: label $name at $rect touches [llength $on] nets of [dict get $metals $layer]"
        }
        lappend ports [dict create name $name layer $layer rect $rect cells $under net [lindex $on 0]]
    }
    dict set model ports $ports
    return $model
}

proc finrx::drawn::join_nets {a b} {
    variable parent
    set a [root $a]
    set b [root $b]
    if {$a ne $b} {
        set parent($a) $b
    }
}

proc finrx::drawn::root {key} {
    variable parent
    set path {}
    while {$parent($key) ne $key} {
        lappend path $key
        set key $parent($key)
    }
    foreach step $path {
        set parent($step) $key
    }
    return $key
}

# Raster cells inside a rectangle, as j * nx + i
proc finrx::drawn::cells {model rect} {
    lassign $rect x1 y1 x2 y2
    set xs [dict get $model xs]
    set ys [dict get $model ys]
    set nx [dict get $model nx]
    set i1 [lsearch -sorted -real $xs [format %.4f $x1]]
    set i2 [lsearch -sorted -real $xs [format %.4f $x2]]
    set j1 [lsearch -sorted -real $ys [format %.4f $y1]]
    set j2 [lsearch -sorted -real $ys [format %.4f $y2]]
    if {$i1 < 0 || $i2 < 0 || $j1 < 0 || $j2 < 0} {
        error "finrx: rectangle $rect is not on the raster"
    }
    set result {}
    for {set j $j1} {$j < $j2} {incr j} {
        for {set i $i1} {$i < $i2} {incr i} {
            lappend result [expr {$j * $nx + $i}]
        }
    }
    return $result
}

# Covered raster cells of a layer under a label: those inside its rectangle, or those that touch
# it where the label is a point or a line, as a GDS text without a pin shape is read
proc finrx::drawn::under {model layer rect} {
    set span {}
    foreach low [lrange $rect 0 1] high [lrange $rect 2 3] edges [list [dict get $model xs] [dict get $model ys]] {
        if {$low == $high} {
            set at [lsearch -sorted -real $edges [format %.4f $low]]
            if {$at < 0} {
                error "finrx: rectangle $rect is not on the raster"
            }
            set low [lindex $edges [expr {max(0, $at - 1)}]]
            set high [lindex $edges [expr {min([llength $edges] - 1, $at + 1)}]]
        }
        lappend span $low $high
    }
    lassign $span x1 x2 y1 y2
    lmap index [cells $model [list $x1 $y1 $x2 $y2]] {
        if {![dict exists $model covered $layer,$index]} continue
        set index
    }
}

# Labels of the top cell on metal, as {name layer rect}. Magic returns each selected label
# twice from setlabel, which is checked rather than assumed.
proc finrx::drawn::labels {cell} {
    variable metals
    require $cell
    load $cell -silent
    select top cell
    select area labels
    set texts [setlabel text]
    set rects [setlabel box]
    set layers [setlabel layer]
    select clear

    set count [llength $layers]
    if {[llength $texts] != 2 * $count || [llength $rects] != 2 * $count} {
        error "finrx: cannot read the labels of $cell: $count layers, [llength $texts] texts"
    }
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        set name [lindex $texts [expr {2 * $k}]]
        set rect [lindex $rects [expr {2 * $k}]]
        if {$name ne [lindex $texts [expr {2 * $k + 1}]] || $rect ne [lindex $rects [expr {2 * $k + 1}]]} {
            error "finrx: cannot read the labels of $cell: unpaired label $name"
        }
        set cif [lsearch -inline [dict keys $metals] [string map {metal MET} [lindex $layers $k]]]
        if {$cif eq ""} {
            error "finrx: label $name of $cell is on [lindex $layers $k], not on a metal"
        }
        lappend result [list $name $cif $rect]
    }
    return $result
}

# Metal1 raster cells over the kit terminal area of a unit
proc finrx::drawn::terminal_cells {model unit terminal} {
    set rect [apply [unit_transform $unit] [dict get $model kit $terminal]]
    set result {}
    foreach index [cells $model $rect] {
        if {[dict exists $model covered MET1,$index]} {
            lappend result $index
        }
    }
    return $result
}

# Net of a terminal of a unit: the Metal1 net over its kit terminal area
proc finrx::drawn::terminal_net {model unit terminal} {
    set found [terminal_cells $model $unit $terminal]
    if {![llength $found]} {
        error "finrx: terminal $terminal of unit [lindex $unit 0] has no Metal1 over it"
    }
    dict get $model nets MET1,[lindex $found 0]
}

# Port names on a net, sorted
proc finrx::drawn::port_names {model net} {
    set names {}
    foreach port [dict get $model ports] {
        if {[dict get $port net] eq $net} {
            lappend names [dict get $port name]
        }
    }
    lsort -unique $names
}

# Drawn order of an hbt_pair row: A, B or D for each unit along x, read from the ports that
# its collector and base reach. A unit whose collector and base reach different sides stops.
proc finrx::drawn::pair_order {model} {
    set result ""
    foreach unit [dict get $model units] {
        set collector [port_names $model [terminal_net $model $unit C]]
        set base [port_names $model [terminal_net $model $unit B]]
        set emitter [port_names $model [terminal_net $model $unit E]]
        if {$collector eq $emitter && $base eq $emitter} {
            append result D
        } elseif {$collector in {CA CB} && $base eq "B[string index $collector 1]"} {
            append result [string index $collector 1]
        } else {
            error "finrx: unit [lindex $unit 0] has its collector on '$collector' and its base on '$base'"
        }
    }
    return $result
}

# Raster cells whose centres lie inside a rectangle and that a layer covers
proc finrx::drawn::covered_within {model layer rect} {
    lassign $rect x1 y1 x2 y2
    set xs [dict get $model xs]
    set ys [dict get $model ys]
    set nx [dict get $model nx]
    set result {}
    for {set j 0} {$j < [dict get $model ny]} {incr j} {
        set y [expr {([lindex $ys $j] + [lindex $ys $j+1]) / 2.0}]
        if {$y < $y1 || $y > $y2} continue
        for {set i 0} {$i < $nx} {incr i} {
            set x [expr {([lindex $xs $i] + [lindex $xs $i+1]) / 2.0}]
            if {$x < $x1 || $x > $x2} continue
            set index [expr {$j * $nx + $i}]
            if {[dict exists $model covered $layer,$index]} {
                lappend result $index
            }
        }
    }
    return $result
}

# A rectangle of a master, given about the master's own centre, as it lies in a use of the
# given orientation about the use's centre
proc finrx::drawn::turn {rect orientation} {
    apply [concat [rotation $orientation] {0.0 0.0}] $rect
}
