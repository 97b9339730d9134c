# Wire check tests

source [file join tests cases wire_cases.tcl]

proc worst_of {result} {
    set worst [dict get $result worst]
    list [dict get $worst what] [format %.4f [dict get $worst current]] [dict get $result verdict]
}

# Just inside and just past each kind of rating: the emitter current of one unit runs
# through a strap, and every other wire it meets is wider

foreach {case layer width emitter expected} {
    density_in   metal2 0.5  0.999 {{metal2 0.500 um wide} 0.9990 pass}
    density_past metal2 0.5  1.001 {{metal2 0.500 um wide} 1.0010 fail}
    narrow_in    metal2 0.25 0.599 {{metal2 0.250 um wide} 0.5990 pass}
    narrow_past  metal2 0.25 0.601 {{metal2 0.250 um wide} 0.6010 fail}
    metal1_past  metal1 0.4  0.401 {{metal1 0.400 um wide} 0.4010 fail}
    via_in       metal3 1.0  0.399 {{via2 cut} 0.3990 pass}
    via_past     metal3 1.0  0.401 {{via2 cut} 0.4010 fail}
    metal4_in    metal4 0.25 0.599 {{metal4 0.250 um wide} 0.5990 pass}
    metal4_past  metal4 0.25 0.601 {{metal4 0.250 um wide} 0.6010 fail}
} {
    test wires-limit-$case "$width um of $layer at $emitter mA" -body {
        strap_case t_wire_$case [list [list 0 $layer $width 6]]
        worst_of [finrx::wires::check t_wire_$case [collector_for $emitter]]
    } -result $expected
}

# The worst section is found whichever unit holds it, and whichever is drawn first

foreach {case units side} {
    left_worse  {{0 metal2 0.5 -6} {20 metal2 0.8 6}} left
    right_worse {{0 metal2 0.8 -6} {20 metal2 0.5 6}} right
    drawn_first {{20 metal2 0.5 6} {0 metal2 0.8 -6}} right
} {
    test wires-worst-$case "the narrower of two straps is the worst, $side" -body {
        strap_case t_wire_$case $units
        set worst [dict get [finrx::wires::check t_wire_$case 0.5] worst]
        set x [lindex [dict get $worst rect] 0]
        list [dict get $worst what] [expr {$x < 0 ? "left" : $x > 20 ? "right" : "between"}]
    } -result [list {metal2 0.500 um wide} $side]
}

# Hand calculation: a 40 um strap of Metal2, 0.5 um wide, from the emitter pad to its port.
# The emitter sees the strap up to the port, 39.6 um at 88 mOhm a square, and the kit's eight
# Via1 cuts of 9 Ohm in parallel. The pad and the emitter's own Metal1 add a few per cent.
test wires-hand-drop "the emitter drop of a long strap follows its sheet and cut resistance" -body {
    strap_case t_wire_drop {{0 metal2 0.5 40}}
    set emitter 0.5
    set result [finrx::wires::check t_wire_drop [collector_for $emitter]]
    set hand [expr {$emitter * (0.088 * 39.6 / 0.5 + 9.0 / 8)}]
    set drop [dict get $result drops emitter_mv]
    list [format %.2f $hand] [expr {abs($drop - $hand) / $hand < 0.05}]
} -result {4.05 1}

# Hand calculation on the TIA's pair: the two return ports share the emitter current of
# eight units, and one port alone carries all of it
test wires-hand-return "the emitter return ports carry half of 1.204 mA each, or all of it alone" -body {
    finrx::hbt_pair t_wire_return -units 4 -emitter VSS
    set currents [dict get [finrx::wires::check t_wire_return 0.15] port_currents]
    set total [expr {8 * 0.15 * (1 + 1.0 / $finrx::rating::beta_min)}]
    set both [lmap port [dict get $currents "all ports"] {
        if {[lindex $port 0] ne "VSS"} continue
        expr {abs([lindex $port 2] - $total / 2) / ($total / 2) < 0.05}
    }]
    set alone [lmap scenario [lrange [dict keys $currents] 1 end] {
        set port [lsearch -inline -index 0 [dict get $currents $scenario] VSS]
        format %.3f [lindex $port 2]
    }]
    list $both $alone
} -result {{1 1} {1.204 1.204}}

# Inputs that the check cannot take

test wires-no-cell "a cell that is not loaded stops the check" -body {
    list [catch {finrx::wires::check t_wire_nothing 0.1} message] $message
} -result {1 {finrx: no cell 't_wire_nothing' is loaded}}

test wires-no-unit "a cell without kit units stops the check" -body {
    finrx::forget t_wire_empty
    load t_wire_empty -silent
    finrx::rect metal2 0 0 5 0.5
    finrx::pin E metal2 0 0 0.4 0.5 1
    list [catch {finrx::wires::check t_wire_empty 0.1} message] $message
} -result {1 {finrx: t_wire_empty holds no npn13G2}}

test wires-no-port "an emitter that reaches no port stops the check" -body {
    strap_case t_wire_open {{0 metal2 0.5 6}}
    load t_wire_open -silent
    box [finrx::fmt 6.5] [finrx::fmt -0.25] [finrx::fmt 6.925] [finrx::fmt 0.25]
    select area labels
    delete
    select clear
    list [catch {finrx::wires::check t_wire_open 0.1} message] $message
} -result {1 {finrx: terminal E of unit Q1 in t_wire_open reaches no port}}

test wires-no-ngspice "a missing simulator stops the check" -body {
    strap_case t_wire_tool {{0 metal2 0.5 6}}
    set saved $finrx::wires::ngspice
    set finrx::wires::ngspice nokit-ngspice
    set code [catch {finrx::wires::check t_wire_tool 0.1} message]
    set finrx::wires::ngspice $saved
    list $code [string match {finrx: ngspice failed on *} $message]
} -result {1 1}

foreach {case script pattern} {
    garbled garbled_ngspice.sh {finrx: cannot read the value 'not-a-number' of *}
    silent  silent_ngspice.sh  {finrx: ngspice wrote no *scenario0.raw}
} {
    test wires-$case-output "a $case simulator output stops the check" -body {
        strap_case t_wire_$case {{0 metal2 0.5 6}}
        set saved $finrx::wires::ngspice
        set finrx::wires::ngspice [list sh [file join [pwd] tests cases $script]]
        set code [catch {finrx::wires::check t_wire_$case 0.1} message]
        set finrx::wires::ngspice $saved
        list $code [string match $pattern $message]
    } -result {1 1}
}
