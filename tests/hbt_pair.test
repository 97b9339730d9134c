# hbt_pair tests

proc instances_of {name} {
    set result {}
    foreach line [split [netlist_of $name] \n] {
        if {[string match X* $line]} {
            lappend result [lrange $line 0 4]
        }
    }
    return $result
}


# Bad parameters stop with the parameter's name and leave no cell

foreach {case arguments pattern} {
    zero_units      {-units 0}          {*units must be from 1 to 16, got 0*}
    negative_units  {-units -2}         {*units must be from 1 to 16, got -2*}
    fraction_units  {-units 1.5}        {*units must be an integer, got '1.5'*}
    word_units      {-units four}       {*units must be an integer, got 'four'*}
    empty_units     {-units {}}         {*units must be an integer, got ''*}
    many_units      {-units 17}         {*units must be from 1 to 16, got 17*}
    zero_dummies    {-dummies 0}        {*dummies must be from 1 to 4, got 0*}
    many_dummies    {-dummies 5}        {*dummies must be from 1 to 4, got 5*}
    unknown_pattern {-pattern zigzag}   {*pattern must be one of abba, abab, got 'zigzag'*}
    unknown_emitter {-emitter GND}      {*emitter must be one of E, VSS, got 'GND'*}
    unknown_option  {-width 2}          {*unknown option '-width'*}
    odd_options     {-units}            {*options come in pairs*}
    zero_current    {-unit_current 0}   {*unit_current must be above 0 and at most 0.4, got 0*}
    negative_current {-unit_current -0.1} {*unit_current must be above 0 and at most 0.4, got -0.1*}
    word_current    {-unit_current high} {*unit_current must be a number, got 'high'*}
    over_via        {-unit_current 0.401 -units 1} {*unit_current must be above 0 and at most 0.4, got 0.401*}
    over_return     {-units 11}         {*emitter return would carry 3.311 mA at one end, above the 3.110 mA*}
    over_return_16  {-units 16 -unit_current 0.097} {*emitter return would carry 3.114 mA at one end*}
    close_tracks    {-track_gap 0.79}   {*track_gap must be at least 0.8 um, the space that the crossings were drawn for, got 0.79*}
    far_tracks      {-track_gap 2.01}   {*track_gap must be above 0 and at most 2.0, got 2.01*}
} {
    test hbt_pair-param-$case "hbt_pair refuses $arguments" -body {
        list [catch {finrx::hbt_pair bad_$case {*}$arguments} message] \
            [string match $pattern $message] [leaves_nothing bad_$case]
    } -result {1 1 1}
}

test hbt_pair-param-name "hbt_pair refuses a cell name that is no identifier" -body {
    list [catch {finrx::hbt_pair {bad name} -units 1} message] \
        [string match {*cell name must be*} $message]
} -result {1 1}

# Unit order

test hbt_pair-order-1 "one unit a side" -body {
    finrx::hbt::order abba 1
} -result AB

test hbt_pair-order-2 "two units a side, common centroid" -body {
    finrx::hbt::order abba 2
} -result ABBA

test hbt_pair-order-4 "four units a side, common centroid" -body {
    finrx::hbt::order abba 4
} -result ABBAABBA

test hbt_pair-order-abab "alternating order" -body {
    finrx::hbt::order abab 3
} -result ABABAB

# Reference netlist

test hbt_pair-netlist-ports "port order of the subcircuit" -body {
    finrx::hbt_pair t_pair2 -units 2
    regexp -inline -line {^\.subckt .*$} [netlist_of t_pair2]
} -result {{.subckt t_pair2 CA CB BA BB E VSS}}

test hbt_pair-netlist-units "two units a side give four active units and two dummies" -body {
    lsort [instances_of t_pair2]
} -result [lsort {
    {XQD1 VSS VSS VSS VSS}
    {XQA1 CA BA E VSS}
    {XQB1 CB BB E VSS}
    {XQB2 CB BB E VSS}
    {XQA2 CA BA E VSS}
    {XQD2 VSS VSS VSS VSS}
}]

test hbt_pair-netlist-order "netlist follows the row, dummy ABBA dummy" -body {
    lmap instance [instances_of t_pair2] {lindex $instance 0}
} -result {XQD1 XQA1 XQB1 XQB2 XQA2 XQD2}

