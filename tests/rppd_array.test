# rppd_array tests

# Bad parameters stop with the parameter's name and leave no cell

foreach {case arguments pattern} {
    no_segments     {-segments 0}                       {*segments must be from 1 to 64, got 0*}
    many_segments   {-segments 65}                      {*segments must be from 1 to 64, got 65*}
    word_segments   {-segments three}                   {*segments must be an integer, got 'three'*}
    narrow          {-w 0.49}                           {*w must be at least 0.5 um*got 0.49*}
    short           {-l 0.49}                           {*l must be at least 0.5 um*got 0.49*}
    zero_width      {-w 0}                              {*w must be above 0*got 0*}
    long            {-l 50.01}                          {*l must be above 0 and at most 50, got 50.01*}
    off_grid_width  {-w 1.005}                          {*w must be a multiple of 0.01 um, got 1.005*}
    off_grid_length {-l 3.605}                          {*l must be a multiple of 0.01 um, got 3.605*}
    connection      {-connection star}                  {*connection must be one of series, parallel, got 'star'*}
    dummies         {-dummies 2}                        {*dummies must be one of 0, 1, got '2'*}
    zero_current    {-current 0}                        {*current must be above 0 and at most 10, got 0*}
    word_current    {-current high}                     {*current must be a number, got 'high'*}
    unknown_option  {-bends 2}                          {*unknown option '-bends'*}
    odd_options     {-w}                                {*options come in pairs*}
} {
    test rppd_array-param-$case "rppd_array refuses $arguments" -body {
        list [catch {finrx::rppd_array bad_rppd_$case {*}$arguments} message] \
            [string match $pattern $message] [leaves_nothing bad_rppd_$case]
    } -result {1 1 1}
}

test rppd_array-param-least "the narrowest and shortest body is drawn" -body {
    finrx::rppd_array t_rppd_least -w 0.5 -l 0.5
    file exists [file join $finrx::build_dir gds t_rppd_least.gds]
} -result 1

# Segment current against its rating. One head contact of a 0.5 um body takes 0.3 mA, and the
# three contacts of a 1 um body 0.9 mA, below the body's own 0.6 and 1.2 mA.
foreach {case arguments code} {
    narrow_at       {-w 0.5 -current 0.3}                               0
    narrow_over     {-w 0.5 -current 0.301}                             1
    wide_at         {-w 1.0 -current 0.9}                               0
    wide_over       {-w 1.0 -current 0.901}                             1
    parallel_at     {-w 0.5 -segments 3 -connection parallel -current 0.9}     0
    parallel_over   {-w 0.5 -segments 3 -connection parallel -current 0.903}   1
} {
    test rppd_array-rating-$case "a segment current at or just over its rating, $arguments" -body {
        set code [catch {finrx::rppd_array t_rppd_rating_$case -l 1.0 {*}$arguments} message]
        list $code [expr {$code ? [string match {*rated for, the lesser of its body and its*} $message] : 1}]
    } -result [list $code 1]
}

# Head contacts of Magic's generator, read from the GDS that it drew for each width
test rppd_array-cuts "contacts of a head by width" -body {
    lmap width {0.5 0.6 0.8 1.0 1.5 2.0 2.5} {finrx::rppd::cuts $width}
} -result {1 1 2 3 4 6 7}

# Straps at or just over 0.36 mA, the rating of the narrowest Metal1
test rppd_array-strap "strap widths for the array's current" -body {
    lmap current {0.1 0.36 0.361 0.75 0.9} {finrx::rppd::strap 1.0 1 series $current}
} -result {0.3 0.3 0.37 0.75 0.9}

test rppd_array-strap-drawn "the drawn R1 strap is as wide as the current needs" -body {
    finrx::rppd_array t_rppd_strap -w 1.0 -l 2.0 -segments 2 -current 0.75
    load t_rppd_strap -silent
    select clear
    findlabel R1
    lassign [box values] x1 y1 x2 y2
    format %.2f [expr {$y2 - $y1}]
} -result 0.75

# Reference netlists

