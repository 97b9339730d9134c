# Hand values of the arrays and mirrors, and make characterise

# Hand values at one point each. An rppd segment 1 um wide and 3.6 um long is
# 260 * 3.6 / 1.006 + 2 * 35 / 1 = 1000.4175 Ohm, and one 0.5 um wide
# 260 * 3.6 / 0.506 + 2 * 35 / 0.5 = 1989.8024 Ohm.
foreach {case call value} {
    series      {finrx::rppd_array r -w 1.0 -l 3.6 -segments 3 -connection series -dummies 1 -current 0.5}     3001.2525
    parallel    {finrx::rppd_array r -w 1.0 -l 3.6 -segments 2 -connection parallel -dummies 1 -current 1.0}   500.2087
    narrow      {finrx::rppd_array r -w 0.5 -l 3.6 -segments 5 -connection series -dummies 1 -current 0.15}    9949.0119
} {
    test characterise-hand-rppd-$case "hand resistance of $call" -body {
        expr {abs([finrx::hand::rppd $call] - $value) < 1e-3}
    } -result 1
}

# Nine 3.3 um units: 9 * (1.5 * 3.3^2 + 0.04 * 4 * 3.3) = 151.767 fF. Without dummies the
# MIM space is 0.6 um, and the TopMetal1 sheet, 3 * 3.3 + 2 * 0.6 - 0.4 = 10.7 um a side, lies
# over Metal5 on 10.7^2 - 9.5^2 = 24.24 um2 outside the MIMs, at 0.0425 fF/um2: 1.0302 fF.
# Four 2.85 um units give 50.559 fF, and (5.9^2 - 5.3^2) * 0.0425 = 0.2856 fF more.
foreach {case call value} {
    plain       {finrx::cmim_array c -side 3.3 -rows 3 -columns 3 -dummies 0}      152.7972
    small       {finrx::cmim_array c -side 2.85 -rows 2 -columns 2 -dummies 0}     50.8446
} {
    test characterise-hand-cmim-$case "hand capacitance of $call" -body {
        expr {abs([finrx::hand::cmim $call] - $value) < 1e-3}
    } -result 1
}

# The same nine units in the open ring, 1.24 um apart. The sheet, 3 * 3.3 + 2 * 1.24 - 0.4 =
# 11.98 um a side, lies over Metal5 on 11.98^2 - 9.5^2 = 53.2704 um2: 2.2640 fF. The PLUS
# track, 2.9 um wide, runs from the sheet at 4.54 + 0.2 = 4.74 um down to the Metal5 edge at
# -0.6 um, 5.34 um over Metal5: 2.9 * 5.34 * 0.0425 = 0.6582 fF. The walls, 2 um high, face
# the dummies 1.64 um away along the sheet's 47.92 um round, less the 3.3 + 2 * 1.24 + 0.4 =
# 6.18 um of its lower edge above the opening and the gaps beside it, and along the track's
# two sides of 2.9 um: 47.54 um, and 8.854e-3 * 4.1 * 2 / 1.64 * 47.54 = 2.1046 fF. In all
# 151.767 + 2.2640 + 0.6582 + 2.1046 = 156.794 fF.
#
# The least unit of 2 um in its open ring, 1.28 um from its neighbours: 1.5 * 4 + 0.04 * 8
# = 6.32 fF. Its sheet, 1.64 um a side, lies on the MIM alone. Its track, 1.64 um wide, runs
# 3.28 + 0.18 + 0.6 = 4.06 um over Metal5: 1.64 * 4.06 * 0.0425 = 0.2830 fF. Its whole lower
# edge lies above the opening, so the walls face the dummies along 3 * 1.64 + 2 * 1.64 =
# 8.2 um: 8.854e-3 * 4.1 * 2 / 1.64 * 8.2 = 0.3630 fF. In all 6.966 fF.
foreach {case call value} {
    ring        {finrx::cmim_array c -side 3.3 -rows 3 -columns 3 -dummies 1}      156.794
    least       {finrx::cmim_array c -side 2.0 -rows 1 -columns 1 -dummies 1}      6.966
} {
    test characterise-hand-cmim-$case "hand capacitance of $call, within 1 %" -body {
        expr {abs([finrx::hand::cmim $call] / $value - 1) < 0.01}
    } -result 1
}

