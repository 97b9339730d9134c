# cmim_array tests

# Bad parameters stop with the parameter's name and leave no cell

foreach {case arguments pattern} {
    no_rows         {-rows 0}                           {*rows must be from 1 to 16, got 0*}
    no_columns      {-columns 0}                        {*columns must be from 1 to 16, got 0*}
    many_rows       {-rows 17}                          {*rows must be from 1 to 16, got 17*}
    word_columns    {-columns two}                      {*columns must be an integer, got 'two'*}
    small           {-side 1.99}                        {*side must be at least 2.0 um*got 1.99*}
    zero_side       {-side 0}                           {*side must be above 0*got 0*}
    large           {-side 30.01}                       {*side must be above 0 and at most 30.0, got 30.01*}
    off_grid_side   {-side 2.855}                       {*side must be a multiple of 0.01 um, got 2.855*}
    word_side       {-side big}                         {*side must be a number, got 'big'*}
    dummies         {-dummies yes}                      {*dummies must be one of 0, 1, got 'yes'*}
    unknown_option  {-guard 1}                          {*unknown option '-guard'*}
    odd_options     {-side}                             {*options come in pairs*}
} {
    test cmim_array-param-$case "cmim_array refuses $arguments" -body {
        list [catch {finrx::cmim_array bad_cmim_$case {*}$arguments} message] \
            [string match $pattern $message] [leaves_nothing bad_cmim_$case]
    } -result {1 1 1}
}

test cmim_array-param-least "the least unit is drawn, with dummies" -body {
    finrx::cmim_array t_cmim_least -side 2.0 -dummies 1
    file exists [file join $finrx::build_dir gds t_cmim_least.gds]
} -result 1

# MIM space: 0.6 um without dummies. With them, 1.64 um of TopMetal1 space less the two
# insets, 0.2 um each from 2.04 um up, and 0.18 um at 2 um, where the top plate is 1.64 um.
test cmim_array-gap "MIM space with and without dummies" -body {
    list [finrx::cmim::gap 3.3 0] [finrx::cmim::gap 3.3 1] [finrx::cmim::gap 2.0 1] [finrx::cmim::gap 2.04 1]
} -result {0.6 1.24 1.28 1.24}

# Outline of two by two 2.85 um units 0.6 um apart, with 0.6 um of Metal5 around them
test cmim_array-outline "outline of a two by two array" -body {
    finrx::cmim_array t_cmim_2x2 -side 2.85 -rows 2 -columns 2
    lmap value [finrx::outline t_cmim_2x2] {format %.2f $value}
} -result {-0.60 -0.60 6.90 6.90}

# Reference netlists

test cmim_array-netlist "units in parallel, top plate first" -body {
    lrange [split [string trim [netlist_of t_cmim_2x2]] \n] 2 end
} -result [list {.subckt t_cmim_2x2 PLUS MINUS} \
    {XC1 PLUS MINUS cap_cmim w=2.85u l=2.85u m=4} \
    {.ends t_cmim_2x2}]

test cmim_array-netlist-dummies "an open ring of fifteen dummies around three by three units" -body {
    finrx::cmim_array t_cmim_ring -side 3.3 -rows 3 -columns 3 -dummies 1
    lrange [split [string trim [netlist_of t_cmim_ring]] \n] 2 end
} -result [list {.subckt t_cmim_ring PLUS MINUS} \
    {XC1 PLUS MINUS cap_cmim w=3.3u l=3.3u m=9} \
    {XCD1 MINUS MINUS cap_cmim w=3.3u l=3.3u m=15} \
    {.ends t_cmim_ring}]

# The ring of five by five places leaves out the dummy of column 2 in the lower row, and with
# it the ties of the two gaps beside it: 16 gaps between dummies, 14 ties
test cmim_array-ties "one TopVia1 in each gap between two dummies" -body {
    llength [finrx::drawn::boxes t_cmim_ring VIA5]
} -result 14

test cmim_array-ties-least "the least ring, open below its one unit" -body {
    llength [finrx::cmim::ties 2.0 1.28 3 3]
} -result 6

# PLUS leaves through the opening on a 2.9 um track from the active sheet at 4.74 um down to
# the Metal5 edge at -0.6 um, 1.64 um from the dummies beside it
test cmim_array-track "the PLUS track through the opening" -body {
    set track {}
    foreach rect [finrx::drawn::boxes t_cmim_ring MET6] {
        lassign $rect x1 y1 x2 y2
        if {$y1 < 0} {
            lappend track [lmap value $rect {format %.2f $value}]
        }
    }
    list $track [lmap value [finrx::outline t_cmim_ring] {format %.2f $value}]
} -result {{{9.28 -0.60 12.18 4.74}} {-0.60 -0.60 22.06 22.06}}