test hbt_pair-netlist-no-m "every unit is its own instance, without m" -body {
    finrx::hbt_pair t_pair4 -units 4
    set text [netlist_of t_pair4]
    list [llength [instances_of t_pair4]] [regexp -nocase {\sm\s*=} $text] \
        [regexp -all {le=0.9u we=0.07u} $text]
} -result {10 0 10}

test hbt_pair-netlist-vss "emitters tied to VSS leave out the E port" -body {
    finrx::hbt_pair t_pair1v -units 1 -emitter VSS
    list [regexp -inline -line {^\.subckt .*$} [netlist_of t_pair1v]] [instances_of t_pair1v]
} -result {{{.subckt t_pair1v CA CB BA BB VSS}} {{XQD1 VSS VSS VSS VSS} {XQA1 CA BA VSS VSS} {XQB1 CB BB VSS VSS} {XQD2 VSS VSS VSS VSS}}}

test hbt_pair-netlist-dummies "two dummies at each end" -body {
    finrx::hbt_pair t_pair1d -units 1 -dummies 2
    lmap instance [instances_of t_pair1d] {lindex $instance 0}
} -result {XQD1 XQD2 XQA1 XQB1 XQD3 XQD4}

# Layout

proc uses_of {name} {
    lsort [lmap use [finrx::uses $name] {lrange $use 0 1}]
}

test hbt_pair-layout-count "the four-unit pair holds ten kit npn13G2 cells" -body {
    set names {}
    foreach use [uses_of t_pair4] {
        lassign $use instance cell
        if {$cell eq "npn13G2"} {
            lappend names $instance
        }
    }
    lsort $names
} -result [lsort {QD1 QA1 QB1 QB2 QA2 QA3 QB3 QB4 QA4 QD2}]

test hbt_pair-layout-ports "ports are labelled in order on the top cell" -body {
    load t_pair2 -silent
    select top cell
    set names {}
    for {set index 1} {$index <= [port last]} {incr index} {
        lappend names [port $index name]
    }
    set names
} -result {CA CB BA BB E VSS}

test hbt_pair-layout-size "two units a side span six kit cells at the shared-loop pitch" -body {
    load t_pair2 -silent
    select top cell
    lassign [box values] x1 y1 x2 y2
    format %.2f [expr {$x2 - $x1}]
} -result 35.56

test hbt_pair-layout-gds "the GDS is written" -body {
    file size [file join $finrx::build_dir gds t_pair2.gds]
} -match regexp -result {^[0-9]{4,}$}

test hbt_pair-redraw "drawing a cell again replaces it" -body {
    finrx::hbt_pair t_redraw -units 2
    finrx::hbt_pair t_redraw -units 1
    llength [instances_of t_redraw]
} -result 4

test hbt_pair-failed-draw "a draw that fails part way leaves no cell" -body {
    set saved $finrx::hbt::tap_strap
    set finrx::hbt::tap_strap {broken}
    set code [catch {finrx::hbt_pair t_broken -units 1} message]
    set finrx::hbt::tap_strap $saved
    list $code [leaves_nothing t_broken]
} -result {1 1}


# The space between the tracks of each pair, read from the ports at their left ends
test hbt_pair-track-gap "the collector tracks and the base tracks 1.6 um apart" -body {
    finrx::hbt_pair t_pair_gap -units 2 -track_gap 1.6
    set pins {}
    foreach label [finrx::drawn::labels t_pair_gap] {
        lassign $label pin layer rect
        dict set pins $pin $rect
    }
    lassign [dict get $pins CA] - ca_low - ca_high
    lassign [dict get $pins CB] - cb_low - cb_high
    lassign [dict get $pins BA] - ba_low - ba_high
    lassign [dict get $pins BB] - bb_low - bb_high
    list [format %.2f [expr {$cb_low - $ca_high}]] [format %.2f [expr {$bb_low - $ba_high}]]
} -result {1.60 1.60}

