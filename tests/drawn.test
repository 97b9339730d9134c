# Tests of reading drawn cells back

test drawn-no-cell "reading a cell that is not loaded stops" -body {
    list [catch {finrx::drawn::boxes t_drawn_nothing MET1} message] $message
} -result {1 {finrx: no cell 't_drawn_nothing' is loaded}}

test drawn-unknown-layer "reading an unknown layer stops" -body {
    finrx::hbt_pair t_read -units 1
    list [catch {finrx::drawn::boxes t_read METAL3} message] [string match {finrx: cannot read layer 'METAL3'*} $message]
} -result {1 1}

test drawn-boxes "the Via2 cuts of one unit a side are read in um" -body {
    lsort -real -index 1 [lmap rect [finrx::drawn::boxes t_read VIA2] {
        if {abs([lindex $rect 0] - 5.705) > 1e-6} continue
        set rect
    }]
} -result {{5.705 -2.995 5.895 -2.805} {5.705 1.605 5.895 1.795}}

test drawn-units "the kit units are found at their origins, along x" -body {
    lmap unit [finrx::drawn::units t_read] {format "%s %.2f %.2f %s" {*}$unit}
} -result {{QD1 0.00 0.00 0} {QA1 5.80 0.00 0} {QB1 11.60 0.00 0} {QD2 17.40 0.00 0}}

test drawn-labels "the ports of the top cell are read with their layers" -body {
    lsort [lmap label [finrx::drawn::labels t_read] {lrange $label 0 1}]
} -result {{BA MET3} {BB MET3} {CA MET3} {CB MET3} {E MET2} {E MET2} {VSS MET1}}

test drawn-label-layer "a label on no metal stops the reader" -body {
    finrx::hbt_pair t_read_poly -units 1
    load t_read_poly -silent
    finrx::rect poly 20 0 20.5 0.5
    label P c poly
    list [catch {finrx::drawn::labels t_read_poly} message] $message
} -result {1 {finrx: label P of t_read_poly is on poly, not on a metal}}

test drawn-label-metals "labels on every metal up to TopMetal2 are read" -body {
    finrx::forget t_read_metals
    load t_read_metals -silent
    set index 0
    foreach layer {metal1 metal2 metal3 metal4 metal5 metal6 metal7} {
        set x [expr {3.0 * $index}]
        finrx::rect $layer $x 0 [expr {$x + 2.0}] 2.0
        finrx::pin P$layer $layer $x 0 [expr {$x + 2.0}] 2.0 [incr index]
    }
    lsort [lmap label [finrx::drawn::labels t_read_metals] {lrange $label 0 1}]
} -result {{Pmetal1 MET1} {Pmetal2 MET2} {Pmetal3 MET3} {Pmetal4 MET4} {Pmetal5 MET5} {Pmetal6 MET6} {Pmetal7 MET7}}

test drawn-label-bare "a label with no metal under it stops the reader" -body {
    finrx::hbt_pair t_read_bare -units 1
    load t_read_bare -silent
    box [finrx::fmt 30] [finrx::fmt 0] [finrx::fmt 30.4] [finrx::fmt 0.4]
    label X c metal2
    list [catch {finrx::drawn::model t_read_bare} message] [string match {finrx: label X at * has no metal2 under it} $message]
} -result {1 1}

# Upside down, the unit's collector and base contacts lie under no wire that reaches a port
test drawn-turned-unit "a kit unit placed upside down is read with its terminals turned" -body {
    finrx::hbt_pair t_read_turned -units 1
    load t_read_turned -silent
    select cell QA1
    upsidedown
    select clear
    set unit [lindex [finrx::drawn::units t_read_turned] 1]
    set model [finrx::drawn::model t_read_turned]
    list [format "%s %.2f %.2f %s" {*}$unit] [catch {finrx::drawn::pair_order $model} message] $message
} -result {{QA1 5.80 0.45 180h} 1 {finrx: unit QA1 has its collector on '' and its base on ''}}

