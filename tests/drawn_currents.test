# Currents of the TIA's cells against their drawn currents, scripts/drawn_currents.tcl

proc drawn_currents {log {schematic blocks/tia/tia.spice}} {
    set code [catch {exec tclsh scripts/drawn_currents.tcl $log $schematic 2>@1} output]
    list $code $output
}

proc printed_figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "drawn_currents printed no $name: $output"
    }
    return $value
}

# The currents bench on the schematic at typical, whose log the cases below start from
lassign [tia_bench drawn_currents benches/tia_currents.sp {tt typ typ typ 1.5 27}] currents_folder currents_printed
set currents_typical {}
foreach {line device value} [regexp -all -inline -line {^current (\S+) = (\S+)$} $currents_printed] {
    dict set currents_typical $device $value
}

# A log of the bench with some currents changed, in A
proc currents_log {name changes {extra {}}} {
    set currents [dict merge $::currents_typical $changes]
    set path [file join $finrx::build_dir drawn_currents_$name.log]
    set out [open $path w]
    puts $out "ngspice output before the currents"
    dict for {device value} $currents {
        puts $out "current $device = $value"
    }
    puts -nonewline $out $extra
    close $out
    return $path
}

# At typical the currents meet Kirchhoff's law at the collector CA, where the four A units'
# collectors, RF, RO and the assist output meet RC, within 0.1 %. ibody is negative from R1 to
# R2 in every array.
test drawn_currents-kcl "the load current at typical is the collectors', RF's and RO's less the assist's" -body {
    set units 0.0
    foreach unit {xqa1 xqa2 xqa3 xqa4} {
        set units [expr {$units + [dict get $currents_typical xq.$unit]}]
    }
    set load [expr {-[dict get $currents_typical xrca.xr1]}]
    set feedback [expr {-[dict get $currents_typical xrfa.xr1]}]
    set output [expr {-[dict get $currents_typical xroa.xr1]}]
    set assist [dict get $currents_typical xma.xm1]
    list [expr {abs(($units + $feedback + $output - $assist) / $load - 1) < 0.001}] \
        [expr {[dict get $currents_typical xrr.xr1] == -[dict get $currents_typical xmb.xmr]}]
} -result {1 1}

# 0.1485 mA of the 0.225 mA that a unit is drawn for, 0.4508 mA of RC's 0.676 mA, 0.0507 mA of
# the reference's 0.075 mA and 0.1440 mA of the assist outputs' 0.225 mA
test drawn_currents-typical "the shares of each cell at typical against a hand division" -body {
    lassign [drawn_currents [file join $currents_folder run.log]] code output
    set hand [dict create \
        hbt_pair_tia [expr {1e3 * [dict get $currents_typical xq.xqa1] / 0.225}] \
        rppd_array_tia_rc [expr {-1e3 * [dict get $currents_typical xrca.xr1] / 0.676}] \
        hv_mirror_tia_assist [expr {1e3 * [dict get $currents_typical xma.xmr] / 0.075}]]
    set result [list $code]
    dict for {cell value} $hand {
        lappend result [expr {abs([printed_figure $output share_$cell] / $value - 1) < 1e-6}]
    }
    lappend result [expr {[printed_figure $output drawn_share_max] < 1}]
} -result {0 1 1 1 1}

# A unit just past and just below the 0.225 mA that the pair is drawn for
foreach {case amperes expected} {
    past    225.3e-6    1
    below   224.7e-6    0
} {
    test drawn_currents-unit-$case "one input unit at [expr {$amperes * 1e3}] mA" -body {
        lassign [drawn_currents [currents_log unit_$case [list xq.xqb3 $amperes]]] code output
        set share [printed_figure $output drawn_share_max]
        list $code [expr {$share > 1}] [expr {abs($share - $amperes / 225e-6) < 1e-9}] \
            [regexp -line {^drawn_currents: hbt_pair_tia carries 0\.22\d+ mA in xq\.xqb3,} $output]
    } -result [list 0 $expected 1 1]
}

# The feedback resistor's segments carry a current of either sign, and the larger of two
# currents is taken in both orders
foreach {case first second device} {
    rising      -1.0e-6     -2.0e-6     xrfd.xr2
    falling     -2.0e-6     -1.0e-6     xrfa.xr1
    positive    2.5e-6      -1.0e-6     xrfa.xr1
} {
    test drawn_currents-larger-$case "RF's segments at $first and $second A" -body {
        lassign [drawn_currents [currents_log larger_$case [list xrfa.xr1 $first xrfd.xr2 $second]]] code output
        set expected [expr {max(abs($first), abs($second)) * 1e3 / 0.003}]
        list $code [expr {abs([printed_figure $output share_rppd_array_tia_rf] - $expected) < 1e-9}] \
            [regexp -line "^drawn_currents: rppd_array_tia_rf carries \\S+ mA in $device," $output]
    } -result {0 1 1}
}

