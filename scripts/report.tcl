# Reading signoff's report, for the tables of the user guide

package require json

# A plain decimal number, which Tcl's own test would also pass for NaN and Inf
proc number {value} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value
}

# The text of a file, or an error that names what it should have held
proc file_text {path what} {
    if {[catch {
        set in [open $path]
        set text [read $in]
        close $in
    } message]} {
        error "cannot read $what $path: $message"
    }
    return $text
}

# The lines of an ngspice log that void its run
proc ngspice_errors {text} {
    regexp -all -inline -line {^\s*(?:(?:Error|ERROR|Fatal|FATAL)\M(?!\s*=)|error:).*$|.*(?:simulation\(s\) aborted|Timestep too small|no such command|Unable to open input file).*$} $text
}

# Run ngspice on a deck in a folder, where the deck writes its files, and fail on an exit code or
# on any line of the log that voids the run, because ngspice 45 exits 0 after many errors.
# Returns the seconds that it took.
proc run_ngspice {folder deck log} {
    set here [pwd]
    cd $folder
    set start [clock milliseconds]
    set code [catch {exec stdbuf -oL ngspice -b $deck >& $log} message]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    cd $here
    set path [file join $folder $log]
    set errors [ngspice_errors [file_text $path "the output of ngspice"]]
    if {$code || [llength $errors]} {
        error "ngspice failed on [file join $folder $deck]: [string trim [lindex [concat $errors [list $message]] 0]]; see $path"
    }
    return $seconds
}

# The number that a bench's output prints once as "name = number"
proc printed {path name} {
    set text [file_text $path "the bench's output"]
    set values [regexp -all -inline -line "^$name = (\\S+)\\s*\$" $text]
    if {![llength $values]} {
        error "$path prints no '$name = number'"
    }
    if {[llength $values] > 2} {
        error "$path prints $name more than once"
    }
    set value [lindex $values 1]
    if {![number $value]} {
        error "$path prints $name as '$value', not a number"
    }
    return $value
}

# The two columns of numbers that ngspice's wrdata writes of one real vector, as {first second
# lines}, with the line number of each point. columns names them for an error.
proc wrdata_columns {path what columns} {
    set first {}
    set second {}
    set lines {}
    set row 0
    foreach line [split [file_text $path $what] \n] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        if {[llength $fields] != 2 || ![number [lindex $fields 0]] || ![number [lindex $fields 1]]} {
            error "$path line $row is not $columns: '[string trim $line]'"
        }
        lappend first [lindex $fields 0]
        lappend second [lindex $fields 1]
        lappend lines $row
    }
    list $first $second $lines
}

# Run main, the procedure of a script that signoff runs as a bench's post, on the command line's
# count arguments, or on its first fixed ones and those that folder_arguments gives for the run's
# folder in SIGNOFF_DIR. A wrong call exits 2 and a failure 1.
proc post_main {name usage fixed count folder_arguments main} {
    global argv env
    if {[llength $argv] == $count} {
        set arguments $argv
    } elseif {[llength $argv] == $fixed && [info exists env(SIGNOFF_DIR)]} {
        set arguments [concat $argv [{*}$folder_arguments $env(SIGNOFF_DIR)]]
    } else {
        puts stderr "usage: tclsh scripts/$name.tcl $usage"
        exit 2
    }
    if {[catch {{*}$main {*}$arguments} message]} {
        puts stderr "$name: $message"
        exit 1
    }
}

# The report as a dict, or an error that says why it cannot be read
proc read_report {path} {
    if {![file exists $path]} {
        error "no sign-off report $path; run signoff first"
    }
    if {[catch {
        set in [open $path]
        set text [read $in]
        close $in
    } message]} {
        error "cannot read $path: $message"
    }
    # Validate the whole text as well, because the parser takes an object followed by anything
    if {![string match "\{*" [string trim $text]] || [catch {json::validate $text} valid]
            || !$valid || [catch {json::json2dict $text} report]} {
        error "$path is not a JSON object, the report of a complete signoff run"
    }
    return $report
}

# The run's name, signoff version and verdict, each of which the table must name
proc run_fields {report path} {
    set result {}
    foreach field {name version verdict} {
        if {![dict exists $report $field] || [dict get $report $field] in {"" null}} {
            error "$path does not give the run's $field"
        }
        lappend result [dict get $report $field]
    }
    return $result
}

# The run as a table names it. The report holds no commit or date, and signoff empties its
# folder at the start of every run and writes the report at the end, so the report's time is the
# run's.
proc run_name {path name version verdict} {
    if {[catch {exec git rev-parse --short HEAD 2>@1} commit]} {
        error "cannot name the commit of the run: $commit"
    }
    set date [clock format [file mtime $path] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
    return "signoff run $name (signoff $version, verdict $verdict) of $date on commit $commit"
}

# Write a table beside its output and rename it, so that a failure leaves the old one
proc write_lines {output lines} {
    file mkdir [file dirname $output]
    set out [open $output.part w]
    puts $out [join $lines \n]
    close $out
    file rename -force $output.part $output
}

# Instances of the subcircuit tia of a schematic, each as {instance cell}, in its order
proc tia_instances {path} {
    if {[catch {
        set in [open $path]
        set text [read $in]
        close $in
    } message]} {
        error "cannot read the schematic $path: $message"
    }

    # Join continuation lines and drop comments
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } elseif {$line ne "" && [string index $line 0] ne "*"} {
            lappend lines $line
        }
    }

    set instances {}
    set state before
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$state eq "before"} {
            if {$first eq ".subckt" && [string tolower [lindex $words 1]] eq "tia"} {
                set state inside
            }
        } elseif {$first eq ".ends"} {
            set state after
            break
        } elseif {[string match x* $first]} {
            lappend instances [list [lindex $words 0] [lindex $words end]]
        }
    }
    if {$state eq "before"} {
        error "the schematic $path holds no .subckt tia"
    }
    if {$state eq "inside"} {
        error "the schematic $path does not close .subckt tia with .ends"
    }
    return $instances
}