# The kit cell is symmetric about its centre line in x, so a unit flipped sideways keeps its
# terminals where they were
test drawn-sideways-units "a pair whose units are all flipped sideways reads as drawn" -body {
    finrx::hbt_pair t_read_sideways -units 2 -emitter VSS
    set before [finrx::wires::check t_read_sideways 0.15]
    load t_read_sideways -silent
    foreach unit [finrx::drawn::units t_read_sideways] {
        select cell [lindex $unit 0]
        sideways
        select clear
    }
    set units [finrx::drawn::units t_read_sideways]
    set model [finrx::drawn::model t_read_sideways]
    set after [finrx::wires::check t_read_sideways 0.15]
    list [lsort -unique [lmap unit $units {lindex $unit 3}]] [finrx::drawn::pair_order $model] \
        [expr {[dict get $after worst] eq [dict get $before worst]}] \
        [expr {[dict get $after drops] eq [dict get $before drops]}]
} -result {0h DABBAD 1 1}

# Transforms

test drawn-rotation "each of Magic's eight orientations maps the point 1 2" -body {
    lmap orientation {0 90 180 270 0h 90h 180h 270h} {
        lassign [finrx::drawn::rotation $orientation] xx xy yx yy
        list [expr {$xx * 1 + $xy * 2}] [expr {$yx * 1 + $yy * 2}]
    }
} -result {{1 2} {2 -1} {-1 -2} {-2 1} {-1 2} {-2 -1} {1 -2} {2 1}}

test drawn-rotation-bad "an orientation that Magic does not write stops" -body {
    list [catch {finrx::drawn::rotation 45h} message] $message
} -result {1 {finrx: cannot read the orientation '45h'}}

test drawn-compose "a use turned 90 inside a use flipped sideways and moved" -body {
    set inner [finrx::drawn::placement {0 0 2 1} {10 10 11 12} 90]
    set outer [finrx::drawn::placement {0 0 20 20} {100 0 120 20} 0h]
    set both [finrx::drawn::compose $outer $inner]
    list [finrx::drawn::apply $inner {0 0 1 1}] [finrx::drawn::apply $both {0 0 1 1}]
} -result {{10.0 11.0 11.0 12.0} {109.0 11.0 110.0 12.0}}

test drawn-nested-outlines "kit cells below a turned use of a turned use are placed" -body {
    finrx::forget t_read_inner
    load t_read_inner -silent
    finrx::place npn13G2 0 0 Q1
    finrx::forget t_read_outer
    load t_read_outer -silent
    finrx::place t_read_inner 0 0 I1 90
    finrx::forget t_read_top
    load t_read_top -silent
    finrx::place t_read_outer 20 0 O1 h
    lmap entry [finrx::drawn::kit_outlines t_read_top] {
        list [lindex $entry 0] [lmap value [lindex $entry 1] {format %.2f $value}]
    }
} -result {{{O1 I1 Q1} {16.29 -3.28 23.26 3.28}}}

# Labels without a pin shape, as KLayout writes a text, read from a GDS of tests/cases

set label_cases [file join $finrx::build_dir label_cases.gds]
exec [finrx::python] [file join tests cases label_cases.py] $label_cases
gds read $label_cases

# The text lies on a corner of four raster cells of the box, and the port takes all four
test drawn-text-metal1 "a text on Metal1 without a pin shape names the net under it" -body {
    set model [finrx::drawn::model t_text_m1]
    lmap port [dict get $model ports] {
        list [dict get $port name] [dict get $port layer] [llength [dict get $port cells]]
    }
} -result {{VSS MET1 4}}

test drawn-text-metal4 "a text on Metal4 without a pin shape names the net under it" -body {
    set model [finrx::drawn::model t_text_m4]
    lmap port [dict get $model ports] {list [dict get $port name] [dict get $port layer]}
} -result {{VDD MET4}}

test drawn-text-bare "a text with no metal under it stops the reader" -body {
    list [catch {finrx::drawn::model t_text_bare} message] \
        [string match {finrx: label X at * has no metal1 under it} $message]
} -result {1 1}

test drawn-text-corner "a text where two nets meet at a corner stops the reader" -body {
    list [catch {finrx::drawn::model t_text_corner} message] \
        [string match {finrx: label Y at * touches 2 nets of metal1} $message]
} -result {1 1}