# The drawn-grid check of make check on a ring of four by three places, open at column 2 of
# the lower row, with 8 ties: a clean ring, then one with a fault each
proc cmim_check_case {case} {
    set name t_cmim_check_$case
    set call "finrx::cmim_array $name -side 2.5 -rows 1 -columns 2 -dummies 1"
    {*}$call
    load $name -silent
    switch -- $case {
        lost {
            select cell C1
            delete
        }
        untied {
            lassign [lindex [finrx::cmim::ties 2.5 1.24 4 3] 0] x y
            finrx::rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
            erase via5
        }
        filled {
            # Move the lower left dummy into the opening
            set master [lindex [finrx::uses $name] 0 1]
            select cell C1
            delete
            finrx::place $master [expr {2 * 3.74 + 1.25}] 1.25 C99
        }
        shifted {
            # Move a unit by one grid step of 0.005 um
            set master [lindex [finrx::uses $name] 0 1]
            select cell C2
            delete
            finrx::place $master [expr {3.74 + 1.25 + 0.005}] 1.25 C99
        }
        cut_off {
            # Cut the right column of the ring just above the lower right dummy, below its tie
            finrx::rect metal6 11.42 2.3 13.52 2.6
            erase metal6
        }
        bridged {
            # Join the track to the dummy on its left
            finrx::rect metal6 6.04 1.0 7.68 1.5
        }
        plus_cut {
            finrx::rect metal6 7.68 1.0 9.78 1.5
            erase metal6
        }
        plus_short {
            # Shorten the track by one grid step
            finrx::rect metal6 7.68 -0.6 9.78 -0.595
            erase metal6
        }
    }
    select clear
    set result [finrx::cmim::check $name $call]
    list [dict get $result drawn] [dict get $result ties] [dict get $result problems]
}

foreach {case expected} {
    clean       {11 8 {}}
    lost        {10 8 {{drawn 10 cap_cmim units, the call draws 11}}}
    untied      {11 7 {{drawn 7 TopVia1 ties of the dummies, the call draws 8}}}
    filled      {11 8 {{a cap_cmim unit fills the opening of the ring at column 2 row 0} {no cap_cmim unit at column 0 row 0}}}
    shifted     {11 8 {{the cap_cmim unit at 4.995 1.250 is off the grid} {no cap_cmim unit at column 1 row 0}}}
    cut_off     {11 8 {{the dummies' TopMetal1 piece over column 3 row 0 holds no TopVia1 tie}}}
    bridged     {11 8 {{the dummy at column 0 row 0 is on the PLUS TopMetal1}}}
    plus_cut    {11 8 {{the PLUS TopMetal1 stops 2.100 um inside the cell outline, beside the dummies' TopMetal1}}}
    plus_short  {11 8 {{the PLUS TopMetal1 stops 0.005 um inside the cell outline, beside the dummies' TopMetal1}}}
} {
    test cmim_array-check-$case "the drawn-grid check on the case $case" -body {
        cmim_check_case $case
    } -result $expected
}

# Without dummies the one TopMetal1 sheet may stay inside the outline, as nothing fences it
test cmim_array-check-plain "the drawn-grid check on an array without dummies" -body {
    set result [finrx::cmim::check t_cmim_2x2 "finrx::cmim_array t_cmim_2x2 -side 2.85 -rows 2 -columns 2"]
    list [dict get $result drawn] [dict get $result pieces] [format %.3f [dict get $result reach]] \
        [dict get $result problems]
} -result {4 1 0.800 {}}

# A check that cannot read its cell or its call stops
foreach {case cell call pattern} {
    no_cell     t_cmim_none     {finrx::cmim_array t_cmim_none -side 2.5}           {*no cell 't_cmim_none' is loaded*}
    garbled     t_cmim_2x2      {finrx::cmim_array t_cmim_2x2 -side}                {*options come in pairs*}
    unknown     t_cmim_2x2      {finrx::cmim_array t_cmim_2x2 -sides 2.85}          {*unknown option '-sides'*}
} {
    test cmim_array-check-bad-$case "the drawn-grid check refuses the case $case" -body {
        list [catch {finrx::cmim::check $cell $call} message] [string match $pattern $message]
    } -result {1 1}
}

# With the top cell's TopMetal1 and ties erased, each unit keeps only its own top plate
test cmim_array-check-bare "the drawn-grid check on a ring with the top cell's TopMetal1 erased" -body {
    finrx::cmim_array t_cmim_bare -side 2.5 -rows 1 -columns 2 -dummies 1
    load t_cmim_bare -silent
    finrx::rect metal6 -1 -1 15 11
    erase metal6
    select clear
    set result [finrx::cmim::check t_cmim_bare "finrx::cmim_array t_cmim_bare -side 2.5 -rows 1 -columns 2 -dummies 1"]
    set problems [dict get $result problems]
    list [dict get $result pieces] [lrange $problems 0 1] [llength $problems]
} -result {11 {{drawn 0 TopVia1 ties of the dummies, the call draws 8} {the top plates of the active units lie on 2 TopMetal1 pieces, not one}} 11}
