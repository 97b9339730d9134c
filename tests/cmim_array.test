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

test cmim_array-netlist-dummies "a ring of sixteen dummies around three by three units" -body {
    finrx::cmim_array t_cmim_ring -side 3.3 -rows 3 -columns 3 -dummies 1
    lrange [split [string trim [netlist_of t_cmim_ring]] \n] 2 end
} -result [list {.subckt t_cmim_ring PLUS MINUS} \
    {XC1 PLUS MINUS cap_cmim w=3.3u l=3.3u m=9} \
    {XCD1 MINUS MINUS cap_cmim w=3.3u l=3.3u m=16} \
    {.ends t_cmim_ring}]

# A dummy ties its top plate to Metal5 through one TopVia1 outside its MIM
test cmim_array-ties "one TopVia1 for each dummy" -body {
    llength [finrx::drawn::boxes t_cmim_ring VIA5]
} -result 16

# The drawn-grid check of make check, on a clean ring, a ring that lost a dummy, and a ring
# that lost a tie
proc cmim_check_case {case} {
    set name t_cmim_check_$case
    finrx::cmim_array $name -side 2.5 -rows 1 -columns 2 -dummies 1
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
    }
    select clear
    set result [finrx::cmim::check $name "finrx::cmim_array $name -side 2.5 -rows 1 -columns 2 -dummies 1"]
    list [dict get $result drawn] [dict get $result ties] [dict get $result problems]
}

foreach {case expected} {
    clean   {12 10 {}}
    lost    {11 10 {{drawn 11 cap_cmim units, the call draws 12}}}
    untied  {12 9 {{drawn 9 TopVia1 ties of the dummies, the call draws 10}}}
} {
    test cmim_array-check-$case "the drawn-grid check on the case $case" -body {
        cmim_check_case $case
    } -result $expected
}
