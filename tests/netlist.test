# SPICE netlist reader, scripts/netlist.tcl

source [file join scripts report.tcl]
source [file join scripts netlist.tcl]

proc netlist_case {name} {
    file join tests cases $name
}

# Each device of a walk as {path model nodes nets line}, and the wires
proc netlist_walk {case prefix {top ""}} {
    set path [netlist_case $case]
    lassign [netlist::walk [netlist::read $path] $path tia $prefix $top] devices wires
    list [lmap device $devices {
        dict with device {}
        list $path $model $nodes $nets $line
    }] $wires
}

# Statements with their first line's number
test netlist-lines "a continued line is joined and keeps its first line's number" -body {
    set path [netlist_case netlist_hierarchical.spice]
    lrange [netlist::lines [file_text $path "the case"] $path] 5 7
} -result {{8 {XR1 R1 N1 VSS rppd w=1.0u l=3.70u}} {9 {XR2 N1 R2 VSS rppd w=1.0u  l=3.70u}}\
    {11 {XRD1 VSS VSS VSS rppd w=1.0u l=3.70u}}}

test netlist-comments "comment lines and comments after a semicolon are dropped" -body {
    set subcircuits [netlist::read tests/cases/currents_extracted.spice]
    set elements [dict get $subcircuits tia elements]
    list [llength $elements] [lindex $elements end] [lindex $elements 13 1]
} -result {25 {28 {c1 outp outn 0.3f} {C1 OUTP OUTN 0.3f}}\
    {x13 outn__e in__j vss__k vss__l sg13_hv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0}}

test netlist-subcircuits "each subcircuit with its line and ports, which end at the first parameter" -body {
    set subcircuits [netlist::read [netlist_case netlist_hierarchical.spice]]
    lmap name [dict keys $subcircuits] {
        list $name [dict get $subcircuits $name line] [dict get $subcircuits $name ports] \
            [llength [dict get $subcircuits $name elements]]
    }
} -result {{pair 2 {c b vss} 2} {load 7 {r1 r2 vss} 3} {tia 14 {in din outp outn vdd vss} 5}}

# Instances
test netlist-instance "an instance's name, nodes, model and parameters" -body {
    netlist::instance {xqa c b vss vss npn13g2 nx=1 le=0.9u} case 3
} -result {xqa {c b vss vss} npn13g2 {nx 1 le 0.9u}}

foreach {case words pattern} {
    node_last   {x1 a nx=1 b npn13g2}       {case line 3: 'x1 a nx=1 b npn13g2' gives a node after its parameters}
    no_value    {x1 a b c rppd w= l=1u}     {case line 3: cannot read the parameter 'w=' of 'x1 a b c rppd w= l=1u'}
    two_equals  {x1 a b c rppd w=1u=2u}     {case line 3: cannot read the parameter 'w=1u=2u' of 'x1 a b c rppd w=1u=2u'}
    no_node     {x1 rppd w=1u}              {case line 3: cannot read the instance 'x1 rppd w=1u'}
} {
    test netlist-instance-$case "an instance with $case fails" -body {
        netlist::instance $words case 3
    } -returnCodes error -result $pattern
}

# Numbers with scale factors
test netlist-value "SPICE numbers with every scale factor, in either case" -body {
    lmap text {1 -2.5 .5 1e3 1.5E-2 3f 3p 3n 3u 3m 3M 3k 3meg 3MEG 3g 3t 2.2e-3u} {
        format %.6g [netlist::value $text]
    }
} -result {1 -2.5 0.5 1000 0.015 3e-15 3e-12 3e-09 3e-06 0.003 0.003 3000 3e+06 3e+06 3e+09 3e+12 2.2e-09}

foreach {case text} {suffix 1uu nan nan empty {} scale u exponent 1e mil 3mil} {
    test netlist-value-$case "'$text' is no number" -body {
        netlist::value $text
    } -returnCodes error -result "cannot read '$text' as a number"
}

test netlist-net "a piece belongs to the net before its double underscore" -body {
    lmap node {vss__label2xt92 net_9_41_n6_71__a_1882_n1342t0 ca in __x} {netlist::net $node}
} -result {vss net_9_41_n6_71 ca in __x}

