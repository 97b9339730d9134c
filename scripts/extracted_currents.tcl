# Currents of the extracted TIA against its cells' drawn currents

source [file join [file dirname [info script]] drawn_currents.tcl]
source [file join [file dirname [info script]] netlist.tcl]

namespace eval extracted {
    # Kit devices that the TIA's cells draw: the parameters that make up a device's geometry,
    # the parameter that counts its fingers, and the probe of its current at the operating point,
    # which a capacitor has none of. ids counts every finger and every unit of m. The kit's
    # npn13G2 model reads nx alone, and signoff's extraction gives it no le or we.
    variable models {
        npn13g2      {geometry {nx} fingers {} probe {@q.%s.qnpn13g2[ic]}}
        rppd         {geometry {w l} fingers {} probe {@n.%s.nr1[ibody]}}
        sg13_hv_nmos {geometry {w l} fingers ng probe {@n.%s.nsg13_hv_nmos[ids]}}
        sg13_hv_pmos {geometry {w l} fingers ng probe {@n.%s.nsg13_hv_pmos[ids]}}
        cap_cmim     {geometry {w l} fingers {} probe {}}
    }
    variable defaults {nx 1 ng 1 m 1}
}

# A numeric parameter of a device, or its default
proc extracted::parameter {parameters name what} {
    variable defaults
    if {[dict exists $parameters $name]} {
        set text [dict get $parameters $name]
        if {[catch {netlist::value $text} number]} {
            error "$what gives $name=$text, which is not a number"
        }
        return $number
    }
    if {[dict exists $defaults $name]} {
        return [dict get $defaults $name]
    }
    error "$what gives no $name"
}

# Kind of a kit device, its model and the geometry of one finger, such as
# "sg13_hv_pmos w=4 l=0.5" with lengths in um, and the count of its fingers and units
proc extracted::kind {model parameters what} {
    variable models
    set settings [dict get $models $model]
    set fingers 1
    if {[dict get $settings fingers] ne ""} {
        set fingers [parameter $parameters [dict get $settings fingers] $what]
    }
    set units [parameter $parameters m $what]
    foreach count [list $fingers $units] {
        if {$count < 1 || $count != round($count)} {
            error "$what has [format %g $count] fingers or units, not a whole number"
        }
    }
    set fingers [expr {round($fingers)}]
    set units [expr {round($units)}]
    if {$units > 1 && [dict get $settings probe] ne "" && [dict get $settings fingers] eq ""} {
        error "$what is drawn $units times with m, and its current of one unit cannot be read"
    }

    set key $model
    foreach name [dict get $settings geometry] {
        set number [parameter $parameters $name $what]
        if {$name eq "nx"} {
            append key " nx=[format %g $number]"
            continue
        }
        if {$name eq "w"} {
            set number [expr {$number / $fingers}]
        }
        append key " $name=[format %g [expr {round($number * 1e9) / 1e3}]]"
    }
    list $key [expr {$fingers * $units}]
}

# Kit devices of the netlist's subcircuit tia, each as {path model parameters where}, with where
# naming its line for messages. Every device must be of a kind that the cells draw.
proc extracted::leaves {netlist} {
    variable models
    lassign [netlist::walk [netlist::read $netlist] $netlist tia ""] devices
    lmap device $devices {
        dict with device {}
        set where "$netlist line $line: $path"
        if {![dict exists $models $model]} {
            error "$where is a $model, which no cell of the TIA draws"
        }
        list $path $model $parameters $where
    }
}

# Kinds of device that the schematic's cells draw, each with its count of fingers in the TIA and
# the cells that draw it with the current in mA that one finger was drawn for. A cell's dummies
# take the least current of its devices, and a cell without a drawn current, such as a capacitor
# array, gives none.
proc extracted::drawn_kinds {schematic} {
    variable models
    set kinds {}
    foreach entry [currents::instances $schematic] {
        lassign $entry instance cell
        lassign [currents::drawn $cell] call devices
        set limits [currents::limits $instance $call $devices]
        set path [lindex [finrx::built_netlists [list $cell]] 0]
        set inner [netlist::read $path]
        if {![dict exists $inner [string tolower $cell]]} {
            error "the built netlist $path holds no .subckt $cell"
        }

        # Current of one finger of each device
        set found {}
        foreach element [dict get $inner [string tolower $cell] elements] {
            lassign $element number words
            set device [lindex $words 0]
            set where "$path line $number: $device of $cell"
            if {![string match x* $device]} {
                error "$where is no instance of a kit device"
            }
            lassign [netlist::instance $words $path $number] - - model parameters
            if {![dict exists $models $model]} {
                error "$where is a $model, whose current this check cannot read"
            }
            lassign [kind $model $parameters $where] key count
            set current ""
            if {[dict exists $limits $instance.$device]} {
                set current [expr {[dict get $limits $instance.$device] / $count}]
            }
            lappend found [list $key $count $current]
        }
        set least ""
        foreach device $found {
            set current [lindex $device 2]
            if {$current ne "" && ($least eq "" || $current < $least)} {
                set least $current
            }
        }

        foreach device $found {
            lassign $device key count current
            if {$current eq ""} {
                set current $least
            }
            if {![dict exists $kinds $key]} {
                dict set kinds $key {count 0 cells {}}
            }
            dict set kinds $key count [expr {[dict get $kinds $key count] + $count}]
            set cells [dict get $kinds $key cells]
            if {![dict exists $cells $cell] || ($current ne ""
                    && ([dict get $cells $cell] eq "" || $current < [dict get $cells $cell]))} {
                dict set cells $cell $current
            }
            dict set kinds $key cells $cells
        }
    }
    return $kinds
}

