# Currents of the TIA's cells against their drawn currents

source [file join [file dirname [info script]] report.tcl]
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require finrx

namespace eval currents {}

# Read the currents that the bench printed, in A, each under its device's path in the TIA
proc currents::printed {log} {
    if {[catch {
        set in [open $log]
        set text [read $in]
        close $in
    } message]} {
        error "cannot read the bench's output $log: $message"
    }
    set currents {}
    foreach line [split $text \n] {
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

# Read the instances of the schematic's subcircuit tia, each as {instance cell}
proc currents::instances {schematic} {
    set instances [lmap entry [tia_instances $schematic] {
        lassign $entry instance cell
        list [string tolower $instance] $cell
    }]
    if {![llength $instances]} {
        error "$schematic holds no instance in a subcircuit tia"
    }
    return $instances
}

# Read a cell's call from its built netlist, and the names of its devices
proc currents::drawn {cell} {
    set built [finrx::built_netlist [finrx::built_netlists [list $cell]]]
    set call [dict get $built call]
    if {[lindex $call 1] ne $cell} {
        error "the built netlist of $cell says that it drew [lindex $call 1]"
    }
    set devices {}
    set inside 0
    foreach line [split [dict get $built text] \n] {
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
    list $call $devices
}

# Drawn current in mA of each device of one instance that carries a signal current, keyed by
# its path. Dummies and capacitors have none.
proc currents::limits {instance call devices} {
    set limits {}
    switch -- [lindex $call 0] {
        finrx::hbt_pair {
            set options [finrx::hand::options $call finrx::hbt_pair -unit_current]
            foreach device $devices {
                if {[regexp {^xq[ab][0-9]+$} $device]} {
                    dict set limits $instance.$device [dict get $options -unit_current]
                }
            }
        }
        finrx::rppd_array {
            set options [finrx::hand::options $call finrx::rppd_array {-segments -connection -current}]
            set current [finrx::rppd::segment_current [dict get $options -segments] \
                [dict get $options -connection] [dict get $options -current]]
            foreach device $devices {
                if {[regexp {^xr[0-9]+$} $device]} {
                    dict set limits $instance.$device $current
                }
            }
        }
        finrx::hv_mirror {
            set options [finrx::hand::options $call finrx::hv_mirror {-ratios -current}]
            set groups [finrx::mirror::currents [dict get $options -ratios] [dict get $options -current]]
            foreach device $devices {
                if {![regexp {^xm(r|[0-9]+)$} $device -> group]} {
                    continue
                }
                if {![dict exists $groups [string toupper $group]]} {
                    error "$device of [lindex $call 1] has no ratio in -ratios {[dict get $options -ratios]}"
                }
                dict set limits $instance.$device [dict get $groups [string toupper $group]]
            }
        }
        finrx::cmim_array {}
        default {
            error "[lindex $call 1] is drawn by [lindex $call 0], whose currents this check does not know"
        }
    }
    return $limits
}

# Largest share of its drawn current in each cell, {cell share device current limit}, from
# measured devices as {device cell limit fingers}, with the limit of one finger in mA. Every
# device must have a printed current, and every printed current a measured device.
proc currents::worst {measured printed} {
    set worst {}
    set known {}
    foreach entry $measured {
        lassign $entry device cell limit fingers
        lappend known $device
        if {![dict exists $printed $device]} {
            error "the bench printed no current for $device of $cell"
        }
        set current [expr {abs(1e3 * [dict get $printed $device]) / $fingers}]
        set share [expr {$current / $limit}]
        if {![dict exists $worst $cell] || $share > [lindex [dict get $worst $cell] 0]} {
            dict set worst $cell [list $share $device $current $limit]
        }
    }
    foreach device [dict keys $printed] {
        if {$device ni $known} {
            error "the bench printed a current for $device, which no cell of the TIA draws with a current"
        }
    }
    if {![dict size $worst]} {
        error "no device of the TIA has a drawn current"
    }
    set result {}
    dict for {cell entry} $worst {
        lappend result [list $cell {*}$entry]
    }
    return $result
}

# Largest share of its drawn current in each cell of the schematic, with the currents in mA
proc currents::shares {instances printed} {
    set measured {}
    foreach entry $instances {
        lassign $entry instance cell
        lassign [drawn $cell] call devices
        dict for {device limit} [limits $instance $call $devices] {
            lappend measured [list $device $cell $limit 1]
        }
    }
    worst $measured $printed
}

# Print each cell's largest share and the largest of all, each line led by the script's name
proc currents::print {name shares {per ""}} {
    set largest {}
    foreach entry $shares {
        lassign $entry cell share device current limit
        puts [format "%s: %s carries %.4g mA%s in %s, %.1f %% of the %.4g mA it was drawn for" \
            $name $cell $current $per $device [expr {100 * $share}] $limit]
        puts "share_${cell} = $share"
        if {![llength $largest] || $share > [lindex $largest 1]} {
            set largest [list $cell $share]
        }
    }
    puts "$name: the largest share is [lindex $largest 0]'s"
    puts "drawn_share_max = [lindex $largest 1]"
}

proc currents::main {log schematic} {
    print drawn_currents [shares [instances $schematic] [printed $log]]
}

if {[info exists argv0] && [file tail $argv0] eq "drawn_currents.tcl"} {
    post_main drawn_currents {[LOG SCHEMATIC], or with SIGNOFF_DIR set} 0 2 \
        {apply {folder {list [file join $folder run.log] [file join blocks tia tia.spice]}}} currents::main
}