# Two levels of cells placed as XDUT, a continued line, dummies on VSS, a mirror and a capacitor
test netlist-walk-hierarchical "a hierarchical netlist's devices by their paths and top-level nodes" -body {
    netlist_walk netlist_hierarchical.spice xdut {in din outp outn vdd 0}
} -result {{{xdut.xq.xqa npn13g2 {xdut.ca in 0 0} {xdut.ca in 0 0} 3}\
    {xdut.xq.xqd npn13g2 {0 0 0 0} {0 0 0 0} 4}\
    {xdut.xrf.xr1 rppd {xdut.ca xdut.xrf.n1 0} {xdut.ca xdut.xrf.n1 0} 8}\
    {xdut.xrf.xr2 rppd {xdut.xrf.n1 in 0} {xdut.xrf.n1 in 0} 9}\
    {xdut.xrf.xrd1 rppd {0 0 0} {0 0 0} 11}\
    {xdut.xrc.xr1 rppd {vdd xdut.xrc.n1 0} {vdd xdut.xrc.n1 0} 8}\
    {xdut.xrc.xr2 rppd {xdut.xrc.n1 xdut.ca 0} {xdut.xrc.n1 xdut.ca 0} 9}\
    {xdut.xrc.xrd1 rppd {0 0 0} {0 0 0} 11}\
    {xdut.xm sg13_hv_pmos {xdut.ca vdd vdd vdd} {xdut.ca vdd vdd vdd} 18}\
    {xdut.xc cap_cmim {outn 0} {outn 0} 19}} {}}

# Pieces NET__suffix of inner nets and of ports, wire resistors and a capacitor
test netlist-walk-extracted "a flat extracted netlist's devices on the pieces of their nets" -body {
    netlist_walk netlist_extracted.spice xdut {in din outp outn vdd 0}
} -result {{{xdut.x0 rppd {xdut.ca__label1xt0 xdut.net_1_2 xdut.vss__label2xt0} {xdut.ca xdut.net_1_2 0} 3}\
    {xdut.x1 rppd {xdut.net_1_2__a_5_6t0 xdut.in__label3xt0 xdut.vss__label2xt1} {xdut.net_1_2 in 0} 4}\
    {xdut.x2 rppd {xdut.vss__label2xt2 xdut.vss__label2xt3 xdut.vss__label2xt4} {0 0 0} 5}\
    {xdut.x3 npn13g2 {xdut.ca in 0 0} {xdut.ca in 0 0} 6}\
    {xdut.x4 npn13g2 {0 0 0 0} {0 0 0 0} 7}\
    {xdut.x5 rppd {xdut.ca__label1xt1 outp xdut.vss__label2xt5} {xdut.ca outp 0} 8}}\
    {r.xdut.rw0 r.xdut.rw1 r.xdut.rw2 r.xdut.rfloat0}}

test netlist-walk-top "a walk as the top level keeps the names of the ports" -body {
    lassign [netlist_walk netlist_extracted.spice ""] devices wires
    list [lindex $devices 1] [lindex $devices 3] $wires
} -result {{x1 rppd {net_1_2__a_5_6t0 in__label3xt0 vss__label2xt1} {net_1_2 in vss} 4}\
    {x3 npn13g2 {ca in vss vss} {ca in vss vss} 6} {r.rw0 r.rw1 r.rw2 r.rfloat0}}

test netlist-walk-parameters "a device keeps its parameters" -body {
    set path [netlist_case netlist_hierarchical.spice]
    lassign [netlist::walk [netlist::read $path] $path tia ""] devices
    lmap index {0 3 8} {dict get [lindex $devices $index] parameters}
} -result {{nx 1 le 0.9u we 0.07u} {w 1.0u l 3.70u} {w 4u l 0.5u ng 4}}

# Netlists that cannot be read, each named with its line
foreach {case pattern} {
    netlist_missing.spice       {cannot read the netlist tests/cases/netlist_missing.spice: *}
    netlist_garbled.spice       {tests/cases/netlist_garbled.spice line 4: cannot read '%%% ca IN', which is no instance, resistor or capacitor}
    netlist_unclosed.spice      {tests/cases/netlist_unclosed.spice line 2 opens .subckt tia, which no .ends closes}
    netlist_nested.spice        {tests/cases/netlist_nested.spice line 4 opens a subcircuit inside .subckt tia}
    netlist_outside.spice       {tests/cases/netlist_outside.spice line 5: 'X2 OUTN IN VSS VSS npn13g2' stands outside every subcircuit}
    netlist_continuation.spice  {tests/cases/netlist_continuation.spice line 2 continues no line}
    netlist_no_tia.spice        {the netlist tests/cases/netlist_no_tia.spice holds no .subckt tia}
    netlist_recursive.spice     {tests/cases/netlist_recursive.spice line 9: xs places stage inside itself}
    netlist_parameter_first.spice {tests/cases/netlist_parameter_first.spice line 3: 'x1 outp in nx=1 vss vss npn13g2' gives a node after its parameters}
    netlist_ends_unopened.spice {tests/cases/netlist_ends_unopened.spice line 5 closes no subcircuit}
    netlist_ends_other.spice    {tests/cases/netlist_ends_other.spice line 4 closes .subckt load inside .subckt tia}
    netlist_dot_inside.spice    {tests/cases/netlist_dot_inside.spice line 3: '.param unit=1' inside .subckt tia}
    netlist_twice.spice         {tests/cases/netlist_twice.spice line 5 opens .subckt tia a second time}
} {
    test netlist-bad-$case "the netlist $case fails" -body {
        netlist_walk $case xdut {in outp outn vdd 0}
    } -returnCodes error -match glob -result $pattern
}

