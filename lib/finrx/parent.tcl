# Parent cells placed from built cells

namespace eval finrx::parent {
    # Orientations that Magic's getcell takes, 0 for none
    variable orientations {0 90 180 270 h v 90h 90v}

    # Cut pitch of a via row: 0.19 um cuts 0.22 um apart (V1.b, V2.b), on Magic's grid
    variable via_pitch 0.42
}

# A parent cell, drawn by a script that places built cells with finrx::place_built and kit
# cells with finrx::place, and returns its ports and instance lines. Its reference netlist
# holds the subcircuits of the built cells that it places.
proc finrx::parent {name script} {
    finrx::check_name $name
    uplevel 1 [list finrx::draw $name [list finrx::parent $name] $script]
}

# GDS file that a cell was read from with gds readonly true, or "" for a cell drawn in this
# session
proc finrx::source_of {cell} {
    if {[catch {cellname property $cell GDS_FILE} path]} {
        return ""
    }
    return $path
}

# Place a built cell from build/gds, read once with gds readonly true, so that Magic writes it
# back exactly as it was signed off. Magic writes a generated rppd a second time without its
# pSD, and EXTBlock exists only in the primitive's own GDS, so a cell that this session drew
# is refused.
proc finrx::place_built {cell x y name {orientation 0}} {
    finrx::oneof orientation $orientation $finrx::parent::orientations
    load_built $cell
    place $cell $x $y $name $orientation
}

# Outline of a built cell and the rectangles of its pins, by name, in its own um
proc finrx::built_view {cell} {
    load_built $cell
    set window [cellname list window]
    set outline [outline $cell]
    set pins {}
    foreach label [drawn::labels $cell] {
        lassign $label pin layer rect
        dict lappend pins $pin $rect
    }
    load $window -silent
    dict create outline $outline pins $pins
}

# Read a built cell once, or check that the cell in memory was read from its built GDS
proc finrx::load_built {cell} {
    variable build_dir
    set gds [file normalize [file join $build_dir gds $cell.gds]]
    if {[cellname list exists $cell] eq "0"} {
        read_built_gds $gds $cell
    } elseif {[source_of $cell] ne $gds} {
        error "finrx: $cell was drawn in this Magic session or read from another file, not\
            read from $gds; a parent places built cells only, so draw parents in a Magic\
            session that draws no primitive"
    }
}

# Read a built GDS read-only into the edited cell's session. Stops if the read replaced a
# cell that this session drew, such as a generator's rppd unit of the same size.
proc finrx::read_built_gds {gds cell} {
    if {![file readable $gds]} {
        error "finrx: no built layout $gds for $cell"
    }
    set edited [cellname list window]
    set drawn {}
    foreach name [cellname list allcells] {
        if {[string match (* $name] || [source_of $name] ne ""} continue
        lappend drawn $name
    }

    gds readonly true
    gds flatten false
    gds read $gds
    load $edited -silent

    foreach name $drawn {
        if {[source_of $name] ne ""} {
            error "finrx: reading $gds replaced $name, which this Magic session drew; draw\
                parents in a Magic session that draws no primitive"
        }
    }
    if {[source_of $cell] ne $gds} {
        error "finrx: $gds does not hold the cell $cell"
    }
}

# Uses at the top of a cell whose master was neither read read-only from a GDS nor drawn by
# Magic's generator for a primitive, each as "instance of master"
proc finrx::session_uses {name} {
    variable generated
    set result {}
    foreach use [uses $name] {
        lassign $use instance master
        if {[source_of $master] ne "" || $master in $generated} continue
        lappend result "$instance of $master"
    }
    return $result
}

# Subcircuits of the built cells that a cell places, from their reference netlists, each once
proc finrx::definitions {name} {
    variable build_dir
    set built [file normalize [file join $build_dir gds]]
    set seen {}
    set result {}
    foreach use [uses $name] {
        set master [lindex $use 1]
        set source [source_of $master]
        if {$master in $seen || [file dirname $source] ne $built} continue
        lappend seen $master
        set netlist [file join $build_dir netlist $master.spice]
        if {![file readable $netlist]} {
            error "finrx: $name places $master, which has no built netlist $netlist"
        }
        set in [open $netlist]
        set text [read $in]
        close $in
        set blocks [regexp -all -inline -line {^\.subckt (\S+)(?: [^\n]*)?\n(?:(?!\.ends)[^\n]*\n)*\.ends \1$} $text]
        if {![llength $blocks]} {
            error "finrx: $netlist holds no subcircuit"
        }
        foreach {block subcircuit} $blocks {
            if {[dict exists $result $subcircuit]} continue
            dict set result $subcircuit $block
        }
        if {![dict exists $result $master]} {
            error "finrx: $netlist does not define $master"
        }
    }
    dict values $result
}

# Wiring of a parent

# Paint a wire and stop if it is too narrow for its current in mA (process specification,
# section 2.15). Its width is the lesser side of the rectangle.
proc finrx::wire {layer x1 y1 x2 y2 current} {
    set width [expr {min(abs($x2 - $x1), abs($y2 - $y1))}]
    set rating [rating::wire $layer $width]
    if {$current > $rating + 1e-9} {
        error [format "finrx: %s %.3f um wide carries %.3f mA, above its rating of %.3f mA" \
            $layer $width $current $rating]
    }
    rect $layer $x1 $y1 $x2 $y2
}

# A row of cuts along x, centred on x y, as many as the current in mA needs; returns the
# length of the row from the first cut's left edge to the last one's right edge. Only Via1 to
# Via4 are taken, because the row's size and pitch are theirs, not those of contacts or top vias.
proc finrx::cuts {type x y current} {
    oneof type $type {via1 via2 via3 via4}
    set count [expr {max(1, int(ceil($current / [rating::cut $type] - 1e-9)))}]
    set pitch $finrx::parent::via_pitch
    set first [expr {$x - ($count - 1) * $pitch / 2.0}]
    for {set k 0} {$k < $count} {incr k} {
        cut $type [expr {$first + $k * $pitch}] $y
    }
    expr {($count - 1) * $pitch + 0.2}
}
