# Currents of the TIA's cells against their drawn currents

source [file join [file dirname [info script]] report.tcl]

namespace eval currents {}

proc currents::read_text {path what} {
    if {[catch {
        set in [open $path]
        set text [read $in]
        close $in
    } message]} {
        error "cannot read $what $path: $message"
    }
    return $text
}

# Read the currents that the bench printed, in A, each under its device's path in the TIA
proc currents::printed {log} {
    set currents {}
    foreach line [split [read_text $log "the bench's output"] \n] {
        if {![string match "current *" $line]} {
            continue
        }
        if {![regexp {^current (\S+) = (\S+)$} $line -> device value] || ![number $value]} {
            error "cannot read the current in $log: '$line'"
        }
        set device [string tolower $device]
        if {[dict exists $currents $device]} {
            error "$log prints the current of $device twice"
        }
        dict set currents $device $value
    }
    if {![dict size $currents]} {
        error "$log holds no current; the bench must print 'current DEVICE = VALUE'"
    }
    return $currents
}

# Read the instances of the schematic's subcircuit tia, each as {instance cell netlist}
proc currents::instances {schematic} {
    set folder [file dirname $schematic]
    set netlists {}
    set instances {}
    set inside 0
    foreach line [split [read_text $schematic "the schematic"] \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -nocase -glob -- [lindex $words 0] {
            .include {
                set path [file join $folder [lindex $words 1]]
                dict set netlists [file rootname [file tail $path]] $path
            }
            .subckt {set inside [string equal -nocase [lindex $words 1] tia]}
            .ends {set inside 0}
            x* {
                if {$inside} {
                    set cell [lindex $words end]
                    if {![dict exists $netlists $cell]} {
                        error "[lindex $words 0] of $schematic is a $cell, whose netlist it does not include"
                    }
                    lappend instances [list [string tolower [lindex $words 0]] $cell [dict get $netlists $cell]]
                }
            }
        }
    }
    if {![llength $instances]} {
        error "$schematic holds no instance in a subcircuit tia"
    }
    return $instances
}

# Read a cell's call from its netlist, {procedure options}, and the names of its devices
proc currents::drawn {netlist cell} {
    set text [read_text $netlist "the netlist of $cell"]
    if {![regexp -line {^\* drawn with finrx::(\w+) (\S+) (.*)$} $text -> procedure name options]
            || $name ne $cell} {
        error "$netlist does not say how finrx drew $cell"
    }
    set devices {}
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -nocase -glob -- [lindex $words 0] {
            .subckt {set inside 1}
            .ends {set inside 0}
            x* {
                if {$inside} {
                    lappend devices [string tolower [lindex $words 0]]
                }
            }
        }
    }
    list $procedure $options $devices
}

proc currents::option {options name cell} {
    if {![dict exists $options -$name] || ![number [dict get $options -$name]]} {
        error "the call of $cell gives no number for -$name"
    }
    dict get $options -$name
}

# Drawn current in mA of each device of one instance that carries a signal current, keyed by
# its path. Dummies and capacitors have none.
proc currents::limits {instance cell procedure options devices} {
    set limits {}
    switch -- $procedure {
        hbt_pair {
            set unit [option $options unit_current $cell]
            foreach device $devices {
                if {[regexp {^xq[ab][0-9]+$} $device]} {
                    dict set limits $instance.$device $unit
                }
            }
        }
        rppd_array {
            set current [option $options current $cell]
            set segments [option $options segments $cell]
            if {[dict exists $options -connection] && [dict get $options -connection] eq "parallel"} {
                set current [expr {double($current) / $segments}]
            }
            foreach device $devices {
                if {[regexp {^xr[0-9]+$} $device]} {
                    dict set limits $instance.$device $current
                }
            }
        }
        hv_mirror {
            set current [option $options current $cell]
            if {![dict exists $options -ratios]} {
                error "the call of $cell gives no -ratios"
            }
            set ratios [dict get $options -ratios]
            foreach device $devices {
                if {$device eq "xmr"} {
                    dict set limits $instance.$device $current
                } elseif {[regexp {^xm([0-9]+)$} $device -> k]} {
                    set ratio [lindex $ratios [expr {$k - 1}]]
                    if {![number $ratio]} {
                        error "$device of $cell has no ratio in -ratios {$ratios}"
                    }
                    dict set limits $instance.$device [expr {$ratio * $current}]
                }
            }
        }
        cmim_array {}
        default {
            error "$cell is drawn by finrx::$procedure, whose currents this check does not know"
        }
    }
    return $limits
}

# Largest share of its drawn current in each cell, {cell share device current limit}, with the
# currents in mA
proc currents::shares {instances printed} {
    set worst {}
    set known {}
    foreach entry $instances {
        lassign $entry instance cell netlist
        lassign [drawn $netlist $cell] procedure options devices
        dict for {device limit} [limits $instance $cell $procedure $options $devices] {
            lappend known $device
            if {![dict exists $printed $device]} {
                error "the bench printed no current for $device of $cell"
            }
            set current [expr {abs(1e3 * [dict get $printed $device])}]
            set share [expr {$current / $limit}]
            if {![dict exists $worst $cell] || $share > [lindex [dict get $worst $cell] 0]} {
                dict set worst $cell [list $share $device $current $limit]
            }
        }
    }
    foreach device [dict keys $printed] {
        if {$device ni $known} {
            error "the bench printed a current for $device, which no cell of the TIA draws with a current"
        }
    }
    set result {}
    dict for {cell entry} $worst {
        lappend result [list $cell {*}$entry]
    }
    return $result
}

# Print each cell's largest share and the largest of all
proc currents::main {log schematic} {
    set shares [shares [instances $schematic] [printed $log]]
    set largest {}
    foreach entry $shares {
        lassign $entry cell share device current limit
        puts [format "drawn_currents: %s carries %.4g mA in %s, %.1f %% of the %.4g mA it was drawn for" \
            $cell $current $device [expr {100 * $share}] $limit]
        puts "share_${cell} = $share"
        if {![llength $largest] || $share > [lindex $largest 1]} {
            set largest [list $cell $share]
        }
    }
    puts "drawn_currents: the largest share is [lindex $largest 0]'s"
    puts "drawn_share_max = [lindex $largest 1]"
}

if {[info exists argv0] && [file tail $argv0] eq "drawn_currents.tcl"} {
    if {[llength $argv] == 2} {
        lassign $argv log schematic
    } elseif {![llength $argv] && [info exists env(SIGNOFF_DIR)]} {
        set log [file join $env(SIGNOFF_DIR) run.log]
        set schematic [file join blocks tia tia.spice]
    } else {
        puts stderr "usage: tclsh scripts/drawn_currents.tcl \[LOG SCHEMATIC\], or with SIGNOFF_DIR set"
        exit 2
    }
    if {[catch {currents::main $log $schematic} message]} {
        puts stderr "drawn_currents: $message"
        exit 1
    }
}
