# Tests of the guard-ring check on drawn and damaged rings

source [file join tests cases ring_cases.tcl]

proc ringed {name args} {
    finrx::hbt_pair $name {*}$args -ring 1
    return $name
}

proc ring_problems {cell} {
    dict get [finrx::ring::check $cell] problems
}

# Problems of a damaged ring, as their number and their distinct texts without unit and place
proc ring_causes {cell} {
    set problems [ring_problems $cell]
    list [llength $problems] [lsort -unique [lmap problem $problems {regsub { \S+ at .*$} $problem ""}]]
}

# Clean rings

foreach {case arguments units} {
    u1      {-units 1}                  4
    u2      {-units 2}                  6
    u4      {-units 4}                  10
    u4_vss  {-units 4 -emitter VSS}     10
} {
    test ring_check-clean-$case "the ring of $arguments closes around every unit" -body {
        set result [finrx::ring::check [ringed t_ring_$case {*}$arguments]]
        list [dict get $result hbts] [dict get $result read pieces] [dict get $result problems]
    } -result [list $units 1 {}]
}

# One side deleted, on each size

foreach {case arguments units} {
    u1      {-units 1}                  4
    u2      {-units 2}                  6
    u4      {-units 4}                  10
    u4_vss  {-units 4 -emitter VSS}     10
} {
    foreach side {lower upper left right} {
        test ring_check-open-$case-$side "$arguments with the $side side deleted is open" -body {
            set cell [ringed t_open_${case}_$side {*}$arguments]
            delete_side $cell $side
            ring_causes $cell
        } -result [list $units {{the ring is open: the flood from the cell's edge reaches npn13G2}}]
    }
}

test ring_check-open-place "an open ring names the units that the flood reaches" -body {
    set cell [ringed t_open_place -units 1]
    delete_side $cell right
    lindex [ring_problems $cell] 0
} -result {the ring is open: the flood from the cell's edge reaches npn13G2 QD1 at -3.280 -3.260}

# Narrow openings and narrow necks, at the 5 nm grid

test ring_check-gap "a gap of 5 nm across the lower side opens the ring" -body {
    set cell [ringed t_gap -units 2]
    cut_lower_side $cell 0.005
    ring_causes $cell
} -result {6 {{the ring is open: the flood from the cell's edge reaches npn13G2}}}

test ring_check-neck "a neck of 5 nm left of the lower side keeps the ring closed" -body {
    set cell [ringed t_neck -units 2]
    cut_lower_side $cell 0.18 0.005
    ring_problems $cell
} -result {}

test ring_check-corner "sides that touch only at a corner leave the ring open" -body {
    set cell [ringed t_corner -units 2]
    cut_corner $cell
    ring_causes $cell
} -result {6 {{the ring is open: the flood from the cell's edge reaches npn13G2}}}

test ring_check-nwell "a side under NWell is no substrate tap and leaves the ring open" -body {
    set cell [ringed t_nwell -units 1]
    nwell_side $cell upper
    ring_causes $cell
} -result {4 {{the ring is open: the flood from the cell's edge reaches npn13G2}}}

# No ring

test ring_check-removed "a pair without its ring, with only the kit's own loops, has no ring" -body {
    finrx::hbt_pair t_ringless -units 4
    ring_problems t_ringless
} -result {{no ring: no substrate tap outside the guarded areas carries Cont and Metal1 on VSS}}

test ring_check-untied "a ring on no VSS port is no ring" -body {
    set cell [ringed t_untied -units 1]
    untie_ring $cell
    ring_problems $cell
} -result {{no ring: no substrate tap outside the guarded areas carries Cont and Metal1 on VSS}}

test ring_check-uncontacted "a ring of tap and Metal1 without contacts is no ring" -body {
    set cell [ringed t_uncontacted -units 1]
    uncontact_ring $cell
    ring_problems $cell
} -result {{no ring: no substrate tap outside the guarded areas carries Cont and Metal1 on VSS}}

# Units outside, none, or not the kit's

test ring_check-outside "a unit moved outside the ring fails" -body {
    set cell [ringed t_outside -units 1]
    move_unit $cell QD2 12.0
    ring_problems $cell
} -result {{npn13G2 QD2 at 26.120 -3.260 lies outside the ring}}

test ring_check-no-hbt "a ring with no npn13G2 inside fails" -body {
    finrx::guard_ring t_ring_empty -inner {0 0 10 5}
    list [dict get [finrx::ring::check t_ring_empty] hbts] [ring_problems t_ring_empty]
} -result {0 {{no npn13G2 in t_ring_empty}}}

test ring_check-stray-emitter "an emitter window in no kit cell fails" -body {
    set cell [ringed t_stray -units 1]
    stray_emitter $cell
    set problems [ring_problems $cell]
    list [llength $problems] [string match {an emitter window at * lies in no npn13G2 cell*} [lindex $problems 0]]
} -result {1 1}

# A ring alone

test ring_check-alone "a ring cell closes around its inner box" -body {
    dict get [finrx::ring::check_alone t_ring_empty {0 0 10 5}] problems
} -result {}

# By hand: the centre line is 10.3 um by 5.3 um, so the lower and upper sides take 31 contacts at
# 0.34 um and the left and right sides 16 less their corners, 90 in all. The raster edges, as
# read from the pSD that Magic gave this cell, are the tap's four in each direction, the inner
# edges of pSD 0.03 um inside the ring and the two of the frame, eight in all. Magic's CIF of a
# cell just drawn stops at its outline, so the pSD beyond the tap's outer edge is not seen until
# the cell is read back from GDS.
test ring_check-alone-read "the ring check reads the contacts and raster of a ring cell" -body {
    set read [dict get [finrx::ring::check_alone t_ring_empty {0 0 10 5}] read]
    list [dict get $read contacts] [dict get $read nx] [dict get $read ny] [dict get $read pieces]
} -result {90 7 7 1}

test ring_check-alone-open "a ring cell with a side deleted is open around its inner box" -body {
    finrx::guard_ring t_ring_open -inner {0 0 10 5}
    erase_area t_ring_open {10 0 10.3 5}
    dict get [finrx::ring::check_alone t_ring_open {0 0 10 5}] problems
} -result {{the ring is open: the flood from the cell's edge reaches inner box at 0.000 0.000}}

test ring_check-alone-beside "a ring cell does not guard a box beside it" -body {
    dict get [finrx::ring::check_alone t_ring_empty {20 0 25 5}] problems
} -result {{inner box at 20.000 0.000 lies outside the ring}}

# Hierarchy

test ring_check-nested "a ringed pair placed in a parent is read through the hierarchy" -body {
    set cell [ringed t_nested_pair -units 1]
    lassign [finrx::outline $cell] x1 y1
    finrx::forget t_nested
    load t_nested -silent
    finrx::place $cell 10 20 P1
    finrx::pin VSS metal1 [expr {$x1 + 10}] [expr {$y1 + 20}] [expr {$x1 + 10.3}] [expr {$y1 + 20.3}] 1
    set result [finrx::ring::check t_nested]
    list [dict get $result hbts] [dict get $result problems]
} -result {4 {}}

test ring_check-composed "a guard_ring cell placed around a bare pair closes" -body {
    finrx::hbt_pair t_composed_pair -units 1
    finrx::guard_ring t_composed_ring -inner {-3.36 -3.34 20.76 3.79}
    finrx::forget t_composed
    load t_composed -silent
    finrx::place t_composed_pair 0 0 P1
    finrx::place t_composed_ring 0 0 R1
    finrx::pin VSS metal1 -3.66 -3.64 -3.36 -3.34 1
    set result [finrx::ring::check t_composed]
    list [dict get $result hbts] [dict get $result problems]
} -result {4 {}}

test ring_check-nested-turned "a unit turned upside down inside a subcell is placed by its orientation" -body {
    finrx::hbt_pair t_turned_pair -units 1 -ring 1
    load t_turned_pair -silent
    select cell QA1
    upsidedown
    select clear
    lassign [finrx::outline t_turned_pair] x1 y1
    finrx::forget t_turned
    load t_turned -silent
    finrx::place t_turned_pair 0 0 P1
    finrx::pin VSS metal1 $x1 $y1 [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] 1
    set result [finrx::ring::check t_turned]
    list [dict get $result hbts] [dict get $result problems]
} -result {4 {}}

# Turned and mirrored uses. A parent holds one cell at 0 0 in one of Magic's orientations and
# labels VSS on Metal1 at the lower left corner of the use, which is a corner of the ring.

proc turned_parent {name cell orientation} {
    finrx::forget $name
    load $name -silent
    finrx::place $cell 0 0 P1 $orientation
    lassign [lindex [finrx::uses $name] 0 2] x1 y1
    finrx::rect metal1 $x1 $y1 [expr {$x1 + 0.3}] [expr {$y1 + 0.3}]
    finrx::pin VSS metal1 $x1 $y1 [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] 1
    return $name
}

set open_lower [ringed t_turn_open_lower -units 1]
delete_side $open_lower lower

foreach orientation {0 90 180 270 h v 90h 90v} {
    test ring_check-turn-$orientation "a ringed pair placed $orientation in a parent passes" -body {
        set result [finrx::ring::check [turned_parent t_turn_$orientation t_ring_u1 $orientation]]
        list [dict get $result hbts] [dict get $result read pieces] [dict get $result problems]
    } -result {4 1 {}}

    test ring_check-turn-open-$orientation "a ringed pair without its lower side placed $orientation is open" -body {
        ring_causes [turned_parent t_turn_open_$orientation $open_lower $orientation]
    } -result {4 {{the ring is open: the flood from the cell's edge reaches npn13G2}}}
}

test ring_check-turn-beside "an rppd_array mirrored and turned beside a ringed pair changes nothing" -body {
    finrx::rppd_array t_turn_rppd -w 0.5 -l 1.0
    set alone [finrx::ring::check [turned_parent t_turn_alone t_ring_u1 0]]
    set cell [turned_parent t_turn_beside t_ring_u1 0]
    finrx::place t_turn_rppd 30 0 R1 h
    finrx::place t_turn_rppd 30 20 R2 90
    set beside [finrx::ring::check $cell]
    list [lsort [lmap use [finrx::uses $cell] {lindex $use 3}]] [dict get $beside hbts] \
        [dict get $beside problems] [expr {[dict get $beside read pieces] == [dict get $alone read pieces]}]
} -result {{0 0h 90} 4 {} 1}

# Ties on the upper metals. The parent's only VSS label is on Metal4, led down to the lower left
# corner of the ring through a staircase of Via3, Via2 and Via1 cuts to its left.

proc metal4_tie {name} {
    finrx::forget $name
    load $name -silent
    finrx::place t_ring_u1 0 0 P1
    lassign [lindex [finrx::uses $name] 0 2] x1 y1
    set y [expr {$y1 + 0.15}]
    foreach {layer from to} {metal1 -1.25 0.3 metal2 -2.25 -0.75 metal3 -3.25 -1.75 metal4 -5.0 -2.75} {
        finrx::rect $layer [expr {$x1 + $from}] [expr {$y - 0.25}] [expr {$x1 + $to}] [expr {$y + 0.25}]
    }
    foreach via {via1 via2 via3} at {-1.0 -2.0 -3.0} {
        finrx::cut $via [expr {$x1 + $at}] $y
    }
    finrx::pin VSS metal4 [expr {$x1 - 5.0}] [expr {$y - 0.25}] [expr {$x1 - 4.5}] [expr {$y + 0.25}] 1
    return [expr {$x1 - 3.0}]
}

test ring_check-metal4 "a ring tied to VSS through Metal4 only closes" -body {
    metal4_tie t_tie_metal4
    set result [finrx::ring::check t_tie_metal4]
    list [dict get $result hbts] [dict get $result problems] \
        [lsort -unique [lmap port [dict get [finrx::drawn::model t_tie_metal4] ports] {dict get $port layer}]]
} -result {4 {} MET4}

test ring_check-metal4-no-via3 "the same ring without its Via3 is untied" -body {
    set x [metal4_tie t_tie_no_via3]
    lassign [lindex [finrx::uses t_tie_no_via3] 0 2] x1 y1
    box [finrx::fmt [expr {$x - 0.1}]] [finrx::fmt [expr {$y1 + 0.05}]] [finrx::fmt [expr {$x + 0.1}]] [finrx::fmt [expr {$y1 + 0.25}]]
    erase via3
    select clear
    ring_problems t_tie_no_via3
} -result {{no ring: no substrate tap outside the guarded areas carries Cont and Metal1 on VSS}}

# Stretches of ring without a contact. On a ring cell around 0 0 10 5 at the default pitch, the
# lower side's contacts lie at -0.1 um and every 0.34 um after it. The six contacts after the
# one at 1.6 um are taken off and one contact is drawn at a given distance right of it, so that
# the cuts are that distance less 0.16 um apart. The bound is 2 x 0.845 = 1.69 um between cuts.

proc sparse_ring {name offset} {
    finrx::guard_ring $name -inner {0 0 10 5}
    set window {1.7 -0.3 3.88 0}
    erase_area $name $window
    finrx::rect psd {*}$window
    finrx::rect metal1 {*}$window
    set x [expr {1.6 + $offset}]
    finrx::rect psc [expr {$x - 0.08}] -0.23 [expr {$x + 0.08}] -0.07
    select clear
    dict get [finrx::ring::check_alone $name {0 0 10 5}] problems
}

test ring_check-stretch-over "cuts 1.695 um apart leave a stretch of ring beyond the reach" -body {
    sparse_ring t_stretch_over 1.855
} -result {{the ring from 2.525 -0.300 to 2.530 0.000 lies more than 0.845 um from every contact}}

test ring_check-stretch-at "cuts 1.69 um apart keep the ring within the reach" -body {
    sparse_ring t_stretch_at 1.85
} -result {}

test ring_check-stretch-under "cuts 1.685 um apart keep the ring within the reach" -body {
    sparse_ring t_stretch_under 1.845
} -result {}

test ring_check-stretch-drawn "the planned contacts of the sparse ring are the drawn ones" -body {
    lsort -real [lmap rect [finrx::drawn::boxes t_stretch_over CONT] {
        lassign $rect x1 y1 x2 y2
        if {$y2 > 0} continue
        if {$x1 < 1.0 || $x2 > 4.5} continue
        format %.3f [expr {($x1 + $x2) / 2}]
    }]
} -result {1.260 1.600 3.455 3.980 4.320}

# A tap that runs on beyond its last contact, as a stub of the ring: the lower side is extended
# 1.0 um to the left without contacts. The nearest cut is that of the left side's lowest
# contact, whose square reaches from -0.23 um to -1.075 um, so the stub's last 0.225 um is
# reported.
test ring_check-stretch-stub "a tap that runs past the reach of its last contact is reported" -body {
    finrx::guard_ring t_stretch_stub -inner {0 0 10 5}
    load t_stretch_stub -silent
    finrx::rect psd -1.3 -0.3 -0.3 0
    finrx::rect metal1 -1.3 -0.3 -0.3 0
    select clear
    dict get [finrx::ring::check_alone t_stretch_stub {0 0 10 5}] problems
} -result {{the ring from -1.300 -0.300 to -1.075 0.000 lies more than 0.845 um from every contact}}

# The primitive at its bounds: pitch 0.925 um and width 0.92 um, on a box whose lower side leaves
# the largest remainder, 0.92 um, at its corners, and whose left and right sides are shorter than
# two pitches, so that they get no contact of their own
test ring_check-stretch-bound "a ring drawn at the bounds of pitch and width keeps the reach" -body {
    finrx::guard_ring t_stretch_bound -inner {0 0 1.85 0.925} -width 0.92 -pitch 0.925
    set points [finrx::ring::contacts {0 0 1.85 0.925} 0.92 0.925]
    list [llength $points] [dict get [finrx::ring::check_alone t_stretch_bound {0 0 1.85 0.925}] problems]
} -result {6 {}}

# Raster size, a count of cells

test ring_check-raster-largest "the raster of sixteen units a side stays within 1e6 cells" -body {
    set cell [ringed t_raster_u16 -units 16 -unit_current 0.096]
    set read [dict get [finrx::ring::check $cell] read]
    list [expr {[dict get $read cells] == [dict get $read nx] * [dict get $read ny]}] \
        [expr {[dict get $read cells] <= 1000000}] [dict get $read pieces]
} -result {1 1 1}

test ring_check-raster-limit "a raster one cell above its limit stops the check, one at it passes" -body {
    set cells [dict get [finrx::ring::check t_ring_u1] read cells]
    set saved $finrx::ring::raster_max
    set finrx::ring::raster_max [expr {$cells - 1}]
    set over [catch {finrx::ring::check t_ring_u1} message]
    set finrx::ring::raster_max $cells
    set at [catch {finrx::ring::check t_ring_u1}]
    set finrx::ring::raster_max $saved
    list $over [string match {finrx: the ring raster of t_ring_u1 would take * cells, above *} $message] $at
} -result {1 1 0}

# scripts/ring_check.tcl on built folders

proc run_ring_check {folder cells} {
    lassign [run_script ring_check.tcl ring-check $folder $cells] code lines
    list $code [lindex $lines end] [lsearch -all -inline -glob $lines {*FAILED*}]
}

set ringed_netlist "* t_y\n* drawn with finrx::hbt_pair t_y -units 1 -ring 1\n.subckt t_y A\n.ends t_y"

test ring_script-empty "a build without netlists fails the ring check" -body {
    run_ring_check [built_folder ring_empty {}] ""
} -result {1 {ring-check: no built netlist in build/netlist} {}}

test ring_script-no-ring "a build whose cells have no ring fails the ring check" -body {
    run_ring_check [built_folder ring_none {t_x "* t_x\n* drawn with finrx::hbt_pair t_x -units 1 -ring 0\n.subckt t_x A\n.ends t_x"}] ""
} -result {1 {ring-check: no built cell with a guard ring in build/netlist} {}}

test ring_script-unknown-cell "a cell named for the ring check without a netlist fails it" -body {
    run_ring_check [built_folder ring_named {}] nokit_cell
} -result {1 {ring-check: no built netlist for nokit_cell} {}}

test ring_script-no-call "a netlist that does not name its call fails the ring check" -body {
    run_ring_check [built_folder ring_nocall {t_x "* t_x\n.subckt t_x A\n.ends t_x"}] ""
} -result {1 {ring-check: build/netlist/t_x.spice does not say which call drew it} {}}

test ring_script-missing-layout "a ringed cell without its layout fails the ring check" -body {
    run_ring_check [built_folder ring_nogds [list t_y $ringed_netlist]] ""
} -result {1 {ring-check: no built layout build/gds/t_y.gds} {}}

test ring_script-garbled-layout "a layout that Magic cannot read fails the ring check" -body {
    set folder [built_folder ring_garbled [list t_y $ringed_netlist]]
    set out [open [file join $folder build gds t_y.gds] w]
    puts $out "not a GDS stream"
    close $out
    run_ring_check $folder ""
} -result {1 {ring-check: cannot read t_y from build/gds/t_y.gds} {}}

test ring_script-clean "a built ringed pair passes the ring check" -body {
    run_ring_check [built_folder ring_clean {} {t_ring_u1 t_ring_empty}] ""
} -result {0 {ring-check: 0 problems in 2 cells} {}}

test ring_script-open "a built pair with a side deleted fails the ring check" -body {
    set cell [ringed t_script_open -units 1]
    delete_side $cell lower
    lassign [run_ring_check [built_folder ring_open {} $cell] ""] code last failed
    list $code $last [llength $failed] [string match {ring-check: t_script_open FAILED, the ring is open:*} [lindex $failed 0]]
} -result {1 {ring-check: 4 problems in 1 cells} 4 1}

test ring_script-named-bare "a pair named for the ring check without a ring fails it" -body {
    finrx::hbt_pair t_script_bare -units 1
    run_ring_check [built_folder ring_bare {} t_script_bare] t_script_bare
} -result {1 {ring-check: 1 problems in 1 cells} {{ring-check: t_script_bare FAILED, no ring: no substrate tap outside the guarded areas carries Cont and Metal1 on VSS}}}

test ring_script-turned "a parent with a ringed pair placed 90h passes the ring check from its GDS" -body {
    set parent [turned_parent t_script_turned t_ring_u1 90h]
    set folder [built_folder ring_turned [list $parent \
        "* $parent\n* drawn with finrx::parent $parent\n.subckt $parent VSS\n.ends $parent"]]
    load $parent -silent
    gds write [file join $folder build gds $parent.gds]
    run_ring_check $folder ""
} -result {0 {ring-check: 0 problems in 1 cells} {}}

test ring_script-turned-open "the same parent around a pair without its lower side fails from its GDS" -body {
    set parent [turned_parent t_script_turned_open $open_lower 90h]
    set folder [built_folder ring_turned_open [list $parent \
        "* $parent\n* drawn with finrx::parent $parent\n.subckt $parent VSS\n.ends $parent"]]
    load $parent -silent
    gds write [file join $folder build gds $parent.gds]
    lassign [run_ring_check $folder ""] code last failed
    list $code $last [llength $failed]
} -result {1 {ring-check: 4 problems in 1 cells} 4}
