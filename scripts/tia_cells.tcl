# Cells of the TIA, as a table of the user guide

source [file join [file dirname [info script]] report.tcl]

# Procedures of finrx that the table has words for
set procedures {hbt_pair rppd_array hv_mirror cmim_array}

# Raise an error of this script's own, which passes out of the cells file unchanged
proc fail {message} {
    return -code error -errorcode TIA_CELLS $message
}

# Record one call of the cells file
proc record_call {cells procedure cell args} {
    global calls
    if {[llength $args] % 2} {
        fail "$cells draws $cell with an option that has no value"
    }
    foreach call $calls {
        if {[lindex $call 1] eq $cell} {
            fail "$cells draws $cell twice"
        }
    }
    lappend calls [list $procedure $cell $args]
    return
}

proc unknown_call {child args} {
    fail "[$child eval {info script}] calls the unknown procedure [lindex $args 0]"
}

# Source a file for the cells file, at the child's global level, and the sizes file in place of
# the sizes.tcl beside it
proc source_in {child sizes beside args} {
    global sizes_read
    if {[llength $args] != 1 || [file normalize [lindex $args 0]] ne $beside} {
        return [$child invokehidden -global source {*}$args]
    }
    if {[catch {$child invokehidden -global source $sizes} message]} {
        fail "cannot source the sizes file $sizes: $message"
    }
    if {![$child eval {info exists ::tia_sizes}]} {
        fail "the sizes file $sizes sets no tia_sizes"
    }
    set sizes_read 1
    return
}

# Calls of the cells file, each as {procedure cell options}
proc read_calls {sizes cells} {
    global procedures calls sizes_read
    set calls {}
    set sizes_read 0
    set child [interp create]
    try {
        # Stub the drawing procedures
        $child eval {namespace eval finrx {}}
        foreach procedure $procedures {
            $child alias finrx::$procedure record_call $cells $procedure
        }
        $child alias unknown unknown_call $child

        # Keep a sourced file from ending this script
        $child hide exit

        # Map the sizes.tcl beside the cells file onto the sizes file of the command line, so that
        # the table shows the file that it names. The cells file finds sizes.tcl through
        # [info script], which the child's own source sets.
        $child hide source
        $child alias source source_in $child $sizes \
            [file normalize [file join [file dirname $cells] sizes.tcl]]

        if {[catch {$child invokehidden -global source $cells} message options]} {
            if {[dict get $options -errorcode] eq "TIA_CELLS"} {
                error $message
            }
            error "the cells file $cells fails: $message"
        }
    } finally {
        interp delete $child
    }

    if {!$sizes_read} {
        error "the cells file $cells never sources the sizes.tcl beside it, in whose place $sizes\
            is read"
    }
    if {![llength $calls]} {
        error "the cells file $cells draws no cell"
    }
    return $calls
}

# Instances of each cell in the subcircuit tia, by cell, in the order of the schematic
proc read_instances {path} {
    set instances [dict create]
    foreach entry [tia_instances $path] {
        lassign $entry instance cell
        dict lappend instances $cell $instance
    }
    return $instances
}

# An option that the words need, which the check command must pass and which must be positive
proc numeric {cell options option check words} {
    if {![dict exists $options $option]} {
        error "$cell is drawn without $option"
    }
    set value [dict get $options $option]
    if {![{*}$check $value] || $value <= 0} {
        error "$cell is drawn with $option '$value', which is not $words"
    }
    return $value
}

proc positive {cell options option} {
    numeric $cell $options $option number "a positive number"
}

proc whole {cell options option} {
    numeric $cell $options $option {regexp {^[1-9][0-9]*$}} "a positive whole number"
}

# An option with a few values. Without a default it must be given.
proc choice {cell options option choices args} {
    if {![dict exists $options $option]} {
        if {![llength $args]} {
            error "$cell is drawn without $option"
        }
        return [lindex $args 0]
    }
    set value [dict get $options $option]
    if {$value ni $choices} {
        error "$cell is drawn with $option '$value', which is not [join $choices " or "]"
    }
    return $value
}

proc count {number one many} {
    expr {$number == 1 ? "$number $one" : "$number $many"}
}

# A list in words, as in "a, b and c"
proc in_words {items} {
    if {[llength $items] < 2} {
        return [lindex $items 0]
    }
    return "[join [lrange $items 0 end-1] ", "] and [lindex $items end]"
}