test netlist-bad-ports "a subcircuit placed on other nodes than its ports fails" -body {
    netlist_walk netlist_hierarchical.spice xdut {in out vdd 0}
} -returnCodes error -result {tests/cases/netlist_hierarchical.spice line 14: tia has the ports in din outp outn vdd vss, but is placed on in out vdd 0}

# Subcircuits that the walk refuses, one fault each, and one copy of a cell, which it reads
foreach {cell pattern} {
    one_copy        {}
    copies          {line 11: xu places unit with m=2, and a path below it names no single device}
    copies_garbled  {line 15: xu places unit with m=two, which is not a number}
    unknown         {line 19: xr places rhigh, which is neither a subcircuit of the netlist nor a kit device that the reader knows}
    terminals       {line 23: xr places the kit's rppd, which has 3 terminals, on 2 nodes}
    ports           {line 27: xu places unit, which has 3 ports, on 2 nodes}
    resistor        {line 31: cannot read the resistor 'R1 A B'}
    capacitor       {line 35: cannot read the capacitor 'C1 A B'}
    parameter       {line 39: cannot read the parameter 'w=' of 'xr a b vss rppd w= l=3.7u'}
    short           {line 43: cannot read the instance 'xr rppd'}
    itself          {line 47: xi places itself inside itself}
} {
    test netlist-walk-$cell "the walk of the subcircuit $cell" -body {
        set path [netlist_case netlist_walk_faults.spice]
        set code [catch {netlist::walk [netlist::read $path] $path $cell x1} result]
        if {!$code} {
            set result [lmap device [lindex $result 0] {dict get $device path}]
        }
        list $code $result
    } -result [expr {$pattern eq "" ? {0 x1.xu.xq} : [list 1 "tests/cases/netlist_walk_faults.spice $pattern"]}]
}

# The extracted currents bench's case with one fault each
set netlist_inner "* inner\n.subckt inner A B VSS\nX0 A B VSS rppd l=3.7u w=1u\n.ends inner\n"
foreach {case replacements pattern} {
    model       {{X2 VSS__c VSS__d VSS__e rppd} {X2 VSS__c VSS__d VSS__e rhigh}}
        {* line 5: x2 places rhigh, which is neither a subcircuit of the netlist nor a kit device that the reader knows}
    element     {{C0 IN VSS 2.1f} {D0 IN VSS dantenna l=0.78u w=0.78u}}
        {* line 27: cannot read 'D0 IN VSS dantenna l=0.78u w=0.78u', which is no instance, resistor or capacitor}
    copies      {{X0 VDD__a n1 VSS__a rppd l=3.7u w=1u postsim=1} {X0 VDD__a n1 VSS__a inner m=2}}
        {* line 7: x0 places inner with m=2, and a path below it names no single device}
    no_tia      {{.subckt tia IN} {.subckt other IN} {.ends tia} {.ends other}}
        {the netlist * holds no .subckt tia}
    unclosed    {{.ends tia} {}}
        {* line 2 opens .subckt tia, which no .ends closes}
} {
    test netlist-currents-$case "the currents bench's extracted case with $case fails" -body {
        if {$case eq "copies"} {
            lappend replacements "* tia of" "$netlist_inner* tia of"
        }
        set source tests/cases/currents_extracted.spice
        set text [file_text $source "the case"]
        set changed [string map $replacements $text]
        if {$changed eq $text} {
            error "none of the replacements applies to $source"
        }
        set path [file join $finrx::build_dir netlist_currents_$case.spice]
        write_lines $path [list $changed]
        netlist::walk [netlist::read $path] $path tia ""
    } -returnCodes error -match glob -result $pattern
}