test hbt_pair-netlist-call "the netlist names the call that drew the cell" -body {
    regexp -inline -line {^\* drawn with .*$} [netlist_of t_pair2]
} -result {{* drawn with finrx::hbt_pair t_pair2 -units 2 -dummies 1 -pattern abba -emitter E -unit_current 0.15 -ring 0 -track_gap 0.8}}

# Sizes for the currents

test hbt_pair-sizes-tia "four units a side at 0.15 mA keep the narrowest tracks" -body {
    set sizes [finrx::hbt::sizes DABBAABBAD 0.15]
    list [dict get $sizes collector_width] [format %.4f [dict get $sizes emitter]] \
        [format %.2f [dict get $sizes crossing]] [dict get $sizes crossing_cuts]
} -result {0.4 1.2040 0.45 2}

# Ten units a side carry 1.5 mA at the port: 0.75 um carry exactly that, so the next 10 nm
test hbt_pair-sizes-wide "ten units a side widen the collector tracks" -body {
    set sizes [finrx::hbt::sizes D[finrx::hbt::order abba 10]D 0.15]
    list [dict get $sizes collector_width] [dict get $sizes crossing_cuts]
} -result {0.76 3}

test hbt_pair-sizes-bound "ten units a side at 0.15 mA are drawn" -body {
    finrx::hbt_pair t_pair10 -units 10
    llength [instances_of t_pair10]
} -result 22

# Drawn cells read back

proc drawn_check {name args} {
    finrx::hbt_pair $name {*}$args
    set call [lindex [regexp -inline -line {^\* drawn with (.*)$} [netlist_of $name]] 1]
    finrx::hbt::check $name $call
}

foreach {case arguments order} {
    u1      {-units 1}                  DABD
    u2      {-units 2}                  DABBAD
    u3      {-units 3}                  DABBAABD
    u4      {-units 4}                  DABBAABBAD
    u4_vss  {-units 4 -emitter VSS}     DABBAABBAD
    abab    {-units 3 -pattern abab}    DABABABD
    d2      {-units 2 -dummies 2}       DDABBADD
} {
    test hbt_pair-drawn-$case "the drawn wiring of $arguments passes its checks" -body {
        set result [drawn_check t_drawn_$case {*}$arguments]
        list [dict get $result drawn] [dict get $result problems] [dict get $result wires verdict]
    } -result [list $order {} pass]
}

test hbt_pair-drawn-centroids "four units a side have equal drawn centroids" -body {
    set result [drawn_check t_centroid -units 4 -emitter VSS]
    format %.3f [expr {[dict get $result centroids A] - [dict get $result centroids B]}]
} -result 0.000

# Bounds of the sizing rule, drawn and held to the ratings. The sweep draws ten units a side
# at 0.15 mA and sixteen at 0.096 mA, which make check holds.
foreach {case arguments} {
    u10_vss     {-units 10 -emitter VSS}
    u1_via      {-units 1 -unit_current 0.4}
} {
    test hbt_pair-bound-$case "$arguments, at the bound of the sizing rule, holds its ratings" -body {
        set result [drawn_check t_bound_$case {*}$arguments]
        list [dict get $result problems] [expr {[dict get $result wires worst ratio] > 0.95}]
    } -result {{} 1}
}

# Wiring that differs from the netlist

source [file join tests cases rewired_pair.tcl]

test hbt_pair-drawn-swapped "a unit wired to the other side fails the order check" -body {
    finrx::hbt_pair t_swapped -units 2
    set call [lindex [regexp -inline -line {^\* drawn with (.*)$} [netlist_of t_swapped]] 1]
    rewire_unit t_swapped 5.8 A B
    set problems [dict get [finrx::hbt::check t_swapped $call] problems]
    list [llength $problems] [lindex $problems 0]
} -result {2 {drawn order DBBBAD differs from DABBAD of the call}}

test hbt_pair-drawn-split "a unit with its collector and base on different sides stops the check" -body {
    finrx::hbt_pair t_split -units 2
    set call [lindex [regexp -inline -line {^\* drawn with (.*)$} [netlist_of t_split]] 1]
    rewire_unit t_split 5.8 A B collector
    list [catch {finrx::hbt::check t_split $call} message] $message
} -result {1 {finrx: unit QA1 has its collector on 'CB' and its base on 'BA'}}
