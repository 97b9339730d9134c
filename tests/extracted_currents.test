# Currents of the extracted TIA against its cells' drawn currents, scripts/extracted_currents.tcl

set extracted_script [file join [pwd] scripts extracted_currents.tcl]

# Number that an output prints once as "name = number"
proc extracted_figure {output name} {
    set values [regexp -all -inline -line "^$name = (\\S+)\$" $output]
    if {[llength $values] != 2} {
        error "extracted_currents printed $name [expr {[llength $values] / 2}] times: $output"
    }
    lindex $values 1
}

# A folder with the built netlists of tests/cases/currents_cells, where the script finds the cells
# of tests/cases/currents_tia.spice
set extracted_folder [file join $finrx::build_dir extracted_currents]
file delete -force $extracted_folder
file mkdir [file join $extracted_folder build netlist]
foreach path [glob tests/cases/currents_cells/*.spice] {
    file copy $path [file join $extracted_folder build netlist]
}

# Run the script on a netlist and a log in that folder, or in another
proc extracted_judge {netlist log {schematic tests/cases/currents_tia.spice} {folder ""}} {
    if {$folder eq ""} {
        set folder $::extracted_folder
    }
    set arguments [lmap path [list $netlist $log $schematic] {file normalize $path}]
    run_in $folder [list tclsh $::extracted_script {*}$arguments]
}

# A log of the bench on tests/cases/currents_extracted.spice, with some currents in A changed.
# The segments carry 1.5 uA and the mirror's fingers 4 uA. A current of "" leaves its line out.
proc extracted_log {name changes {extra ""} {supply "supply current = 1.0e-04"}} {
    set currents {}
    foreach device {x0 x1 x2 x3 x4 x5} {
        dict set currents $device -1.5e-06
    }
    foreach device {x6 x7 x8 x9 x10 x11 x12 x13 x14 x15 x16 x17} {
        dict set currents $device 4.0e-06
    }
    set currents [dict merge $currents $changes]
    set path [file join $finrx::build_dir extracted_currents_$name.log]
    set out [open $path w]
    puts $out "ngspice output before the currents"
    if {$supply ne ""} {
        puts $out $supply
    }
    dict for {device value} $currents {
        if {$value ne ""} {
            puts $out "current $device = $value"
        }
    }
    puts -nonewline $out $extra
    close $out
    return $path
}

# A copy of a netlist with some text replaced
proc extracted_netlist {name replacements {source tests/cases/currents_extracted.spice}} {
    set in [open $source]
    set text [read $in]
    close $in
    set changed [string map $replacements $text]
    if {$changed eq $text} {
        error "none of the replacements applies to $source"
    }
    set path [file join $finrx::build_dir extracted_currents_$name.spice]
    set out [open $path w]
    puts -nonewline $out $changed
    close $out
    return $path
}

set extracted_cases tests/cases/currents_extracted.spice

# Both arrays draw rppd w 1 um l 3.7 um, one for 0.003 mA and one for 0.002 mA, so every segment
# is held to the lesser. The mirror's 0.01 mA a unit of two fingers gives 0.005 mA a finger.
foreach {order schematic} {
    first   tests/cases/currents_tia.spice
    second  tests/cases/currents_tia_swapped.spice
} {
    test extracted_currents-maps-$order "every device maps, to the stricter array with it $order" -body {
        lassign [extracted_judge $extracted_cases [extracted_log maps_$order {}] $schematic] code output
        list $code [regexp -line {^extracted_currents: 20 devices of \S+ map to the cells of } $output] \
            [extracted_figure $output share_rppd_array_two] [extracted_figure $output share_hv_mirror_two] \
            [extracted_figure $output drawn_share_max] [regexp {share_rppd_array_one|share_cmim} $output]
    } -result {0 1 0.75 0.8 0.8 0}
}

# A segment and a mirror finger just past and just inside their drawn currents
foreach {case device amperes cell limit expected} {
    segment_past    x4      -2.002e-06  rppd_array_two  0.002   1
    segment_inside  x4      -1.998e-06  rppd_array_two  0.002   0
    finger_past     x9      5.01e-06    hv_mirror_two   0.005   1
    finger_inside   x9      4.99e-06    hv_mirror_two   0.005   0
} {
    test extracted_currents-$case "$device at $amperes A against its $limit mA" -body {
        lassign [extracted_judge $extracted_cases [extracted_log $case [list $device $amperes]]] code output
        set share [extracted_figure $output share_$cell]
        list $code [expr {$share > 1}] [expr {abs($share - abs($amperes) * 1e3 / $limit) < 1e-9}] \
            [regexp -line "^extracted_currents: $cell carries \\S+ mA per finger in $device, " $output] \
            [expr {[extracted_figure $output drawn_share_max] == $share}]
    } -result [list 0 $expected 1 1 1]
}

# The larger of two unequal currents, in both orders
foreach {case first second worst cell} {
    segments_rising     -1.6e-06    -1.8e-06    x3  rppd_array_two
    segments_falling    -1.8e-06    -1.6e-06    x1  rppd_array_two
    fingers_rising      4.5e-06     4.6e-06     x12 hv_mirror_two
    fingers_falling     4.6e-06     4.5e-06     x8  hv_mirror_two
} {
    test extracted_currents-larger-$case "two currents, $first and $second A" -body {
        set pair [expr {[string match segments* $case] ? {x1 x3} : {x8 x12}}]
        set log [extracted_log larger_$case [list [lindex $pair 0] $first [lindex $pair 1] $second]]
        lassign [extracted_judge $extracted_cases $log] code output
        set limit [expr {$cell eq "rppd_array_two" ? 0.002 : 0.005}]
        set expected [expr {max(abs($first), abs($second)) * 1e3 / $limit}]
        list $code [expr {abs([extracted_figure $output share_$cell] - $expected) < 1e-9}] \
            [regexp -line "^extracted_currents: $cell carries \\S+ mA per finger in $worst, " $output]
    } -result {0 1 1}
}

# A mirror drawn against its call: the reference's fingers for 0.005 mA, and fingers 6 um wide for
# 0.015 mA in the first output and 0.0025 mA in the second, whose m is 2 for a ratio of 1. Its
# dummies are 5 um wide, a kind of their own. Fingers of one kind take the least current of the
# cell's devices of that kind, and the dummies the least of all, with the devices in both orders.
set extracted_odd_units {
    {XMR IREF IREF VSS B sg13_hv_nmos w=8u l=0.5u ng=2 m=1}
    {XM1 OUT1 IREF VSS B sg13_hv_nmos w=12u l=0.5u ng=2 m=1}
    {XM2 OUT2 IREF VSS B sg13_hv_nmos w=12u l=0.5u ng=2 m=2}
}
foreach {order units} [list first $extracted_odd_units second [lreverse $extracted_odd_units]] {
    set folder [file join $finrx::build_dir extracted_currents_odd_$order]
    file delete -force $folder
    file mkdir [file join $folder build netlist]
    set out [open [file join $folder build netlist hv_mirror_odd.spice] w]
    puts $out "* hv_mirror_odd, reference netlist written by finrx 0.1"
    puts $out "* drawn with finrx::hv_mirror hv_mirror_odd -type nmos -w 4.0 -l 0.5 -fingers 2 -ratios {3 1}\
        -reference 1 -dummies 1 -current 0.01 -bus_space 0.22 -outer drain"
    puts $out ".subckt hv_mirror_odd IREF VSS OUT1 OUT2 B\n[join $units \n]"
    puts $out "XMD VSS VSS VSS B sg13_hv_nmos w=10u l=0.5u ng=2 m=1\n.ends hv_mirror_odd"
    close $out
    set out [open [file join $folder tia.spice] w]
    puts $out ".subckt tia IN OUTP OUTN VDD VSS\nXM IN VSS OUTP OUTN VSS hv_mirror_odd\n.ends tia"
    close $out
    set out [open [file join $folder extracted.spice] w]
    puts $out ".subckt tia IN OUTP OUTN VDD VSS"
    foreach {device width} {X0 4 X1 4 X2 6 X3 6 X4 6 X5 6 X6 6 X7 6 X8 5 X9 5} {
        puts $out "$device a b VSS VSS sg13_hv_nmos w=${width}u l=0.5u"
    }
    puts $out ".ends tia"
    close $out

    foreach {case device} {output x5 dummy x8} {
        test extracted_currents-odd-$case-$order "a mirror's $case fingers at 0.003 mA, its devices in the $order order" -body {
            set log [file join $folder $case.log]
            set out [open $log w]
            puts $out "supply current = 1e-4"
            foreach other {x0 x1 x2 x3 x4 x5 x6 x7 x8 x9} {
                puts $out "current $other = [expr {$other eq $device ? 3e-6 : 1e-6}]"
            }
            close $out
            lassign [extracted_judge [file join $folder extracted.spice] $log [file join $folder tia.spice] \
                $folder] code output
            list $code [expr {abs([extracted_figure $output share_hv_mirror_odd] - 1.2) < 1e-9}] \
                [regexp -line "^extracted_currents: hv_mirror_odd carries 0.003 mA per finger in $device, " $output]
        } -result {0 1 1}
    }
}

# Netlists that cannot be mapped. The reader's own failures are in tests/netlist.test, and one of
# them, a diode, stands here to show that the script stops on it.
foreach {case replacements pattern} {
    geometry    {{X7 IN__c IN__d VSS__k VSS__l sg13_hv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u}
                 {X7 IN__c IN__d VSS__k VSS__l sg13_hv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4.2u}}
        {*1 devices of * match no device of the cells of * by model and geometry: x7 (sg13_hv_nmos w=4.2 l=0.5)*}
    length      {{X3 VDD__b n2 VSS__f rppd l=3.7u} {X3 VDD__b n2 VSS__f rppd l=3.71u}}
        {*match no device of the cells * x3 (rppd w=1 l=3.71)*}
    model       {{X7 IN__c IN__d VSS__k VSS__l sg13_hv_nmos} {X7 IN__c IN__d VSS__k VSS__l sg13_lv_nmos}}
        {*_unmapped_model.spice line 10: x7 is a sg13_lv_nmos, which no cell of the TIA draws*}
    element     {{C0 IN VSS 2.1f} {D0 IN VSS dantenna l=0.78u w=0.78u}}
        {*_unmapped_element.spice line 27: cannot read 'D0 IN VSS dantenna l=0.78u w=0.78u', which is no instance, resistor or capacitor*}
    count       {{X15 VSS__k VSS__k VSS__k VSS__l sg13_hv_nmos ad=0.76p pd=4.38u as=0 ps=0 w=4u l=0.5u pre_layout=0} {}}
        {*holds 11 fingers of sg13_hv_nmos w=4 l=0.5, the cells of * draw 12*}
    extra       {{X19 IN__l VSS__m cap_cmim l=3.3u w=3.3u} {X19 IN__l VSS__m cap_cmim l=3.3u w=3.3u
X20 IN__l VSS__m cap_cmim l=3.3u w=3.3u}}
        {*holds 3 fingers of cap_cmim w=3.3 l=3.3, the cells of * draw 2*}
    multiplied  {{X0 VDD__a n1 VSS__a rppd l=3.7u w=1u postsim=1} {X0 VDD__a n1 VSS__a rppd l=3.7u w=1u m=2}}
        {*_unmapped_multiplied.spice line 3: x0 is drawn 2 times with m, and its current of one unit cannot be read*}
    parameter   {{X1 n1 OUTP__a VSS__b rppd l=3.7u w=1u} {X1 n1 OUTP__a VSS__b rppd l=3.7u w=1uu}}
        {*_unmapped_parameter.spice line 4: x1 gives w=1uu, which is not a number*}
    no_width    {{X1 n1 OUTP__a VSS__b rppd l=3.7u w=1u} {X1 n1 OUTP__a VSS__b rppd l=3.7u}}
        {*_unmapped_no_width.spice line 4: x1 gives no w*}
} {
    test extracted_currents-unmapped-$case "a netlist whose devices cannot all be mapped: $case" -body {
        set netlist [extracted_netlist unmapped_$case $replacements]
        lassign [extracted_judge $netlist [extracted_log unmapped_$case {}]] code output
        list $code [string match $pattern $output] [regexp -line {^drawn_share_max = } $output]
    } -result {1 1 0}
}

# Missing and garbled inputs
foreach {case arguments pattern} {
    missing     {$extracted_cases [extracted_log missing {x5 {}}]}
        {*the bench printed no current for x5*}
    garbled     {$extracted_cases [extracted_log garbled {x3 1.2e-4x}]}
        {*cannot read the current in * 'current x3 = 1.2e-4x'*}
    nan         {$extracted_cases [extracted_log nan {x6 nan}]}
        {*cannot read the current in * 'current x6 = nan'*}
    twice       {$extracted_cases [extracted_log twice {} "current x0 = 1e-6\n"]}
        {*prints the current of x0 twice*}
    capacitor   {$extracted_cases [extracted_log capacitor {x18 0}]}
        {*printed a current for x18, which no cell of the TIA draws with a current*}
    no_supply   {$extracted_cases [extracted_log no_supply {} "" ""]}
        {*gives no positive supply current, so the operating point did not finish*}
    zero_supply {$extracted_cases [extracted_log zero_supply {} "" "supply current = 0"]}
        {*gives no positive supply current*}
    no_log      {$extracted_cases nokit.log}
        {*cannot read the bench's output *nokit.log*}
    no_netlist  {nokit.spice [extracted_log no_netlist {}]}
        {*cannot read the netlist *nokit.spice*}
    no_schematic {$extracted_cases [extracted_log no_schematic {}] nokit_tia.spice}
        {*cannot read the schematic *nokit_tia.spice*}
} {
    test extracted_currents-bad-$case "the script fails on a $case input" -body {
        lassign [extracted_judge {*}[subst $arguments]] code output
        list $code [string match $pattern $output] [regexp -line {^drawn_share_max = } $output]
    } -result {1 1 0}
}

test extracted_currents-bad-built "a cell without its built netlist fails" -body {
    set folder [file join $finrx::build_dir extracted_currents_unbuilt]
    file delete -force $folder
    file copy $extracted_folder $folder
    file delete [file join $folder build netlist hv_mirror_two.spice]
    lassign [extracted_judge $extracted_cases [extracted_log unbuilt {}] tests/cases/currents_tia.spice \
        $folder] code output
    list $code [string match {*no built netlist for hv_mirror_two*} $output]
} -result {1 1}

# A built cell whose devices cannot be read: a plain resistor and a kit device that no cell draws
foreach {case old new pattern} {
    resistor    {XMD VSS VSS VSS B sg13_hv_nmos w=8u l=0.5u ng=2 m=2} {RMD VSS B 1k}
        {*hv_mirror_two.spice line 7: rmd of hv_mirror_two is no instance of a kit device*}
    model       {XMD VSS VSS VSS B sg13_hv_nmos} {XMD VSS VSS VSS B sg13_lv_nmos}
        {*hv_mirror_two.spice line 7: xmd of hv_mirror_two is a sg13_lv_nmos, whose current this check cannot read*}
} {
    test extracted_currents-bad-built-$case "a built cell with a $case fails" -body {
        set folder [file join $finrx::build_dir extracted_currents_built_$case]
        file delete -force $folder
        file copy $extracted_folder $folder
        set path [file join $folder build netlist hv_mirror_two.spice]
        set in [open $path]
        set text [read $in]
        close $in
        set changed [string map [list $old $new] $text]
        if {$changed eq $text} {
            error "$old is not in $path"
        }
        set out [open $path w]
        puts -nonewline $out $changed
        close $out
        lassign [extracted_judge $extracted_cases [extracted_log built_$case {}] tests/cases/currents_tia.spice \
            $folder] code output
        list $code [string match $pattern $output] [regexp -line {^drawn_share_max = } $output]
    } -result {1 1 0}
}

test extracted_currents-bad-usage "the script without arguments or signoff's variables fails" -body {
    lassign [run_in $extracted_folder [list env -u SIGNOFF_DIR tclsh $extracted_script]] code output
    list $code [string match {usage: tclsh scripts/extracted_currents.tcl *} $output]
} -result {1 1}

# The currents bench of benches/crossings.toml through signoff sim at typical, on the extracted
# TIA and on the schematic. A failed run leaves its figures out, so the cases below fail.
set signoff [expr {[info exists ::env(SIGNOFF)] ? $::env(SIGNOFF) : "signoff"}]
set extracted_runs {}
foreach {netlist option} {layout {} schematic --schematic} {
    set folder [file join $finrx::build_dir extracted_currents_sim_$netlist]
    puts "extracted_currents: $signoff sim benches/crossings.toml currents --corner typical $option"
    set code [catch {exec {*}$signoff sim benches/crossings.toml currents --corner typical {*}$option \
        --out $folder 2>@1} output]
    dict set extracted_runs $netlist [list $code $output [file join $folder spec currents typical]]
}

proc extracted_run {netlist} {
    lassign [dict get $::extracted_runs $netlist] code output run
    if {$code} {
        error "signoff sim of the currents bench on the $netlist failed: [finrx::exited $output]"
    }
    set in [open [file join $run command.log]]
    set printed [read $in]
    close $in
    list $run $printed
}

# The schematic's deck read by its devices' names, the check that the script stands beside
puts "extracted_currents: the currents bench by the schematic's names at typical"
lassign [tia_bench extracted_currents_names benches/tia_currents.sp {tt typ typ typ 1.5 27}] names_folder
set names_code [catch {exec tclsh scripts/drawn_currents.tcl [file join $names_folder run.log] \
    blocks/tia/tia.spice 2>@1} names_output]

# On the schematic, a mirror's m=3 and ng=4 give the same share by fingers as the whole device
# does by the schematic's names
test extracted_currents-schematic "the schematic's shares by geometry equal those by name" -body {
    lassign [extracted_run schematic] run printed
    set result [list $names_code]
    foreach cell {hbt_pair_tia rppd_array_tia_rf rppd_array_tia_rc rppd_array_tia_rref
            hv_mirror_tia_bias hv_mirror_tia_assist} {
        set by_geometry [extracted_figure $printed share_$cell]
        set by_name [extracted_figure $names_output share_$cell]
        lappend result [expr {abs($by_geometry / $by_name - 1) < 1e-5}]
    }
    lappend result [regexp -line {^extracted_currents: 51 devices of } $printed]
} -result {0 1 1 1 1 1 1 1}

# Every kit device of the extracted TIA maps, and each cell's share lies within 3 % of the
# schematic's. The output resistors carry no DC current and are left out.
test extracted_currents-layout "the extracted TIA at typical against its schematic" -body {
    lassign [extracted_run layout] run printed
    lassign [extracted_run schematic] - schematic
    set result [list [regexp -line {^extracted_currents: 104 devices of \S+cells.spice map } $printed]]
    foreach cell {hbt_pair_tia rppd_array_tia_rf rppd_array_tia_rc rppd_array_tia_rref
            hv_mirror_tia_bias hv_mirror_tia_assist} {
        set layout [extracted_figure $printed share_$cell]
        set reference [extracted_figure $schematic share_$cell]
        lappend result [expr {abs($layout / $reference - 1) < 0.03}]
    }
    lappend result [expr {[extracted_figure $printed drawn_share_max] < 1}]
} -result {1 1 1 1 1 1 1 1}

# ngspice echoes the older value of a vector whose let failed, so no two probes may share one
test extracted_currents-deck "every probe of the written deck has a vector of its own" -body {
    lassign [extracted_run layout] run
    set in [open [file join $run currents.sp]]
    set text [read $in]
    close $in
    set vectors {}
    set echoed 0
    foreach {line vector path used} [regexp -all -inline -line \
            {^let (\S+) = @\S+\necho "current (\S+) = \$&(\S+)"$} $text] {
        lappend vectors $vector
        incr echoed [expr {$used eq $vector}]
    }
    list [llength $vectors] [llength [lsort -unique $vectors]] $echoed
} -result {95 95 95}

# The extracted netlist's own devices: an input unit just past and just inside 0.225 mA, and one
# transistor whose width no cell draws
proc extracted_unit {netlist} {
    set in [open $netlist]
    set text [read $in]
    close $in
    if {![regexp -line {^(X[0-9]+) ca IN VSS VSS npn13g2 nx=1$} $text -> unit]} {
        error "$netlist holds no input unit on ca and IN"
    }
    string tolower $unit
}

foreach {case amperes expected} {
    past    225.3e-6    1
    inside  224.7e-6    0
} {
    test extracted_currents-tia-unit-$case "an input unit of the extracted TIA at $amperes A" -body {
        lassign [extracted_run layout] run
        set unit [extracted_unit [file join $run cells.spice]]
        set in [open [file join $run currents.log]]
        set text [regsub -line "^current $unit = .*\$" [read $in] "current $unit = $amperes"]
        close $in
        set log [file join $finrx::build_dir extracted_currents_tia_$case.log]
        set out [open $log w]
        puts -nonewline $out $text
        close $out
        lassign [run_in . [list tclsh $extracted_script [file join $run cells.spice] $log]] code output
        set share [extracted_figure $output share_hbt_pair_tia]
        list $code [expr {$share > 1}] [expr {abs($share - $amperes / 225e-6) < 1e-9}] \
            [regexp -line "^extracted_currents: hbt_pair_tia carries 0\\.22\\d+ mA per finger in $unit, " $output]
    } -result [list 0 $expected 1 1]
}

test extracted_currents-tia-unmapped "a mirror finger of the extracted TIA 4.1 um wide" -body {
    lassign [extracted_run layout] run
    set netlist [file join $run cells.spice]
    set in [open $netlist]
    set text [read $in]
    close $in
    if {![regexp -line {^(X[0-9]+) (.* sg13_hv_pmos .*) w=4u (.*)$} $text line device front back]} {
        error "$netlist holds no sg13_hv_pmos 4 um wide"
    }
    set changed [extracted_netlist tia_unmapped [list $line "$device $front w=4.1u $back"] $netlist]
    lassign [run_in . [list tclsh $extracted_script $changed [file join $run currents.log]]] code output
    list $code [string match "*1 devices of * match no device * [string tolower $device] (sg13_hv_pmos w=4.1 l=0.5)*" \
        $output]
} -result {1 1}