# Size and current of a cell in words, from the options of its call. Options whose words are
# written only for some values take the procedure's own default.
proc cell_words {procedure cell options} {
    switch -- $procedure {
        hbt_pair {
            set size "[count [whole $cell $options -units] unit units] a side"
            if {[dict exists $options -dummies]} {
                append size " with [count [whole $cell $options -dummies] dummy dummies] at each end"
            }
            set emitter [choice $cell $options -emitter {E VSS}]
            append size [dict get {E ", emitters on the pin E" VSS ", emitters on VSS"} $emitter]
            if {[choice $cell $options -ring {0 1} 0]} {
                append size ", in a guard ring"
            }
            if {[dict exists $options -track_gap]} {
                append size ", tracks [positive $cell $options -track_gap] um apart"
            }
            set drawn "[positive $cell $options -unit_current] mA a unit"
        }
        rppd_array {
            set segments [whole $cell $options -segments]
            set width [positive $cell $options -w]
            set length [positive $cell $options -l]
            set connection [choice $cell $options -connection {series parallel} series]
            set size "[count $segments segment segments] of $width by $length um"
            if {$segments > 1} {
                append size " in $connection"
            }
            set drawn "[positive $cell $options -current] mA"
        }
        hv_mirror {
            set type [choice $cell $options -type {nmos pmos}]
            set fingers [whole $cell $options -fingers]
            set width [positive $cell $options -w]
            set length [positive $cell $options -l]
            if {![dict exists $options -ratios]} {
                error "$cell is drawn without -ratios"
            }
            set ratios [dict get $options -ratios]
            if {[catch {llength $ratios} number] || !$number
                    || [lsearch -not -regexp $ratios {^[1-9][0-9]*$}] >= 0} {
                error "$cell is drawn with -ratios '$ratios', which are not positive whole numbers"
            }
            set size "sg13_hv_$type, [count $fingers finger fingers] of $width by $length um,\
                1:[join $ratios :]"
            if {[dict exists $options -bus_space]} {
                append size ", buses [positive $cell $options -bus_space] um apart"
            }
            if {[dict exists $options -outer] && [dict get $options -outer] eq "source"} {
                append size ", sources on the outer strips"
            }

            # Take -current as the whole reference current, as hv_mirror does, whatever the
            # units of the reference. Each output carries its ratio times it.
            set current [positive $cell $options -current]
            set outputs [lmap ratio $ratios {format "%.3f mA" [expr {$ratio * $current}]}]
            if {[llength $outputs] == 1} {
                set drawn "$current mA reference, [lindex $outputs 0] output"
            } elseif {[llength [lsort -unique -integer $ratios]] == 1} {
                set drawn "$current mA reference, [lindex $outputs 0] each output"
            } else {
                set drawn "$current mA reference, [in_words $outputs] at the outputs"
            }
        }
        cmim_array {
            set rows [whole $cell $options -rows]
            set columns [whole $cell $options -columns]
            set side [positive $cell $options -side]
            set dummies [choice $cell $options -dummies {0 1}]
            set size "$rows by $columns units of $side um,\
                [expr {$dummies ? "in a ring of dummies" : "no dummies"}]"
            set drawn "no current"
        }
    }
    list $size $drawn
}

# Table lines, one row for each call, with the instances that the schematic places
proc cell_table {calls instances sizes cells schematic} {
    set drawn {}
    foreach call $calls {
        lappend drawn [lindex $call 1]
    }
    set undrawn {}
    dict for {cell names} $instances {
        if {$cell ni $drawn} {
            lappend undrawn "[join $names ", "] of $cell"
        }
    }
    if {[llength $undrawn]} {
        error "the schematic $schematic places [in_words $undrawn], which the cells file $cells\
            does not draw"
    }

    set lines [list \
        ".. list-table:: Cells of the TIA, drawn at the sizes of $sizes" \
        "   :header-rows: 1" \
        "" \
        "   * - Instance" \
        "     - Cell" \
        "     - Size" \
        "     - Drawn for"]
    foreach call $calls {
        lassign $call procedure cell options
        if {![dict exists $instances $cell]} {
            error "the schematic $schematic places no instance of $cell, which the cells file\
                $cells draws"
        }
        lassign [cell_words $procedure $cell $options] size current
        lappend lines "   * - [join [dict get $instances $cell] ", "]" "     - $cell" "     - $size" \
            "     - $current"
    }
    return $lines
}

set status [catch {
    if {[llength $argv] != 4} {
        error "usage: tclsh scripts/tia_cells.tcl SIZES CELLS SCHEMATIC OUTPUT"
    }
    lassign $argv sizes cells schematic output

    # Check the inputs
    foreach {path what} [list $sizes "sizes file" $cells "cells file" $schematic schematic] {
        if {![file isfile $path] || ![file readable $path]} {
            error "cannot read the $what $path"
        }
    }

    # Read the calls and the instances
    set calls [read_calls $sizes $cells]
    set instances [read_instances $schematic]

    set lines [list \
        ".. Generated by scripts/tia_cells.tcl from $sizes. Run make tia-cells to write it again." \
        ""]
    lappend lines {*}[cell_table $calls $instances $sizes $cells $schematic]
    write_lines $output $lines
    puts "tia_cells: wrote $output, [llength $calls] cells"
} message]
if {$status} {
    puts stderr "tia_cells: $message"
    exit 1
}
