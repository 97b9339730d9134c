# finrx layout library

package require Tcl 8.6
package provide finrx 0.1

namespace eval finrx {
    variable here [file dirname [file normalize [info script]]]
    variable build_dir build
    variable kit_loaded 0

    # Device cells that Magic's generator drew in this session
    variable generated {}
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

# A real number above low and at most high
proc finrx::real {name value low high} {
    if {![string is double -strict $value]} {
        error "finrx: $name must be a number, got '$value'"
    }
    if {$value <= $low || $value > $high} {
        error "finrx: $name must be above $low and at most $high, got $value"
    }
    return $value
}

proc finrx::oneof {name value allowed} {
    if {$value ni $allowed} {
        error "finrx: $name must be one of [join $allowed {, }], got '$value'"
    }
    return $value
}

# A length in um above 0 and at most maximum, at least minimum for the given reason, and a
# multiple of the grid
proc finrx::length {name value minimum maximum grid reason} {
    real $name $value 0 $maximum
    if {$value < $minimum - 1e-9} {
        error "finrx: $name must be at least $minimum um, $reason, got $value"
    }
    on_grid $name $value $grid
}

proc finrx::on_grid {name value step} {
    if {abs($value / $step - round($value / $step)) > 1e-6} {
        error "finrx: $name must be a multiple of $step um, got $value"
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

# Current ratings of the kit's process specification, section 2.15 (11 years at 105 C).
# A wire of width w carries density * max(w, narrow) mA, which gives the fixed rating
# of the narrow lines, and a cut carries a fixed current. metal6 and metal7 are TopMetal1 and
# TopMetal2, which have no fixed rating for narrow lines; via5 and via6 are TopVia1 and TopVia2.
namespace eval finrx::rating {
    variable wire {
        metal1 {narrow 0.36 density 1.0}
        metal2 {narrow 0.3 density 2.0}
        metal3 {narrow 0.3 density 2.0}
        metal4 {narrow 0.3 density 2.0}
        metal5 {narrow 0.3 density 2.0}
        metal6 {narrow 0.0 density 15.0}
        metal7 {narrow 0.0 density 16.0}
    }
    variable cut {contact 0.3 via1 0.4 via2 0.4 via3 0.4 via4 0.4 via5 1.4 via6 10.0}

    # Least current gain of npn13G2 (section 3.1), for the largest base current
    variable beta_min 300
}

proc finrx::rating::wire {layer width} {
    variable wire
    set rule [dict get $wire $layer]
    expr {[dict get $rule density] * max($width, [dict get $rule narrow])}
}

# Width in um of a wire for a current in mA: the minimum, or the next 10 nm above the width
# that carries the current
proc finrx::rating::width {layer minimum current} {
    set result $minimum
    while {[wire $layer $result] < $current - 1e-9} {
        set result [expr {round(100 * $result + 1) / 100.0}]
    }
    return $result
}

proc finrx::rating::cut {layer} {
    variable cut
    dict get $cut $layer
}

# Drawing

proc finrx::rect {layer x1 y1 x2 y2} {
    box [fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2]
    paint $layer
}

# A length on Magic's 5 nm grid
proc finrx::snap {value} {
    expr {round($value * 200) / 200.0}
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

# One device from Magic's generator of the kit, drawn as a cell of its own with no use left in
# the edited cell; returns the cell's name. The generator adds nothing to a cell that already
# holds a device of the same size, which stops here.
proc finrx::gencell {device args} {
    box 0 0 0 0
    magic::gencell sg13g2::$device finrx_unit {*}$args
    set master [instance list celldef finrx_unit]
    if {$master eq ""} {
        error "finrx: Magic's generator drew no $device unit"
    }
    select cell finrx_unit
    delete
    select clear
    variable generated
    lappend generated $master
    return $master
}

# Place a cell with its origin at x y, turned by one of Magic's orientations or 0
proc finrx::place {cell x y name {orientation 0}} {
    set turn [expr {$orientation eq "0" ? {} : [list $orientation]}]
    box 0 0 0 0
    getcell $cell {*}$turn child 0 0 parent [fmt $x] [fmt $y]
    identify $name
}

# Cell lifetime

# Draw a cell with the given script, and write its GDS and reference netlist. The call that
# drew it goes into the netlist, for the checks that read the built cell. The script returns
# the ports, the netlist's instance lines and the steps that the GDS needs after Magic. Every
# use in the cell must be of a cell read read-only from a GDS or of a generator's device. A
# failed script or write leaves no cell behind, in Magic or in the build folder.
proc finrx::draw {name call script} {
    load_kit
    forget $name
    load $name -silent
    if {[catch {
        set result [uplevel 1 $script]
        set refused [session_uses $name]
        if {[llength $refused]} {
            error "finrx: $name places [join $refused {, }], drawn in this Magic session;\
                place built cells with finrx::place_built, which reads them read-only from\
                their GDS"
        }
        lassign $result ports instances steps
        write $name $call $ports $instances $steps [definitions $name]
    } result options]} {
        forget $name
        return -options $options $result
    }
    return $name
}

proc finrx::forget {name} {
    if {[cellname list exists $name] ne "0"} {
        load finrx_scratch -silent
        cellname delete $name
    }
}

# Steps after Magic's GDS: extblock, for a cell that holds rppd resistors. The definitions
# are the subcircuits of the built cells that it places.
proc finrx::write {name call ports instances {steps {}} {definitions {}}} {
    variable build_dir
    set gds [file join $build_dir gds $name.gds]
    set netlist [file join $build_dir netlist $name.spice]
    file mkdir [file dirname $gds] [file dirname $netlist]

    load $name -silent
    select top cell
    feedback clear
    gds write $gds.part
    if {[catch {cif_entries $name} explained]} {
        file delete $gds.part
        error $explained
    }
    if {"extblock" in $steps && [catch {extblock $gds.part} message]} {
        file delete $gds.part
        error $message
    }
    file rename -force $gds.part $gds

    set out [open $netlist.part w]
    puts $out "* $name, reference netlist written by finrx [package present finrx]"
    puts $out "* drawn with $call"
    foreach definition $definitions {
        puts $out $definition
    }
    puts $out ".subckt $name [join $ports]"
    foreach line $instances {
        puts $out $line
    }
    puts $out ".ends $name"
    close $out
    file rename -force $netlist.part $netlist
    puts "finrx: wrote $gds and $netlist, $explained explained CIF entries"
}

# Add EXTBlock over each rppd body of a written GDS, because Magic's technology file has no
# layer for it (Rppd.d)
proc finrx::extblock {gds} {
    variable here
    if {[catch {exec [python] [file join $here extblock.py] $gds 2>@1} output]} {
        error "finrx: the EXTBlock step failed on $gds: [exited $output]"
    }
    puts $output
}

# Problems of the pSD and EXTBlock over the rppd resistors of a built GDS, one a line
proc finrx::extblock_problems {gds} {
    dict get [rppd_layers $gds] problems
}

# The rppd resistors of a built GDS and the problems of the pSD and EXTBlock over them. A
# cell of any kind may hold them, and a parent that placed an rppd drawn in its own session
# has lost both.
proc finrx::rppd_layers {gds} {
    variable here
    if {![catch {exec [python] [file join $here extblock.py] --check $gds 2>@1} output]} {
        if {[regexp {^extblock: (\d+) rppd resistors enclosed by pSD and EXTBlock in } $output -> count]} {
            return [dict create resistors $count problems {}]
        }
        if {[regexp {^extblock: no rppd resistor in } $output]} {
            return [dict create resistors 0 problems {}]
        }
        error "finrx: cannot read the EXTBlock check of $gds: '$output'"
    }
    set output [string trim [exited $output]]
    if {$output eq ""} {
        return [dict create resistors ? problems [list "the EXTBlock check failed on $gds and printed nothing"]]
    }
    set problems [lmap line [split $output \n] {
        regsub {^extblock: } $line {}
    }]
    dict create resistors ? problems $problems
}

# What a failed child process printed, without the line that exec adds to it
proc finrx::exited {output} {
    regsub {\n?child process exited abnormally$} $output {}
}

# Python with KLayout's module: FINRX_PYTHON, else the machine's PYTHON_EXE, else python3
proc finrx::python {} {
    global env
    foreach name {FINRX_PYTHON PYTHON_EXE} {
        if {[info exists env($name)] && $env($name) ne ""} {
            return $env($name)
        }
    }
    return python3
}

# Magic's CIF entries from writing a cell's GDS. Parent paint over a read-only kit npn13G2,
# and neighbouring units that share their substrate loops, make Magic report PSD where its
# own rules (0.03 um around p+ tap outside a transistor's halo) differ from the pSD that the
# kit draws 0.2 um around its loop. The GDS keeps the kit's pSD as drawn, so these entries
# are explained. Any other entry stops the build. Returns the number explained.
proc finrx::cif_entries {name} {
    set uses [lmap use [kit_uses $name] {lindex $use 1}]
    set entries [feedback_entries]
    set unexplained [unexplained_cif $name $entries $uses]
    if {[llength $unexplained]} {
        error "finrx: Magic reported [llength $unexplained] CIF errors in $name that are not\
            explained, the first '[lindex $unexplained 0 0]' at [lindex $unexplained 0 1]"
    }
    return [llength $entries]
}

# Magic's feedback entries, each as its text and rectangle in um, and clear them
proc finrx::feedback_entries {} {
    variable build_dir
    set file [file join $build_dir finrx_feedback.txt]
    file mkdir [file dirname $file]
    feedback save $file
    feedback clear
    set in [open $file]
    set text [read -nonewline $in]
    close $in
    file delete $file
    parse_feedback $text [cif scale out]
}

# Entries of a saved feedback file: a box line in internal units, then its feedback line
proc finrx::parse_feedback {text scale} {
    set entries {}
    set last ""
    foreach line [split $text \n] {
        if {[regexp {^box (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2] && $last eq ""} {
            set last [lmap value [list $x1 $y1 $x2 $y2] {expr {round($value * $scale * 10000) / 10000.0}}]
        } elseif {[regexp {^feedback add "(.*)" \S+$} $line -> why] && $last ne ""} {
            lappend entries [list $why $last]
            set last ""
        } else {
            error "finrx: cannot read Magic's feedback line '$line'"
        }
    }
    if {$last ne ""} {
        error "finrx: Magic's feedback ends with a box and no entry"
    }
    return $entries
}

# Uses at the top of a cell, each as its instance name, master, outline in um and orientation
proc finrx::uses {name} {
    load $name -silent
    select top cell
    select area
    set uses [lindex [what -list] 2]
    select clear
    set result {}
    foreach use $uses {
        lassign $use instance master
        select cell $instance
        lappend result [list $instance $master [select bbox] [instance orientation]]
        select clear
    }
    load $name -silent
    return $result
}

# Kit npn13G2 uses of a cell, each as its instance name, outline in um and orientation
proc finrx::kit_uses {name} {
    lmap use [uses $name] {
        lassign $use instance master outline orientation
        if {$master ne "npn13G2"} continue
        list $instance $outline $orientation
    }
}

# Outline of a cell in um
proc finrx::outline {name} {
    load $name -silent
    select top cell
    set result [box values]
    select clear
    return $result
}

# Built cells

# Netlists of the cells named, or of every built cell when none is named
proc finrx::built_netlists {names} {
    variable build_dir
    if {[llength $names]} {
        return [lmap cell $names {
            set netlist [file join $build_dir netlist $cell.spice]
            if {![file exists $netlist]} {
                error "no built netlist for $cell"
            }
            set netlist
        }]
    }
    set netlists [lsort [glob -nocomplain [file join $build_dir netlist *.spice]]]
    if {![llength $netlists]} {
        error "no built netlist in [file join $build_dir netlist]"
    }
    return $netlists
}

# Text of a built netlist and the call that drew its cell, from its second line
proc finrx::built_netlist {netlist} {
    set in [open $netlist]
    set text [read $in]
    close $in
    if {![regexp -line {^\* drawn with (finrx::\S+ .*)$} $text -> call]} {
        error "$netlist does not say which call drew it"
    }
    dict create text $text call $call
}

# Read the built layout of a cell into Magic
proc finrx::read_built {cell} {
    variable build_dir
    set gds [file join $build_dir gds $cell.gds]
    if {![file readable $gds]} {
        error "no built layout $gds"
    }
    gds read $gds
    if {[cellname list exists $cell] eq "0"} {
        error "cannot read $cell from $gds"
    }
}

# Entries that are not PSD disagreements of the cell inside the outlines of its kit units.
# An entry is inside when the outlines that span its height cover its width.
proc finrx::unexplained_cif {name entries outlines} {
    set expected "CIF error in cell $name, layer PSD: parent and child disagree on CIF"
    set result {}
    foreach entry $entries {
        lassign $entry why rect
        lassign $rect x1 y1 x2 y2
        set spans {}
        foreach outline $outlines {
            lassign $outline ox1 oy1 ox2 oy2
            if {$oy1 <= $y1 + 1e-6 && $oy2 >= $y2 - 1e-6} {
                lappend spans [list $ox1 $ox2]
            }
        }
        set reach $x1
        foreach span [lsort -real -index 0 $spans] {
            lassign $span from to
            if {$from <= $reach + 1e-6} {
                set reach [expr {max($reach, $to)}]
            }
        }
        if {$why ne $expected || $reach < $x2 - 1e-6} {
            lappend result $entry
        }
    }
    return $result
}

source [file join $finrx::here hbt_pair.tcl]
source [file join $finrx::here guard_ring.tcl]
source [file join $finrx::here rppd_array.tcl]
source [file join $finrx::here cmim_array.tcl]
source [file join $finrx::here hv_mirror.tcl]
source [file join $finrx::here parent.tcl]
source [file join $finrx::here characterise.tcl]
source [file join $finrx::here drawn.tcl]
source [file join $finrx::here wires.tcl]
source [file join $finrx::here ring_check.tcl]