test rppd_array-netlist-series "three segments in series between dummies" -body {
    finrx::rppd_array t_rppd_series -w 1.0 -l 3.6 -segments 3
    lrange [split [string trim [netlist_of t_rppd_series]] \n] 2 end
} -result [list {.subckt t_rppd_series R1 R2 VSS} \
    {XR1 R1 N1 VSS rppd w=1.0u l=3.6u} \
    {XR2 N1 N2 VSS rppd w=1.0u l=3.6u} \
    {XR3 N2 R2 VSS rppd w=1.0u l=3.6u} \
    {XRD1 VSS VSS VSS rppd w=1.0u l=3.6u} \
    {XRD2 VSS VSS VSS rppd w=1.0u l=3.6u} \
    {.ends t_rppd_series}]

test rppd_array-netlist-parallel "two segments in parallel without dummies" -body {
    finrx::rppd_array t_rppd_parallel -w 2.0 -l 1.5 -segments 2 -connection parallel -dummies 0
    lrange [split [string trim [netlist_of t_rppd_parallel]] \n] 2 end
} -result [list {.subckt t_rppd_parallel R1 R2 VSS} \
    {XR1 R1 R2 VSS rppd w=2.0u l=1.5u m=2} \
    {.ends t_rppd_parallel}]

test rppd_array-ring-pins "the ring labels VSS on the Metal1 of each of its four sides" -body {
    set sides [lmap label [finrx::drawn::labels t_rppd_series] {
        lassign $label name layer rect
        if {$name ne "VSS"} continue
        lassign $rect x1 y1 x2 y2
        expr {$x2 - $x1 > $y2 - $y1 ? "across" : "up"}
    }]
    list [llength $sides] [lsort $sides]
} -result {4 {across across up up}}

# EXTBlock over the resistors, which Magic does not write

test rppd_array-extblock-built "a drawn array's GDS holds EXTBlock over every resistor" -body {
    finrx::rppd_array t_rppd_block -w 1.0 -l 2.0 -segments 2
    finrx::extblock_problems [file join $finrx::build_dir gds t_rppd_block.gds]
} -result {}

set extblock_cases [file join $finrx::build_dir extblock_cases]
file mkdir $extblock_cases
exec [finrx::python] [file join tests cases extblock_cases.py] \
    [file join $finrx::build_dir gds t_rppd_block.gds] $extblock_cases 2>@1

# Four resistors, two segments and two dummies. The pSD cases keep the ring's pSD out, so only
# the resistors' own implant is left.
foreach {case count pattern} {
    exact       0   {}
    spaced      0   {}
    none        4   {the rppd resistor at * is not enclosed by EXTBlock by 0.18 um}
    short       4   {the rppd resistor at * is not enclosed by EXTBlock by 0.18 um}
    apart       1   {1 EXTBlock spaces under 0.31 um in *}
    psd_exact   0   {}
    psd_none    4   {the rppd resistor at * is not enclosed by pSD by 0.18 um}
    psd_short   4   {the rppd resistor at * is not enclosed by pSD by 0.18 um}
    turned      0   {}
    turned_none 8   {the rppd resistor at * is not enclosed by EXTBlock by 0.18 um}
} {
    test rppd_array-extblock-$case "the EXTBlock and pSD check on the case $case" -body {
        set problems [finrx::extblock_problems [file join $extblock_cases $case.gds]]
        list [llength $problems] [string match $pattern [lindex $problems 0]]
    } -result [list $count 1]
}

test rppd_array-extblock-missing "a missing GDS fails the EXTBlock check" -body {
    string match {cannot read *} [lindex [finrx::extblock_problems [file join $extblock_cases nokit.gds]] 0]
} -result 1

test rppd_array-extblock-garbled "a garbled GDS fails the EXTBlock check" -body {
    set out [open [file join $extblock_cases garbled.gds] w]
    puts $out "not a GDS"
    close $out
    string match {cannot read *} [lindex [finrx::extblock_problems [file join $extblock_cases garbled.gds]] 0]
} -result 1