foreach {case call pattern} {
    other       {finrx::hbt_pair p -units 2}                        {*is not a call of finrx::rppd_array}
    missing     {finrx::rppd_array r -w 1.0 -l 3.6 -segments 3}    {*does not give -connection}
    odd         {finrx::rppd_array r -w}                            {*is not a call of finrx::rppd_array}
    garbled     "finrx::rppd_array r \{-w"                          {*is not a call of finrx::rppd_array}
    connection  {finrx::rppd_array r -w 1.0 -l 3.6 -segments 3 -connection star}   {*unknown connection 'star'*}
} {
    test characterise-hand-bad-$case "a call that gives no hand value: $call" -body {
        list [catch {finrx::hand::rppd $call} message] [string match $pattern $message]
    } -result {1 1}
}

# The mirror's ratios are those of its call
test characterise-hand-mirror "hand ratios of a mirror of two outputs" -body {
    finrx::hand::mirror {finrx::hv_mirror m -type pmos -ratios {3 1} -reference 2}
} -result {3 1}

foreach {case call pattern} {
    other       {finrx::rppd_array r -w 1.0}                        {*is not a call of finrx::hv_mirror}
    missing     {finrx::hv_mirror m -type nmos}                     {*does not give -ratios}
    empty       {finrx::hv_mirror m -ratios {}}                     {*gives no ratios}
    zero        {finrx::hv_mirror m -ratios {2 0}}                  {*gives the ratio '0', which is not a whole number of at least 1}
    word        {finrx::hv_mirror m -ratios half}                   {*gives the ratio 'half'*}
} {
    test characterise-hand-mirror-bad-$case "a mirror call that gives no hand ratio: $call" -body {
        list [catch {finrx::hand::mirror $call} message] [string match $pattern $message]
    } -result {1 1}
}

# Extracted against hand values, just inside and just past 5 % each way, and by a factor of 2
foreach {case measured problems} {
    inside_high     104.99  0
    past_high       105.01  1
    inside_low      95.01   0
    past_low        94.99   1
    double          200     1
    half            50      1
} {
    test characterise-compare-$case "an extracted $measured against a hand 100" -body {
        llength [finrx::hand::compare $measured 100]
    } -result $problems
}

foreach {case measured hand} {
    empty       ""      100
    word        many    100
    zero        0       100
    negative    -100    100
    hand_zero   100     0
} {
    test characterise-compare-bad-$case "a value that cannot be compared: '$measured' '$hand'" -body {
        catch {finrx::hand::compare $measured $hand}
    } -result 1
}

# The bottom plate must carry more substrate capacitance than the top plate, in both orders
foreach {case plus minus problems} {
    right       0.38    9.09    0
    swapped     9.09    0.38    1
    equal       1.0     1.0     1
} {
    test characterise-plates-$case "PLUS $plus fF and MINUS $minus fF to the substrate" -body {
        set result [finrx::hand::plates $plus $minus]
        list [llength $result] [expr {$problems ? [string match {the bottom plate is on PLUS*} [lindex $result 0]] : 1}]
    } -result [list $problems 1]
}

test characterise-plates-bad "a garbled substrate capacitance stops the comparison" -body {
    list [catch {finrx::hand::plates 0.38 nan}] [catch {finrx::hand::plates -1 2}]
} -result {1 1}

