# TIA trnoise bench on any netlist

source [file join [file dirname [info script]] trnoise.tcl]
source [file join [file dirname [info script]] netlist.tcl]

namespace eval trnoise_bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Kind of each kit device: a resistor gets 4kT/R across its first two terminals, an HBT 2qIc
    # and 2qIb, and the others no source
    variable kinds {
        rppd         resistor
        npn13g2      hbt
        sg13_hv_nmos mos
        sg13_hv_pmos mos
        sg13_lv_nmos mos
        sg13_lv_pmos mos
        cap_cmim     capacitor
    }
}

# Read the kit devices and plain R elements under the subcircuit tia, placed as XDUT on the
# top-level nodes given for its ports. Each device is a dict of the walk's with its kind added.
proc trnoise_bench::devices {path top} {
    variable kinds
    lassign [netlist::walk [netlist::read $path] $path tia xdut $top] devices wires
    set devices [lmap device $devices {
        dict set device kind [dict get $kinds [dict get $device model]]
    }]
    if {"hbt" ni [lmap device $devices {dict get $device kind}]} {
        error "the netlist $path holds no HBT under tia"
    }
    list $devices $wires
}

# The generators of the devices, each as {name path from to density}, with density the ngspice
# expression of its density, and the counts of the devices by what was done with them
proc trnoise_bench::generators {devices} {
    set generators {}
    set counts [dict create resistor 0 hbt 0 dummy_resistor 0 dummy_hbt 0 mos 0 capacitor 0]
    foreach device $devices {
        dict with device {}
        set dummy [expr {[llength [lsort -unique $nets]] == 1}]
        if {$kind in {mos capacitor}} {
            dict incr counts $kind
            continue
        }
        if {$dummy} {
            dict incr counts dummy_$kind
            continue
        }
        dict incr counts $kind
        set next [expr {[llength $generators] + 1}]
        if {$kind eq "resistor"} {
            lassign $nodes one two
            lappend generators [list g$next $path $one $two "fourkt / @n.$path.nr1\[r_dc\]"]
        } else {
            lassign $nodes collector base emitter
            lappend generators [list g$next $path $collector $emitter "twoq * @q.$path.qnpn13g2\[ic\]"]
            lappend generators [list g[incr next] $path $base $emitter "twoq * @q.$path.qnpn13g2\[ib\]"]
        }
    }
    if {![dict get $counts hbt]} {
        error "the netlist holds no active HBT, only [dict get $counts dummy_hbt] dummies"
    }
    list $generators $counts
}

# Write the two decks from the template, each with the circuit and one of its control blocks: the
# .noise run with the Sparse solver and the record with KLU
proc trnoise_bench::decks {template header netlist generators} {
    variable root
    set parameters {}
    set instances {}
    set densities {}
    foreach generator $generators {
        lassign $generator name path from to density
        lappend parameters ".param $name = 0"
        lappend instances "X[string toupper $name] $from $to noise_source density={$name} nt={nt}"
        lappend densities "let density = $density" {set density = "$&density"} \
            "echo \"trnoise: generator $name of $path, \$density A2/Hz\"" "alterparam $name = \$density"
    }
    set text [string map [list {$HEADER} $header {$NETLIST} $netlist {$ROOT} $root \
        {$PARAMETERS} [join $parameters \n] {$GENERATORS} [join $instances \n] \
        {$DENSITIES} [join $densities \n]] $template]

    # Split the circuit from the two control blocks
    set circuit {}
    set blocks {}
    set inside 0
    foreach line [split $text \n] {
        set word [string tolower [string trim $line]]
        if {$word eq ".control"} {
            lappend blocks {}
            set inside 1
        }
        if {$inside} {
            lset blocks end [linsert [lindex $blocks end] end $line]
        } elseif {![llength $blocks]} {
            lappend circuit $line
        }
        if {$word eq ".endc"} {
            set inside 0
        }
    }
    if {[llength $blocks] != 2 || $inside} {
        error "the template holds [llength $blocks] control blocks, not the .noise run's and the record's"
    }
    set decks {}
    foreach block $blocks solver {sparse klu} {
        set deck [string map [list {$SOLVER} ".options $solver"] [join [concat $circuit $block .end] \n]]
        if {[regexp {\$[A-Z]+} $deck word]} {
            error "the template leaves $word unfilled"
        }
        lappend decks $deck
    }
    return $decks
}

# The top-level nodes of XDUT in the template
proc trnoise_bench::top {template} {
    if {![regexp -line -nocase {^xdut\s+(.*)\s+tia\s*$} $template -> nodes]} {
        error "the template places no XDUT of tia"
    }
    string tolower [regexp -all -inline {\S+} $nodes]
}

# Read the densities that the deck printed, one a generator, each a positive number
proc trnoise_bench::densities {log generators} {
    set text [file_text $log "the bench's output"]
    foreach generator $generators {
        set name [lindex $generator 0]
        set found [regexp -all -inline -line "^trnoise: generator $name of \\S+, (\\S+) A2/Hz\$" $text]
        if {[llength $found] != 2} {
            error "$log does not print the density of generator $name once"
        }
        set value [lindex $found 1]
        if {![number $value] || $value <= 0} {
            error "$log gives generator $name the density '$value', not a positive number"
        }
    }
}

# Write the deck for the netlist in the folder, run it and print the figures
proc trnoise_bench::main {netlist header folder} {
    variable root
    set template [file_text [file join $root benches tia_trnoise.sp] "the template"]
    lassign [trnoise_bench::devices $netlist [trnoise_bench::top $template]] devices wires
    lassign [trnoise_bench::generators $devices] generators counts
    puts [format "trnoise: %d rppd segments and %d HBTs with generators, %d and %d dummies skipped,\
        %d MOS devices and %d capacitors without a source, %d wire resistors" \
        [dict get $counts resistor] [dict get $counts hbt] [dict get $counts dummy_resistor] \
        [dict get $counts dummy_hbt] [dict get $counts mos] [dict get $counts capacitor] [llength $wires]]

    # Write the decks and the wire resistors, and drop the last run's output
    file mkdir $folder
    foreach file {run.log record.log op.raw generators.txt noise_bins.dat zt_bins.dat record.dat spectra.dat} {
        file delete [file join $folder $file]
    }
    lassign [trnoise_bench::decks $template $header $netlist $generators] noise record
    write_lines [file join $folder run.sp] [list $noise]
    write_lines [file join $folder record.sp] [list $record]
    write_lines [file join $folder wires.txt] $wires

    # Run .noise, then the record
    foreach {deck log} {run.sp run.log record.sp record.log} {
        puts [format "trnoise: ngspice took %.0f s on %s" [run_ngspice $folder $deck $log] $deck]
    }
    trnoise_bench::densities [file join $folder record.log] $generators
    trnoise::main $folder
}

if {[info exists argv0] && [file tail $argv0] eq "trnoise_bench.tcl"} {
    set names {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR}
    if {[llength $argv] || [llength [lmap name $names {if {[info exists env($name)]} continue; set name}]]} {
        puts stderr "usage: tclsh scripts/trnoise_bench.tcl, with [join $names {, }] set, as signoff runs it"
        exit 2
    }
    if {[catch {trnoise_bench::main $env(SIGNOFF_NETLIST) $env(SIGNOFF_HEADER) $env(SIGNOFF_DIR)} message]} {
        puts stderr "trnoise: $message"
        exit 1
    }
}
