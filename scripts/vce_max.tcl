# Largest HBT collector-emitter voltage of a bench run

source [file join [file dirname [info script]] report.tcl]

namespace eval vce {}

# Read every bipolar device of ngspice's expanded listing, with its collector, base and emitter
proc vce::devices {log} {
    set text [file_text $log "the bench's output"]
    set listed 0
    set devices {}
    foreach line [split [string tolower $text] \n] {
        if {![regexp {^\s*[0-9]+ : (\S+)(.*)$} $line -> name rest]} {
            continue
        }
        incr listed
        if {![string match q* $name]} {
            continue
        }
        set nodes [regexp -all -inline {\S+} $rest]
        if {[llength $nodes] < 4} {
            error "cannot read the nodes of $name in $log: '[string trim $line]'"
        }
        lappend devices [list $name {*}[lrange $nodes 0 2]]
    }
    if {!$listed} {
        error "$log holds no expanded listing; the bench must run 'listing expand'"
    }
    if {![llength $devices]} {
        error "the listing in $log holds no HBT"
    }
    return $devices
}

# Read the node voltages of an ASCII raw file, each as the list of its values over the points
proc vce::voltages {raw} {
    set lines [split [file_text $raw "the raw file"] \n]
    set count -1
    set points -1
    set names {}
    set at 0
    set total [llength $lines]

    # Read the header up to the values
    while {$at < $total} {
        set line [lindex $lines $at]
        incr at
        if {[regexp {^Flags:\s*(.*)$} $line -> flags] && [string match *complex* $flags]} {
            error "$raw holds complex values, not an operating point or a transient"
        }
        regexp {^No\. Variables:\s*([0-9]+)\s*$} $line -> count
        regexp {^No\. Points:\s*([0-9]+)\s*$} $line -> points
        if {$line eq "Variables:"} {
            for {set k 0} {$k < $count} {incr k} {
                set fields [regexp -all -inline {\S+} [lindex $lines $at]]
                incr at
                if {[llength $fields] < 3 || [lindex $fields 0] ne $k} {
                    error "cannot read variable $k of $raw"
                }
                lappend names [string tolower [lindex $fields 1]]
            }
        }
        if {$line eq "Values:"} {
            break
        }
    }
    if {$count < 1 || $points < 1 || [llength $names] != $count || $line ne "Values:"} {
        error "$raw is not an ASCII raw file of ngspice with variables and values"
    }

    # Read each point, its index first, then one value a variable. ngspice writes a blank line
    # after each point of a transient.
    set values [dict create]
    foreach name $names {
        dict set values $name {}
    }
    for {set point 0} {$point < $points} {incr point} {
        while {$at < $total && [string trim [lindex $lines $at]] eq ""} {
            incr at
        }
        foreach name $names k [lsearch -all $names *] {
            set fields [regexp -all -inline {\S+} [lindex $lines $at]]
            incr at
            if {$k == 0} {
                if {[lindex $fields 0] ne $point} {
                    error "point $point of $raw does not start with its index"
                }
                set fields [lrange $fields 1 end]
            }
            set value [lindex $fields 0]
            if {[llength $fields] != 1 || ![number $value]} {
                error "cannot read $name at point $point of $raw"
            }
            dict lappend values $name $value
        }
    }

    # Keep the node voltages, named by their nodes
    set voltages [dict create]
    dict for {name list} $values {
        if {[regexp {^v\((.*)\)$} $name -> node]} {
            dict set voltages $node $list
        }
    }
    return $voltages
}

# Return the largest collector-emitter voltage over every device and point, and its device. A
# device with its collector and emitter on ground counts at 0 V.
proc vce::largest {devices voltages} {
    set best {}
    foreach device $devices {
        lassign $device name collector base emitter
        set lists {}
        foreach node [list $collector $emitter] {
            if {$node in {0 gnd}} {
                lappend lists {}
            } elseif {[dict exists $voltages $node]} {
                lappend lists [dict get $voltages $node]
            } else {
                error "node $node of $name is not in the raw file"
            }
        }
        lassign $lists high low
        set points [expr {max([llength $high], [llength $low], 1)}]
        for {set k 0} {$k < $points} {incr k} {
            set vce [expr {([llength $high] ? [lindex $high $k] : 0.0)
                           - ([llength $low] ? [lindex $low $k] : 0.0)}]
            if {![llength $best] || $vce > [lindex $best 0]} {
                set best [list $vce $name]
            }
        }
    }
    return $best
}

# Print the figure of a run, from its output and raw file
proc vce::main {log raw} {
    set devices [vce::devices $log]
    lassign [vce::largest $devices [vce::voltages $raw]] vce name
    puts "vce_max: [llength $devices] HBTs, the largest at $name"
    puts "vce_max_v = $vce"
}

if {[info exists argv0] && [file tail $argv0] eq "vce_max.tcl"} {
    post_main vce_max {[LOG RAW], or with SIGNOFF_DIR set} 0 2 \
        {apply {folder {list [file join $folder run.log] [file join $folder op.raw]}}} vce::main
}