# Each kit device of the netlist's subcircuit tia with its kind, its fingers, the cell whose
# drawn current holds it and that current of one finger in mA, as {path model fingers cell
# current}. Of the cells that draw a kind, the one with the least current is taken. A capacitor
# has no cell's current and is not measured. Fails on a device that maps to no cell, and on a
# count of fingers of a kind that differs from the schematic's.
proc extracted::map {netlist schematic} {
    set leaves [leaves $netlist]
    set kinds [drawn_kinds $schematic]

    set mapped {}
    set unmapped {}
    set counts {}
    foreach leaf $leaves {
        lassign $leaf path model parameters where
        lassign [kind $model $parameters $where] key fingers
        if {![dict exists $kinds $key]} {
            lappend unmapped "$path ($key)"
            continue
        }
        dict incr counts $key $fingers
        set cell ""
        set current ""
        dict for {candidate limit} [dict get $kinds $key cells] {
            if {$limit ne "" && ($current eq "" || $limit < $current)} {
                set cell $candidate
                set current $limit
            }
        }
        lappend mapped [list $path $model $fingers $cell $current]
    }
    if {[llength $unmapped]} {
        error "[llength $unmapped] devices of $netlist match no device of the cells of $schematic\
            by model and geometry: [join [lrange $unmapped 0 9] {, }]"
    }
    dict for {key entry} $kinds {
        set found [expr {[dict exists $counts $key] ? [dict get $counts $key] : 0}]
        if {$found != [dict get $entry count]} {
            error "$netlist holds $found fingers of $key, the cells of $schematic draw\
                [dict get $entry count]"
        }
    }
    return $mapped
}

# Lines of the currents bench's circuit, before its control block, with the project's root
proc extracted::circuit {deck} {
    set text [string map [list {$ROOT} [pwd]] [file_text $deck "the bench"]]
    set end [string first "\n.control" $text]
    if {$end < 0} {
        error "$deck has no .control block"
    }
    set lines [split [string range $text 0 $end-1] \n]
    list [lindex $lines 0] [lrange $lines 1 end]
}

# Write the deck that prints the current of every measured device and the supply's, which only
# a finished operating point gives. Each current has a vector of its own, because ngspice echoes
# the older value of a vector whose let failed.
proc extracted::deck {path bench header netlist mapped} {
    variable models
    lassign [circuit $bench] title lines
    set out [open $path w]
    puts $out "$title, every kit device by its path"
    puts $out ".include $header"
    puts $out ".include $netlist"
    puts $out [join $lines \n]
    puts $out ".control\nop"
    puts $out "let supply = -i(vsup)\necho \"supply current = \$&supply\""
    set index 0
    foreach device $mapped {
        lassign $device path model
        set probe [dict get $models $model probe]
        if {$probe eq ""} {
            continue
        }
        set vector current[incr index]
        puts $out "let $vector = [format $probe xdut.$path]"
        puts $out "echo \"current $path = \$&$vector\""
    }
    puts $out ".endc\n.end"
    close $out
}

# Largest share of its drawn current in each cell, with the currents of one finger in mA. A
# device without a drawn current, a capacitor, is not measured.
proc extracted::shares {mapped printed} {
    set measured {}
    foreach device $mapped {
        lassign $device path model fingers cell limit
        if {$limit ne ""} {
            lappend measured [list $path $cell $limit $fingers]
        }
    }
    currents::worst $measured $printed
}

# The bench's supply current in A, which must be a positive number
proc extracted::supply {log} {
    set text [file_text $log "the bench's output"]
    if {![regexp -line {^supply current = (\S+)$} $text -> value] || ![number $value]
            || $value <= 0} {
        error "$log gives no positive supply current, so the operating point did not finish"
    }
    return $value
}

# Judge the currents that a log of the bench prints, and print each cell's largest share and the
# largest of all
proc extracted::judge {netlist log schematic} {
    report [map $netlist $schematic] $log $netlist $schematic
}

proc extracted::report {mapped log netlist schematic} {
    supply $log
    set shares [shares $mapped [currents::printed $log]]
    puts "extracted_currents: [llength $mapped] devices of $netlist map to the cells of $schematic"
    currents::print extracted_currents $shares " per finger"
}

# Map the netlist, run the bench on it in ngspice and judge its currents
proc extracted::run {folder header netlist schematic bench} {
    set mapped [map $netlist $schematic]
    deck [file join $folder currents.sp] $bench $header $netlist $mapped
    puts [format "extracted_currents: ngspice took %.0f s on currents.sp" \
        [run_ngspice $folder currents.sp currents.log]]
    report $mapped [file join $folder currents.log] $netlist $schematic
}

if {[info exists argv0] && [file tail $argv0] eq "extracted_currents.tcl"} {
    set schematic [file join blocks tia tia.spice]
    set bench [file join benches tia_currents.sp]
    if {[llength $argv] == 2} {
        set arguments [list extracted::judge {*}$argv $schematic]
    } elseif {[llength $argv] == 3} {
        set arguments [list extracted::judge {*}$argv]
    } elseif {![llength $argv] && [info exists env(SIGNOFF_DIR)]
            && [info exists env(SIGNOFF_HEADER)] && [info exists env(SIGNOFF_NETLIST)]} {
        set arguments [list extracted::run $env(SIGNOFF_DIR) $env(SIGNOFF_HEADER) \
            $env(SIGNOFF_NETLIST) $schematic $bench]
    } else {
        puts stderr "usage: tclsh scripts/extracted_currents.tcl NETLIST LOG \[SCHEMATIC\], or with\
            SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST set"
        exit 2
    }
    if {[catch {{*}$arguments} message]} {
        puts stderr "extracted_currents: $message"
        exit 1
    }
}
