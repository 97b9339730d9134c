# finrx layout library

package require Tcl 8.6
package provide finrx 0.1

namespace eval finrx {
    variable here [file dirname [file normalize [info script]]]
    variable build_dir build
    variable kit_loaded 0
}

# Parameter checks

proc finrx::integer {name value min max} {
    if {![string is integer -strict $value]} {
        error "finrx: $name must be an integer, got '$value'"
    }
    if {$value < $min || $value > $max} {
        error "finrx: $name must be from $min to $max, got $value"
    }
    return $value
}

proc finrx::oneof {name value allowed} {
    if {$value ni $allowed} {
        error "finrx: $name must be one of [join $allowed {, }], got '$value'"
    }
    return $value
}

proc finrx::check_name {value} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]} {
        error "finrx: cell name must be a letter followed by letters, digits or _, got '$value'"
    }
    return $value
}

# Split "-key value" pairs against a dict of defaults
proc finrx::options {defaults arguments} {
    if {[llength $arguments] % 2} {
        error "finrx: options come in pairs, got '$arguments'"
    }
    set result $defaults
    foreach {key value} $arguments {
        set name [string trimleft $key -]
        if {![string match -* $key] || ![dict exists $defaults $name]} {
            error "finrx: unknown option '$key', expected one of -[join [dict keys $defaults] {, -}]"
        }
        dict set result $name $value
    }
    return $result
}

# Kit cells

proc finrx::kit_gds {} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "finrx: PDK_ROOT is not set"
    }
    set path [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_pr gds sg13g2_pr.gds]
    if {![file readable $path]} {
        error "finrx: cannot read the kit's cells at $path"
    }
    return $path
}

# Read the kit's cells once, keeping their GDS shapes as drawn
proc finrx::load_kit {} {
    variable kit_loaded
    if {$kit_loaded} return
    set path [kit_gds]
    gds readonly true
    gds flatten false
    gds read $path
    set kit_loaded 1
}

# Drawing

proc finrx::rect {layer x1 y1 x2 y2} {
    box [fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2]
    paint $layer
}

proc finrx::fmt {value} {
    return [format %.3fum $value]
}

# One via cut of the minimum size, centred on x y; the caller draws both metals around it
proc finrx::cut {type x y} {
    rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc finrx::pin {name layer x1 y1 x2 y2 index} {
    box [fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2]
    label $name c $layer
    select area label
    port make $index
    select clear
}

proc finrx::place {cell x y name} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [fmt $x] [fmt $y]
    identify $name
}

# Cell lifetime

# Draw a cell with the given script, and write its GDS and reference netlist.
# A failed script leaves no cell behind, in Magic or in the build folder.
proc finrx::draw {name script} {
    load_kit
    forget $name
    load $name -silent
    if {[catch {uplevel 1 $script} result options]} {
        forget $name
        return -options $options $result
    }
    lassign $result ports instances
    write $name $ports $instances
    return $name
}

proc finrx::forget {name} {
    if {[cellname list exists $name] ne "0"} {
        load finrx_scratch -silent
        cellname delete $name
    }
}

proc finrx::write {name ports instances} {
    variable build_dir
    set gds [file join $build_dir gds $name.gds]
    set netlist [file join $build_dir netlist $name.spice]
    file mkdir [file dirname $gds] [file dirname $netlist]

    load $name -silent
    select top cell
    gds write $gds.part
    file rename -force $gds.part $gds

    set out [open $netlist.part w]
    puts $out "* $name, reference netlist written by finrx [package present finrx]"
    puts $out ".subckt $name [join $ports]"
    foreach line $instances {
        puts $out $line
    }
    puts $out ".ends $name"
    close $out
    file rename -force $netlist.part $netlist
    puts "finrx: wrote $gds and $netlist"
}

source [file join $finrx::here hbt_pair.tcl]
