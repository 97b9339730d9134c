# Tests of parents placed from built cells

# Cases of tests/cases/parent_cases.tcl, run in a Magic that drew nothing before them, on
# copies of three built cells
set parent_build [file join $finrx::build_dir parent_cases]
file delete -force $parent_build
file mkdir [file join $parent_build gds] [file join $parent_build netlist]
foreach cell {rppd_array_least rppd_array_10k} {
    file copy [file join build gds $cell.gds] [file join $parent_build gds]
    file copy [file join build netlist $cell.spice] [file join $parent_build netlist]
}
set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
lassign [run_in [pwd] [list env FINRX_BUILD=$parent_build magic -dnull -noconsole -rcfile $rc \
    [file join tests cases parent_cases.tcl]]] parent_code parent_output
set parent_cases {}
foreach {line name result} [regexp -all -inline -line {^case (\S+): (.*)$} $parent_output] {
    dict set parent_cases $name $result
}

proc parent_case {name} {
    if {![dict exists $::parent_cases $name]} {
        return "no line for the case $name"
    }
    dict get $::parent_cases $name
}

test parent-cases-ran "the case script ran every case" -body {
    list $parent_code [lsort [dict keys $parent_cases]]
} -result {0 {left missing orientation parent place replaced session session_built view}}

test parent-place "a built cell is placed read-only, twice, and the scratch cell stays edited" -body {
    lassign [parent_case place] window uses source
    list $window $uses [file tail $source]
} -result {t_scratch {{XR1 rppd_array_least} {XR2 rppd_array_least}} rppd_array_least.gds}

test parent-orientation "an orientation that Magic does not take is refused" -body {
    parent_case orientation
} -result {error finrx: orientation must be one of 0, 90, 180, 270, h, v, 90h, 90v, got '45'}

test parent-missing "a cell without a built GDS is refused" -body {
    parent_case missing
} -match glob -result {error finrx: no built layout */parent_cases/gds/nokit_cell.gds for nokit_cell}

# Three 0.5 um bodies 0.18 um apart reach 1.86 um across, and a 0.5 um body with its heads
# 1.36 um up. The ring keeps 0.55 um from them, is 0.3 um wide and has 0.13 um of pSD beyond.
test parent-view "the outline and pins of a built cell, and the scratch cell stays edited" -body {
    parent_case view
} -result {t_scratch {-0.98 -0.98 2.84 2.34} {R1 R2 VSS}}

test parent-netlist "a parent's netlist defines a placed cell once, and its turned rppd keep pSD and EXTBlock" -body {
    parent_case parent
} -result {1 {resistors 9 problems {}}}

test parent-session "a parent refuses a use of a cell drawn in its session" -body {
    parent_case session
} -match glob -result {error finrx: t_session places XD of t_drawn, drawn in this Magic session;*}

test parent-session-built "place_built refuses a cell drawn in its session" -body {
    parent_case session_built
} -match glob -result {error finrx: t_drawn was drawn in this Magic session or read from another file*}

test parent-replaced "a read that replaces a generator's unit drawn in the session stops" -body {
    parent_case replaced
} -match glob -result {error finrx: reading */rppd_array_10k.gds replaced rppd_*, which this Magic session drew;*}

test parent-left "a refused parent leaves no cell" -body {
    parent_case left
} -result {0 0 0}

# The pair and loads of pair_load_u2, drawn in this session and placed in a parent written by
# Magic. The rppd are written a second time, without their pSD, and have no EXTBlock, so make
# check fails the parent.
test parent-in-session "a parent of cells drawn in its session fails make check" -body {
    finrx::hbt_pair t_session_pair -units 2 -emitter VSS -ring 1
    finrx::rppd_array t_session_load -w 1.0 -l 3.6 -segments 3 -current 0.5
    load t_session_parent -silent
    finrx::place t_session_pair 0 0 XQ
    finrx::place t_session_load -10.99 -2.79 XRA
    finrx::place t_session_load -19.17 -2.79 XRB
    set netlist "* t_session_parent\n* drawn with finrx::parent t_session_parent\n.subckt t_session_parent\n.ends t_session_parent"
    set folder [built_folder parent_in_session [dict create t_session_parent $netlist]]
    gds write [file join $folder build gds t_session_parent.gds]
    lassign [run_script check.tcl check $folder t_session_parent] code lines
    set causes [lsort -unique [lmap line $lines {
        if {![regexp {FAILED, the rppd resistor at \S+ \S+ (is not enclosed by \S+)} $line -> cause]} continue
        set cause
    }]]
    list $code $causes [lindex $lines end]
} -result {1 {{is not enclosed by EXTBlock} {is not enclosed by pSD}} {check: 20 problems in 1 cells}}

# Wires of a parent against their ratings, at and just past them
foreach {case layer width current code} {
    metal2_at       metal2  0.3     0.6     0
    metal2_over     metal2  0.3     0.601   1
    metal3_at       metal3  0.4     0.8     0
    metal3_over     metal3  0.4     0.801   1
    metal1_narrow   metal1  0.2     0.36    0
    metal1_over     metal1  0.2     0.361   1
    metal5_at       metal5  0.5     1.0     0
    metal5_over     metal5  0.5     1.001   1
    topmetal1_at    metal6  1.64    24.6    0
    topmetal1_over  metal6  1.64    24.601  1
    topmetal2_at    metal7  2.0     32.0    0
    topmetal2_over  metal7  2.0     32.001  1
} {
    test parent-wire-$case "a $width um $layer wire carrying $current mA" -body {
        load t_wires -silent
        set code [catch {finrx::wire $layer 0 0 5 $width $current} message]
        list $code [expr {$code ? [string match "*carries $current mA, above its rating*" $message] : 1}]
    } -result [list $code 1]
}

# Cut rows for the current, 0.4 mA a cut, 0.42 um apart
test parent-cuts "cuts for no current, a cut's rating and just over it" -body {
    load t_cuts -silent
    lmap current {0 0.4 0.401 0.8 0.801} {format %.2f [finrx::cuts via1 [expr {$current * 10}] 0 $current]}
} -result {0.20 0.20 0.62 0.62 1.04}

test parent-cuts-type "a row of contacts or of top vias is refused" -body {
    load t_cuts -silent
    lmap type {contact via5 via6 via4} {
        list [catch {finrx::cuts $type 0 0 0.1} message] [string match {finrx: type must be one of via1, via2, via3, via4*} $message]
    }
} -result {{1 1} {1 1} {1 1} {0 0}}