# The summary line of signoff sim
foreach {case output pattern} {
    two_lines   "rppd typical: r_a_ohm=1\nrppd typical: r_a_ohm=2"  {*printed 2 summary lines for rppd at typical, not one}
    no_line     "cmim typical: c_a_ff=1"                            {*printed 0 summary lines for rppd at typical, not one}
    garbled     "rppd typical: r_a_ohm=1, r_b_ohm"                  {*cannot read the figure 'r_b_ohm' of rppd}
    word        "rppd typical: r_a_ohm=nan1"                        {*cannot read the figure 'r_a_ohm=nan1' of rppd}
} {
    test characterise-figures-$case "a summary that cannot be read: $case" -body {
        list [catch {finrx::hand::figures [subst -nocommands -novariables $output] rppd typical} message] \
            [string match $pattern $message]
    } -result {1 1}
}

test characterise-figures "figures of a summary line" -body {
    finrx::hand::figures "x\nrppd typical: r_500_ohm=497.45, r_3k_ohm=2984.7\nNot a sign-off." rppd typical
} -result {r_500_ohm 497.45 r_3k_ohm 2984.7}

# scripts/characterise.tcl in built folders, with signoff sim stood in for

# The stand-in prints the same figures at every corner
proc run_characterise {folder cells output {code 0}} {
    set lines {}
    foreach corner {typical worst best} {
        lappend lines [regsub {^(rppd|cmim|mirror) typical:} $output "\\1 $corner:"]
    }
    set output [join $lines {\n}]
    set fake [list sh [file join [pwd] tests cases fake_signoff.sh]]
    set script [file join [pwd] scripts characterise.tcl]
    lassign [run_in $folder [list env FINRX_CELLS=$cells SIGNOFF=$fake FAKE_SIGNOFF_OUTPUT=$output \
        FAKE_SIGNOFF_CODE=$code tclsh $script]] status printed
    list $status [lindex [regexp -all -inline -line {^characterise: .*$} $printed] end]
}

set rppd_call "finrx::rppd_array rppd_array_x -w 1.0 -l 3.6 -segments 3 -connection series -dummies 1 -current 0.5"
set rppd_netlist "* rppd_array_x\n* drawn with $rppd_call\n.subckt rppd_array_x R1 R2 VSS\n.ends rppd_array_x"
set cmim_call "finrx::cmim_array cmim_array_y -side 3.3 -rows 3 -columns 3 -dummies 1"
set cmim_netlist "* cmim_array_y\n* drawn with $cmim_call\n.subckt cmim_array_y PLUS MINUS\n.ends cmim_array_y"
set least_call "finrx::cmim_array cmim_array_least -side 2.0 -rows 1 -columns 1 -dummies 1"
set least_netlist "* cmim_array_least\n* drawn with $least_call\n.subckt cmim_array_least PLUS MINUS\n.ends cmim_array_least"
set mirror_call "finrx::hv_mirror hv_mirror_m -type nmos -w 1.0 -l 0.45 -fingers 1 -ratios {3 1} -reference 1 -dummies 1 -current 0.05"
set mirror_netlist "* hv_mirror_m\n* drawn with $mirror_call\n.subckt hv_mirror_m IREF VSS OUT1 OUT2 B\n.ends hv_mirror_m"
set pair_netlist "* hbt_pair_z\n* drawn with finrx::hbt_pair hbt_pair_z -units 1\n.subckt hbt_pair_z A\n.ends hbt_pair_z"