# make check reads every built GDS, so one without rppd has nothing to hold, but the EXTBlock
# step of a build stops on it
test rppd_array-extblock-no-resistor "a GDS without rppd passes the check and stops the EXTBlock step" -body {
    finrx::guard_ring t_rppd_noring -inner {0 0 2 2}
    set gds [file join $finrx::build_dir gds t_rppd_noring.gds]
    list [finrx::extblock_problems $gds] [catch {finrx::extblock $gds} message] \
        [string match {*holds no rppd body} $message]
} -result {{} 1 1}

test rppd_array-extblock-no-python "a build whose Python cannot run leaves no cell" -setup {
    set saved [expr {[info exists ::env(FINRX_PYTHON)] ? $::env(FINRX_PYTHON) : ""}]
    set ::env(FINRX_PYTHON) [file join $extblock_cases nokit_python]
} -body {
    list [catch {finrx::rppd_array t_rppd_nopython} message] \
        [string match {*the EXTBlock step failed*} $message] [leaves_nothing t_rppd_nopython]
} -cleanup {
    set ::env(FINRX_PYTHON) $saved
} -result {1 1 1}

# What the check prints must be read, or the check fails
foreach {case status output expected} {
    unread      0   {extblock: all fine}    {error {finrx: cannot read the EXTBlock check of nokit.gds: 'extblock: all fine'}}
    silent      1   {}                      {problems {{the EXTBlock check failed on nokit.gds and printed nothing}}}
    counted     0   {extblock: 3 rppd resistors enclosed by pSD and EXTBlock in nokit.gds}  {resistors 3 problems {}}
} {
    test rppd_array-extblock-output-$case "the EXTBlock check's output $case" -setup {
        set saved [expr {[info exists ::env(FINRX_PYTHON)] ? $::env(FINRX_PYTHON) : ""}]
        set ::env(FINRX_PYTHON) [file join [pwd] tests cases odd_python.sh]
        set ::env(FAKE_PYTHON_STATUS) $status
        set ::env(FAKE_PYTHON_OUTPUT) $output
    } -body {
        if {[catch {finrx::rppd_layers nokit.gds} result]} {
            list error $result
        } elseif {[dict get $result resistors] eq "?"} {
            list problems [dict get $result problems]
        } else {
            set result
        }
    } -cleanup {
        set ::env(FINRX_PYTHON) $saved
    } -result $expected
}

# LVS drops the dummies, so the drawn row is read back: five equal segments 0.18 um apart
test rppd_array-row "the drawn row of three segments between dummies" -body {
    set uses [lsort -real -index {2 0} [finrx::uses t_rppd_series]]
    set masters [lsort -unique [lmap use $uses {lindex $use 1}]]
    set lefts [lmap use $uses {format %.2f [lindex $use 2 0]}]
    list [lmap use $uses {lindex $use 0}] [llength $masters] $lefts
} -result {{S1 S2 S3 S4 S5} 1 {0.00 1.18 2.36 3.54 4.72}}

# The drawn-row check of make check, on a clean row, a row that lost its last dummy, a
# segment moved 0.1 um and a segment from a cell of its own
proc rppd_check_case {case} {
    set call {finrx::rppd_array t_rppd_check_CASE -w 1.0 -l 2.0 -segments 3}
    set name t_rppd_check_$case
    finrx::rppd_array $name -w 1.0 -l 2.0 -segments 3
    load $name -silent
    switch -- $case {
        lost {
            select cell S5
            delete
        }
        moved {
            select cell S3
            move e 0.1um
        }
        other {
            finrx::rppd_array t_rppd_check_donor -w 1.0 -l 2.01
            set donor [lindex [finrx::uses t_rppd_check_donor] 0 1]
            load $name -silent
            select cell S2
            delete
            finrx::place $donor 1.68 1.43 S2
        }
    }
    select clear
    set result [finrx::rppd::check $name [string map [list CASE $case] $call]]
    list [dict get $result drawn] [dict get $result problems]
}

foreach {case expected} {
    clean   {5 {}}
    lost    {4 {{drawn 4 rppd segments, the call draws 5}}}
    moved   {5 {{the rppd segment at 2.960 1.430 is off the grid, which puts one at 2.860 1.430}}}
    other   {5 {{the segments come from 2 cells, not one}}}
} {
    test rppd_array-check-$case "the drawn-row check on the case $case" -body {
        rppd_check_case $case
    } -result $expected
}
