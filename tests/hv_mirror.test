# hv_mirror tests

# Bad parameters stop with the parameter's name and leave no cell

foreach {case arguments pattern} {
    type            {-type bjt}                         {*type must be one of nmos, pmos, got 'bjt'*}
    zero_ratio      {-ratios 0}                         {*ratio must be from 1 to 16, got 0*}
    zero_in_list    {-ratios {2 0}}                     {*ratio must be from 1 to 16, got 0*}
    big_ratio       {-ratios 17}                        {*ratio must be from 1 to 16, got 17*}
    word_ratio      {-ratios {2 half}}                  {*ratio must be an integer, got 'half'*}
    no_ratios       {-ratios {}}                        {*ratios must be a list of one to four integers, got ''*}
    five_ratios     {-ratios {1 1 1 1 1}}               {*ratios must be a list of one to four integers*}
    garbled_ratios  {-ratios "\{1"}                     {*ratios must be a list of one to four integers, got '\{1'*}
    nmos_short      {-type nmos -l 0.44}                {*l must be at least 0.45 um, the kit's shortest nmos thick-oxide gate, got 0.44*}
    pmos_short      {-type pmos -l 0.39}                {*l must be at least 0.4 um, the kit's shortest pmos thick-oxide gate, got 0.39*}
    narrow          {-w 0.29}                           {*w must be at least 0.3 um*got 0.29*}
    off_grid        {-w 1.005}                          {*w must be a multiple of 0.01 um, got 1.005*}
    long            {-l 20.01}                          {*l must be above 0 and at most 20, got 20.01*}
    no_fingers      {-fingers 0}                        {*fingers must be from 1 to 8, got 0*}
    many_fingers    {-fingers 9}                        {*fingers must be from 1 to 8, got 9*}
    no_reference    {-reference 0}                      {*reference must be from 1 to 4, got 0*}
    dummies         {-dummies 2}                        {*dummies must be one of 0, 1, got '2'*}
    zero_current    {-current 0}                        {*current must be above 0 and at most 5, got 0*}
    close_buses     {-bus_space 0.21}                   {*bus_space must be at least 0.22 um, Metal2's 0.21 um spacing (M2.b) with 10 nm to spare, got 0.21*}
    far_buses       {-bus_space 5.01}                   {*bus_space must be above 0 and at most 5.0, got 5.01*}
    word_buses      {-bus_space wide}                   {*bus_space must be a number, got 'wide'*}
    unit_buses      {-bus_space 1um}                    {*bus_space must be a number, got '1um'*}
    off_grid_buses  {-bus_space 1.005}                  {*bus_space must be a multiple of 0.01 um, got 1.005*}
    middle_outer    {-outer middle}                     {*outer must be one of drain, source, got 'middle'*}
    unknown_option  {-rail VDD}                         {*unknown option '-rail'*}
    odd_options     {-w}                                {*options come in pairs*}
} {
    test hv_mirror-param-$case "hv_mirror refuses $arguments" -body {
        list [catch {finrx::hv_mirror bad_mirror_$case {*}$arguments} message] \
            [string match $pattern $message] [leaves_nothing bad_mirror_$case]
    } -result {1 1 1}
}

test hv_mirror-param-least "the shortest gate of each type is drawn" -body {
    finrx::hv_mirror t_mirror_least_n -type nmos -w 0.3 -l 0.45 -fingers 1
    finrx::hv_mirror t_mirror_least_p -type pmos -w 0.3 -l 0.4 -fingers 1
    list [file exists [file join $finrx::build_dir gds t_mirror_least_n.gds]] \
        [file exists [file join $finrx::build_dir gds t_mirror_least_p.gds]]
} -result {1 1}

# Order of the units along the row
foreach {case ratios reference dummies row} {
    one             1           1   1   D1RD
    four            4           1   1   D11R11D
    three_three     {3 3}       1   1   D121R221D
    centroid        {1 1}       2   1   DR1221RD
    two_two         {2 2}       2   1   D12R1221R21D
    bare            2           1   0   1R1
    three_outputs   {1 2 1}     2   1   D2R132231R2D
} {
    test hv_mirror-row-$case "row of ratios $ratios from a reference of $reference" -body {
        finrx::mirror::row $ratios $reference $dummies
    } -result $row
}

# Every group whose count is even lies on a common centroid, whatever the order of the groups
foreach {case ratios reference} {
    rising      {1 2 3}     2
    falling     {3 2 1}     2
    even        {2 4}       1
} {
    test hv_mirror-row-centroid-$case "groups of ratios $ratios on a common centroid" -body {
        set row [finrx::mirror::row $ratios $reference 1]
        set middle [expr {([string length $row] - 1) / 2.0}]
        set offsets {}
        foreach group [lsort -unique [split [string map {D ""} $row] ""]] {
            set sum 0
            set count 0
            foreach index [lsearch -all [split $row ""] $group] {
                incr sum $index
                incr count
            }
            lappend offsets [expr {$sum / double($count) - $middle}]
        }
        lsort -unique $offsets
    } -result 0.0
}

# Reference netlists and ports

test hv_mirror-netlist-nmos "an nmos mirror of one into two outputs" -body {
    finrx::hv_mirror t_mirror_nmos -type nmos -w 1.0 -l 0.45 -fingers 1 -ratios {2 1}
    lrange [split [string trim [netlist_of t_mirror_nmos]] \n] 2 end
} -result [list {.subckt t_mirror_nmos IREF VSS OUT1 OUT2 B} \
    {XMR IREF IREF VSS B sg13_hv_nmos w=1u l=0.45u ng=1 m=1} \
    {XM1 OUT1 IREF VSS B sg13_hv_nmos w=1u l=0.45u ng=1 m=2} \
    {XM2 OUT2 IREF VSS B sg13_hv_nmos w=1u l=0.45u ng=1 m=1} \
    {XMD VSS VSS VSS B sg13_hv_nmos w=1u l=0.45u ng=1 m=2} \
    {.ends t_mirror_nmos}]

test hv_mirror-ring-pins "the bulk ring labels B on the Metal1 of each of its four sides" -body {
    set sides [lmap label [finrx::drawn::labels t_mirror_nmos] {
        lassign $label name layer rect
        if {$name ne "B"} continue
        lassign $rect x1 y1 x2 y2
        list $layer [expr {$x2 - $x1 > $y2 - $y1 ? "across" : "up"}]
    }]
    lsort $sides
} -result {{MET1 across} {MET1 across} {MET1 up} {MET1 up}}

test hv_mirror-netlist-pmos "a pmos mirror of two-finger units without dummies" -body {
    finrx::hv_mirror t_mirror_pmos -type pmos -w 2.0 -l 0.5 -fingers 2 -ratios 3 -reference 2 -dummies 0
    lrange [split [string trim [netlist_of t_mirror_pmos]] \n] 2 end
} -result [list {.subckt t_mirror_pmos IREF VDD OUT1 B} \
    {XMR IREF IREF VDD B sg13_hv_pmos w=4u l=0.5u ng=2 m=2} \
    {XM1 OUT1 IREF VDD B sg13_hv_pmos w=4u l=0.5u ng=2 m=6} \
    {.ends t_mirror_pmos}]

# Strip current against its rating. A strip of Metal1 0.26 um wide takes 0.36 mA, below its
# Via1 (0.4 mA) and its three contacts (0.9 mA) on a 1 um channel. A unit of two fingers has
# one source strip, which carries the whole unit current. On a 0.3 um channel the strip has a
# single contact, which binds at 0.3 mA.
foreach {case arguments code} {
    one_at          {-fingers 1 -current 0.36}                  0
    one_over        {-fingers 1 -current 0.361}                 1
    two_over        {-fingers 2 -current 0.361}                 1
    reference_at    {-fingers 1 -reference 2 -current 0.72}     0
    reference_over  {-fingers 1 -reference 2 -current 0.722}    1
    contact_at      {-w 0.3 -fingers 1 -current 0.3}            0
    contact_over    {-w 0.3 -fingers 1 -current 0.301}          1
} {
    test hv_mirror-rating-$case "a strip current at or just over its rating, $arguments" -body {
        set code [catch {finrx::hv_mirror t_mirror_rating_$case -w 1.0 -l 0.45 -ratios 1 {*}$arguments} message]
        list $code [expr {$code ? [string match {*a source or drain strip would carry*} $message] : 1}]
    } -result [list $code 1]
}

# Buses as wide as their currents need: 0.9 mA on the rail needs 0.45 um of Metal2 and
# 0.6 mA on OUT1 the least 0.3 um
test hv_mirror-bus-drawn "the drawn buses are as wide as their currents need" -body {
    finrx::hv_mirror t_mirror_bus -w 1.0 -l 0.45 -fingers 1 -ratios 2 -current 0.3
    load t_mirror_bus -silent
    lmap port {VSS OUT1} {
        select clear
        findlabel $port
        lassign [box values] x1 y1 x2 y2
        format %.2f [expr {$y2 - $y1}]
    }
} -result {0.45 0.30}

# Checks of drawn mirrors, on cells of the tests' own

source [file join tests cases rewired_mirror.tcl]

test hv_mirror-check-drawn "a drawn mirror reads back in the order of its call" -body {
    finrx::hv_mirror t_mirror_check -type nmos -w 1.0 -l 0.45 -fingers 1 -ratios {2 2}
    set call [dict get [finrx::built_netlist [file join $finrx::build_dir netlist t_mirror_check.spice]] call]
    set result [finrx::mirror::check t_mirror_check $call]
    list [dict get $result drawn] [dict get $result expected] [dict get $result problems] \
        [dict map {group x} [dict get $result centroids] {format %.3f $x}]
} -result {D12R21D D12R21D {} {1 0.000 2 0.000 R 0.000}}

test hv_mirror-check-pmos "a drawn pmos mirror of two-finger units reads back" -body {
    finrx::hv_mirror t_mirror_check_p -type pmos -w 2.0 -l 0.5 -fingers 2 -ratios {1 1} -reference 2
    set call [dict get [finrx::built_netlist [file join $finrx::build_dir netlist t_mirror_check_p.spice]] call]
    set result [finrx::mirror::check t_mirror_check_p $call]
    list [dict get $result drawn] [dict get $result problems]
} -result {DR1221RD {}}

test hv_mirror-check-rewired "a unit moved from OUT1 to OUT2 is found" -body {
    finrx::hv_mirror t_mirror_rewired -type nmos -w 1.0 -l 0.45 -fingers 1 -ratios {2 2}
    rewire_mirror_unit t_mirror_rewired OUT1 OUT2
    set call [dict get [finrx::built_netlist [file join $finrx::build_dir netlist t_mirror_rewired.spice]] call]
    dict get [finrx::mirror::check t_mirror_rewired $call] problems
} -result {{drawn order D22R21D differs from D12R21D}}

# The wiring against its ratings, with the call claiming more current than was drawn. A rail
# of 0.3 um carries 0.6 mA, which three units at 0.2 mA reach exactly.
foreach {case claimed problems} {
    at      0.2     0
    over    0.201   1
} {
    test hv_mirror-check-wires-$case "a rail of 0.3 um with units at $claimed mA" -body {
        finrx::hv_mirror t_mirror_wires_$case -type nmos -w 1.0 -l 0.45 -fingers 1 -ratios 2 -current 0.1
        set call [dict get [finrx::built_netlist [file join $finrx::build_dir netlist t_mirror_wires_$case.spice]] call]
        set call [string map [list "-current 0.1" "-current $claimed"] $call]
        set result [finrx::mirror::check t_mirror_wires_$case $call]
        list [llength [dict get $result problems]] \
            [expr {$problems ? [string match {metal2 0.300 um wide carries 0.603 mA, above its 0.600 mA rating} \
                [lindex [dict get $result problems] 0]] : 1}]
    } -result [list $problems 1]
}

# Space between the buses

source [file join tests cases open_mirror_ring.tcl]

# Ports on Metal2 that a flood from the raster's edge reaches, passing every cell but the Metal1
# of the ring's net B, corner to corner as well. A closed ring keeps every bus from it.
proc mirror_ring_reaches {cell} {
    set model [finrx::drawn::model $cell]
    set nx [dict get $model nx]
    set ny [dict get $model ny]
    set ring [lsort -unique [lmap port [dict get $model ports] {
        if {[dict get $port name] ne "B"} continue
        dict get $port net
    }]]
    if {[llength $ring] != 1} {
        error "the ring of $cell lies on [llength $ring] Metal1 nets, not one"
    }

    # Seed the flood at the raster's edge
    set seen [lrepeat [expr {$nx * $ny}] 0]
    set queue {}
    for {set i 0} {$i < $nx} {incr i} {
        lappend queue $i [expr {($ny - 1) * $nx + $i}]
    }
    for {set j 0} {$j < $ny} {incr j} {
        lappend queue [expr {$j * $nx}] [expr {$j * $nx + $nx - 1}]
    }
    set queue [lmap index $queue {
        if {[lindex $seen $index] || [on_mirror_ring $model $index $ring]} continue
        lset seen $index 1
        set index
    }]

    # Flood and collect the Metal2 nets reached
    set reached {}
    for {set head 0} {$head < [llength $queue]} {incr head} {
        set index [lindex $queue $head]
        if {[dict exists $model covered MET2,$index]} {
            dict set reached [dict get $model nets MET2,$index] 1
        }
        set i [expr {$index % $nx}]
        set j [expr {$index / $nx}]
        foreach {di dj} {-1 -1 0 -1 1 -1 -1 0 1 0 -1 1 0 1 1 1} {
            set ni [expr {$i + $di}]
            set nj [expr {$j + $dj}]
            if {$ni < 0 || $nj < 0 || $ni >= $nx || $nj >= $ny} continue
            set next [expr {$nj * $nx + $ni}]
            if {[lindex $seen $next] || [on_mirror_ring $model $next $ring]} continue
            lset seen $next 1
            lappend queue $next
        }
    }
    set names {}
    foreach net [dict keys $reached] {
        lappend names {*}[finrx::drawn::port_names $model $net]
    }
    lsort -unique $names
}

proc on_mirror_ring {model index ring} {
    expr {[dict exists $model covered MET1,$index] && [dict get $model nets MET1,$index] eq $ring}
}

# The default space is the least, 0.22 um, and the greatest is 5 um. The spaces are read from
# the square pins at the buses' left ends.
foreach {case arguments space} {
    default     {}                      0.22
    wide        {-bus_space 1.0}        1.00
    greatest    {-bus_space 5.0}        5.00
} {
    test hv_mirror-bus-space-$case "buses $space um apart inside a closed ring, $arguments" -body {
        set cell t_mirror_space_$case
        finrx::hv_mirror $cell -type nmos -w 1.0 -l 0.45 -fingers 1 -ratios {1 1} {*}$arguments
        lassign [mirror_bus $cell VSS] rail_low rail_high
        lassign [mirror_bus $cell OUT1] out1_low out1_high
        lassign [mirror_bus $cell OUT2] out2_low out2_high
        list [format %.2f [expr {$rail_low - $out1_high}]] [format %.2f [expr {$out1_low - $out2_high}]] \
            [mirror_ring_reaches $cell]
    } -result [list $space $space {}]
}

test hv_mirror-bus-space-pmos "a pmos mirror's buses 1 um apart inside its closed ring" -body {
    finrx::hv_mirror t_mirror_space_p -type pmos -w 2.0 -l 0.5 -fingers 2 -ratios {3 3} -bus_space 1.0
    lassign [mirror_bus t_mirror_space_p VDD] rail_low rail_high
    lassign [mirror_bus t_mirror_space_p OUT1] out1_low out1_high
    lassign [mirror_bus t_mirror_space_p OUT2] out2_low out2_high
    list [format %.2f [expr {$rail_low - $out1_high}]] [format %.2f [expr {$out1_low - $out2_high}]] \
        [mirror_ring_reaches t_mirror_space_p]
} -result {1.00 1.00 {}}

test hv_mirror-bus-space-open "a gap in the ring's lower side lets the flood reach every bus" -body {
    finrx::hv_mirror t_mirror_space_open -type nmos -w 1.0 -l 0.45 -fingers 1 -ratios {1 1} -bus_space 1.0
    open_mirror_ring t_mirror_space_open 0.3
    mirror_ring_reaches t_mirror_space_open
} -result {OUT1 OUT2 VSS}

test hv_mirror-bus-space-call "the space is in the call, and the check reads the cell back" -body {
    set netlist [file join $finrx::build_dir netlist t_mirror_space_wide.spice]
    set call [dict get [finrx::built_netlist $netlist] call]
    set result [finrx::mirror::check t_mirror_space_wide $call]
    list [lrange $call end-3 end] [dict get $result drawn] [dict get $result problems] \
        [dict get $result wires verdict]
} -result {{-bus_space 1.0 -outer drain} D1R2D {} pass}

# With sources outside, the first and last strips of every unit lie on the rail, and the check
# reads the same order back
test hv_mirror-outer-source "a pmos mirror with sources on the outer strips" -body {
    finrx::hv_mirror t_mirror_outer -type pmos -w 2.0 -l 0.5 -fingers 2 -ratios {3 3} -outer source
    set netlist [file join $finrx::build_dir netlist t_mirror_outer.spice]
    set call [dict get [finrx::built_netlist $netlist] call]
    set result [finrx::mirror::check t_mirror_outer $call]
    set unit [finrx::mirror::unit [lindex [dict get [finrx::drawn::placed t_mirror_outer sg13_hv_*] masters] 0] 2 source]
    list [lrange $call end-1 end] [dict get $unit terminals] [dict get $result drawn] \
        [dict get $result problems] [dict get $result wires verdict]
} -result {{-outer source} {S D S} D121R221D {} pass}

# Units read through each of Magic's eight orientations: the rectangles of a turned master
# land where Magic puts the same shapes in a use. The master's outline is 0 0 2 3, so its
# Metal2 square lies at 0.5 1.0 1.0 1.5 from the centre.
foreach orientation {0 90 180 270 h v 90h 90v} {
    test hv_mirror-turn-$orientation "a shape of a use placed $orientation" -body {
        load t_turn_master -silent
        box 0 0 0 0
        finrx::rect metal1 0 0 2.0 1.0
        finrx::rect metal1 0 0 0.5 3.0
        finrx::rect metal2 1.5 2.5 2.0 3.0
        set name t_turn_[string map {h f} $orientation]
        load $name -silent
        finrx::place t_turn_master 4.0 5.0 U1 $orientation
        lassign [finrx::uses $name] use
        lassign $use instance master outline turned
        lassign $outline ux1 uy1 ux2 uy2
        set want [finrx::mirror::shift [finrx::drawn::turn {0.5 1.0 1.0 1.5} $turned] \
            [expr {($ux1 + $ux2) / 2.0}] [expr {($uy1 + $uy2) / 2.0}]]
        set found [finrx::drawn::boxes $name MET2]
        list [llength $found] [expr {[lmap value [lindex $found 0] {format %.3f $value}] eq \
            [lmap value $want {format %.3f $value}]}]
    } -result {1 1}
}

test hv_mirror-turn-bad "an orientation that cannot be read stops" -body {
    list [catch {finrx::drawn::turn {0 0 1 1} 45} message] $message
} -result {1 {finrx: cannot read the orientation '45'}}

test hv_mirror-check-no_units "a cell without mirror units fails the check" -body {
    load t_mirror_none -silent
    finrx::rect metal1 0 0 2.0 1.0
    dict get [finrx::mirror::check t_mirror_none "finrx::hv_mirror t_mirror_none -ratios 1"] problems
} -result {{the units come from 0 cells, not one}}

test hv_mirror-check-garbled "a call that is not a mirror's stops the check" -body {
    list [catch {finrx::mirror::check t_mirror_none "finrx::hv_mirror t_mirror_none -bends 2"} message] $message
} -result {1 {finrx: unknown option '-bends', expected one of -type, -w, -l, -fingers, -ratios, -reference, -dummies, -current, -bus_space, -outer}}