# Two mirror outputs, 3 times the reference current each, in both orders
foreach {case out1 out2 device} {
    first       240e-6      230e-6      xma.xm1
    second      230e-6      240e-6      xma.xm2
} {
    test drawn_currents-mirror-$case "the assist's outputs at $out1 and $out2 A" -body {
        lassign [drawn_currents [currents_log mirror_$case [list xma.xm1 $out1 xma.xm2 $out2]]] code output
        set share [printed_figure $output share_hv_mirror_tia_assist]
        list $code [expr {abs($share - 0.24 / 0.225) < 1e-9}] \
            [regexp -line "^drawn_currents: hv_mirror_tia_assist carries \\S+ mA in $device," $output]
    } -result {0 1 1}
}

# Missing and garbled inputs
set garbled_schematic [file join $finrx::build_dir drawn_currents_schematic.spice]
set out [open $garbled_schematic w]
puts $out "* no subcircuit tia\n.subckt other A\n.ends other"
close $out
set missing_log [currents_log missing {}]
set in [open $missing_log]
set text [regsub -line {^current xrr\.xr7 = .*\n} [read $in] ""]
close $in
set out [open $missing_log w]
puts -nonewline $out $text
close $out
set empty_log [file join $finrx::build_dir drawn_currents_empty.log]
set out [open $empty_log w]
puts $out "ngspice printed no current"
close $out
foreach {case log schematic pattern} {
    missing     {$missing_log}                                  blocks/tia/tia.spice
        {*the bench printed no current for xrr.xr7 of rppd_array_tia_rref*}
    garbled     {[currents_log garbled {xq.xqa2 1.2e-4x}]}      blocks/tia/tia.spice
        {*cannot read the current in * 'current xq.xqa2 = 1.2e-4x'*}
    twice       {[currents_log twice {} "current xq.xqa1 = 1e-4\n"]}  blocks/tia/tia.spice
        {*prints the current of xq.xqa1 twice*}
    unknown     {[currents_log unknown {xq.xqa9 1e-4}]}         blocks/tia/tia.spice
        {*printed a current for xq.xqa9, which no cell of the TIA draws with a current*}
    no_log      {nokit.log}                                     blocks/tia/tia.spice
        {*cannot read the bench's output nokit.log*}
    empty       {$empty_log}                                    blocks/tia/tia.spice
        {*holds no current*}
    schematic   {[currents_log schematic {}]}                   {$garbled_schematic}
        {*holds no .subckt tia*}
    no_schematic {[currents_log no_schematic {}]}               nokit.spice
        {*cannot read the schematic nokit.spice*}
} {
    test drawn_currents-bad-$case "drawn_currents fails on a $case input" -body {
        lassign [drawn_currents [subst $log] [subst $schematic]] code output
        list $code [string match $pattern $output] [regexp -line {^drawn_share_max = } $output]
    } -result {1 1 0}
}

# A netlist whose call cannot be read, in a folder of its own with copies of the schematic and
# of the built netlists
test drawn_currents-bad-call "a cell netlist without its drawn-with line fails" -body {
    set folder [file join $finrx::build_dir drawn_currents_call]
    file delete -force $folder
    file mkdir [file join $folder blocks tia] [file join $folder build netlist]
    file copy blocks/tia/tia.spice [file join $folder blocks tia]
    foreach path [glob build/netlist/*_tia*.spice] {
        set in [open $path]
        set text [read $in]
        close $in
        if {[string match *rppd_array_tia_rc* $path]} {
            set text [regsub -line {^\* drawn with .*$} $text "* drawn by hand"]
        }
        set out [open [file join $folder build netlist [file tail $path]] w]
        puts -nonewline $out $text
        close $out
    }
    set script [file join [pwd] scripts drawn_currents.tcl]
    set log [file normalize [file join $currents_folder run.log]]
    lassign [run_in $folder [list tclsh $script $log [file join blocks tia tia.spice]]] code output
    list $code [string match "*rppd_array_tia_rc.spice does not say which call drew it*" $output]
} -result {1 1}
