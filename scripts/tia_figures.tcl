# Figures of the last sign-off run of the TIA, as tables of the user guide

package require csv
source [file join [file dirname [info script]] report.tcl]

# Rows of signoff's spec/values.csv, each as {row where value unit netlist}
proc read_values {path} {
    if {[catch {
        set in [open $path]
        set lines [split [string trimright [read $in] \n] \n]
        close $in
    } message]} {
        error "cannot read the figures $path: $message"
    }
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path does not start with the header row,where,value,unit,netlist"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [csv::split $line]
        if {[llength $fields] != 5 || ![number [lindex $fields 2]] || [lindex $fields 0] eq ""
                || [lindex $fields 1] eq ""} {
            error "cannot read line $number of $path: '$line'"
        }
        lappend values $fields
    }
    if {![llength $values]} {
        error "$path holds no figures"
    }
    return $values
}

# Figures of the schematic by row, each a list of where and value, from the values files of signoff
# sim --schematic. A row over mismatch gives two values at one point.
proc schematic_figures {paths} {
    set result {}
    foreach path $paths {
        foreach entry [read_values $path] {
            lassign $entry row where value unit netlist
            if {$netlist ne "schematic"} {
                error "$path holds $row at $where on the netlist '$netlist', not on the schematic"
            }
            dict lappend result $row $where $value
        }
    }
    return $result
}

# Table lines of the rows measured at the three corners, and of those measured at other points.
# With figures of the schematic, each corner has a column of the schematic beside the run's own.
proc figure_tables {values run {schematic {}}} {
    set corners {typical worst best}
    set rows {}
    set points {}
    foreach entry $values {
        lassign $entry row where value unit netlist
        dict set rows $row unit $unit
        dict set rows $row netlist $netlist
        dict lappend points $row [list $where $value]
    }
    set beside [expr {[dict size $schematic] > 0}]

    set caption "Figures at the three corners, from the $run"
    if {$beside} {
        set caption "Figures at the three corners on the schematic and from the $run"
    }
    set lines [list ".. list-table:: $caption" "   :header-rows: 1" "" "   * - Row" "     - Unit"]
    foreach corner $corners {
        if {$beside} {
            lappend lines "     - $corner, schematic"
        }
        lappend lines "     - $corner"
    }
    lappend lines "     - Netlist"
    set others {}
    dict for {row entry} $rows {
        set at [dict get $points $row]
        if {[lsort [lmap point $at {lindex $point 0}]] ne [lsort $corners]} {
            lappend others $row
            continue
        }
        lappend lines "   * - $row" "     - [dict get $entry unit]"
        foreach corner $corners {
            if {$beside} {
                set found ""
                if {[dict exists $schematic $row]} {
                    foreach {where value} [dict get $schematic $row] {
                        if {$where eq $corner} {
                            set found $value
                        }
                    }
                }
                if {$found eq ""} {
                    error "the schematic's figures give no $row at $corner"
                }
                lappend lines "     - [format %.4g $found]"
            }
            lappend lines "     - [format %.4g [dict get [concat {*}$at] $corner]]"
        }
        lappend lines "     - [dict get $entry netlist]"
    }
    if {![llength $others]} {
        return $lines
    }

    lappend lines "" \
        ".. list-table:: Figures at other temperatures or supplies, and over mismatch, from the $run" \
        "   :header-rows: 1" \
        "" \
        "   * - Row" \
        "     - Where" \
        "     - Value" \
        "     - Unit" \
        "     - Netlist"
    foreach row $others {
        set entry [dict get $rows $row]
        set here [dict get $points $row]
        if {$beside && [dict exists $schematic $row]} {
            set here [concat [lmap {where value} [dict get $schematic $row] {list $where $value schematic}] \
                [lmap point $here {list {*}$point [dict get $entry netlist]}]]
        } else {
            set here [lmap point $here {list {*}$point [dict get $entry netlist]}]
        }
        foreach point $here {
            lassign $point where value netlist
            lappend lines "   * - $row" "     - $where" "     - [format %.4g $value]" \
                "     - [dict get $entry unit]" "     - $netlist"
        }
    }
    return $lines
}

set status [catch {
    if {[llength $argv] < 3} {
        error "usage: tclsh scripts/tia_figures.tcl REPORT VALUES OUTPUT ?SCHEMATIC_VALUES ...?"
    }
    lassign $argv report_path values_path output
    set schematic_paths [lrange $argv 3 end]

    # Read the run and its figures
    set report [read_report $report_path]
    lassign [run_fields $report $report_path] name version verdict
    set values [read_values $values_path]
    set schematic [schematic_figures $schematic_paths]
    set run [run_name $report_path $name $version $verdict]

    if {[llength $schematic_paths]} {
        set sources "$values_path, the $run, and the schematic's figures of\
            signoff sim --schematic in [join $schematic_paths {, }]"
    } else {
        set sources "$values_path, the $run"
    }
    set lines [list \
        ".. Generated by scripts/tia_figures.tcl from $sources. Run make tia-figures after signoff\
            to write it again." \
        ""]
    lappend lines {*}[figure_tables $values $run $schematic]
    write_lines $output $lines
    puts "tia_figures: wrote $output, [llength $values] figures from the $run"
} message]
if {$status} {
    puts stderr "tia_figures: $message"
    exit 1
}