foreach {case netlists cells output code expected} {
    passed      rppd    ""                  {rppd typical: r_x_ohm=2984.7}          0
        {0 {characterise: 0 problems in 1 cells, 0 listed misses}}
    doubled     rppd    ""                  {rppd typical: r_x_ohm=6002.5}          0
        {1 {characterise: 1 problems in 1 cells, 0 listed misses}}
    missing     rppd    ""                  {rppd typical: r_y_ohm=2984.7}          0
        {1 {characterise: the rppd bench printed no r_x_ohm for rppd_array_x}}
    garbled     rppd    ""                  {rppd typical: r_x_ohm=}                0
        {1 {characterise: finrx: cannot read the figure 'r_x_ohm=' of rppd}}
    sim_failed  rppd    ""                  {signoff: no such bench}                1
        {1 {characterise: signoff sim of rppd failed: signoff: no such bench}}
    sim_error   rppd    ""                  {rppd typical: ngspice: Error: RHS invalid}     1
        {1 {characterise: signoff sim of rppd failed: rppd typical: ngspice: Error: RHS invalid}}
    plates      cmim    ""                  {cmim typical: c_y_ff=158.6, c_plus_sub_y_ff=0.3847, c_minus_sub_y_ff=9.092}  0
        {0 {characterise: 0 problems in 1 cells, 0 listed misses}}
    swapped     cmim    ""                  {cmim typical: c_y_ff=158.6, c_plus_sub_y_ff=9.092, c_minus_sub_y_ff=0.3847}  0
        {1 {characterise: 1 problems in 1 cells, 0 listed misses}}
    listed_miss least   ""                  {cmim typical: c_least_ff=8.0141, c_plus_sub_least_ff=0.1122, c_minus_sub_least_ff=2.807}  0
        {0 {characterise: 0 problems in 1 cells, 1 listed misses}}
    listed_pass least   ""                  {cmim typical: c_least_ff=6.966, c_plus_sub_least_ff=0.1122, c_minus_sub_least_ff=2.807}  0
        {1 {characterise: 1 problems in 1 cells, 1 listed misses}}
    mirror      mirror  ""                  {mirror typical: ratio_m_out1=2.9778, ratio_m_out2=1.0}   0
        {0 {characterise: 0 problems in 1 cells, 0 listed misses}}
    mirror_high mirror  ""                  {mirror typical: ratio_m_out1=3.14, ratio_m_out2=1.0499}  0
        {0 {characterise: 0 problems in 1 cells, 0 listed misses}}
    mirror_over mirror  ""                  {mirror typical: ratio_m_out1=3.16, ratio_m_out2=1.0}     0
        {1 {characterise: 1 problems in 1 cells, 0 listed misses}}
    mirror_under mirror ""                  {mirror typical: ratio_m_out1=3.0, ratio_m_out2=0.9499}   0
        {1 {characterise: 1 problems in 1 cells, 0 listed misses}}
    mirror_swap mirror  ""                  {mirror typical: ratio_m_out1=1.0, ratio_m_out2=3.0}      0
        {1 {characterise: 2 problems in 1 cells, 0 listed misses}}
    mirror_lost mirror  ""                  {mirror typical: ratio_m_out1=3.0}                        0
        {1 {characterise: the mirror bench printed no ratio_m_out2 for hv_mirror_m at typical}}
    no_array    pair    ""                  {}                                      0
        {1 {characterise: no built rppd_array, cmim_array or hv_mirror cell in build/netlist}}
    named_pair  pair    hbt_pair_z          {}                                      0
        {1 {characterise: hbt_pair_z was drawn with finrx::hbt_pair, which has no characterisation bench}}
    unknown     rppd    nokit_array         {}                                      0
        {1 {characterise: no built netlist for nokit_array}}
} {
    test characterise-script-$case "make characterise on the case $case" -body {
        set texts [dict create]
        if {$netlists eq "rppd"} {dict set texts rppd_array_x $rppd_netlist}
        if {$netlists eq "cmim"} {dict set texts cmim_array_y $cmim_netlist}
        if {$netlists eq "pair"} {dict set texts hbt_pair_z $pair_netlist}
        if {$netlists eq "least"} {dict set texts cmim_array_least $least_netlist}
        if {$netlists eq "mirror"} {dict set texts hv_mirror_m $mirror_netlist}
        run_characterise [built_folder characterise_$case $texts] $cells $output $code
    } -result $expected
}
