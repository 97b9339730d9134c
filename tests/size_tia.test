# TIA sizing script

# Run the script and return its exit code and output
proc size_tia {args} {
    set code [catch {exec tclsh scripts/size_tia.tcl {*}$args 2>@1} output]
    list $code $output
}

# A figure that the script printed as "size_tia: name = value"
proc size_figure {output name} {
    if {![regexp -line "^size_tia: $name = (\\S+)\$" $output -> value]} {
        error "size_tia printed no $name"
    }
    return $value
}

# The options that the script chose for a cell
proc size_cell {output cell} {
    if {![regexp -line "^size_tia: $cell +(-.*)\$" $output -> options]} {
        error "size_tia printed no sizes for $cell"
    }
    return $options
}

proc within {value hand tolerance} {
    expr {abs($value / $hand - 1) <= $tolerance}
}

# Hand calculation for the Makefile's targets, -zt 69.5 -ic 0.6 -assist 0.15 -reference 0.05
# -vdd 1.5. VT = 1.380649e-23 * 300.15 / 1.602176634e-19 = 25.865 mV. Each of the 4 units
# carries 0.15 mA, so VBE = 0.798 V, and IB = 0.6 / 797 = 0.753 uA. gm = 0.6 mA / (1.018 *
# 25.865 mV) = 22.787 mS, which the 28.5 / 4 Ohm of emitter resistance lowers to
# 22.787 / (1 + 0.022787 * 7.125) = 19.604 mS.
# RC = (1.5 - 0.8004) / (0.6 + 0.00075 - 0.15) mA = 1552 Ohm, with the collector at VBE plus
# 0.753 uA through RF.
# Without rpi, |Zt| = (gm RF - 1) RC / (1 + gm RC), so 69.5 dBOhm = 2985.4 Ohm needs
# RF = (2985.4 * (1 + 30.43) / 1552 + 1) / 0.019604 = 3135 Ohm.
# The reference resistor is (1.5 - 0.772) / 50 uA = 14560 Ohm.
# The supply current is 2 * (0.6 + 0.00075) + 2 * 0.05 = 1.3015 mA.
test size_tia-hand "the sizes of the Makefile's targets against the hand calculation, within 1 %" -body {
    lassign [size_tia -zt 69.5 -ic 0.6 -assist 0.15 -reference 0.05 -vdd 1.5] code output
    list $code \
        [within [size_figure $output rf_ohm] 3135 0.01] \
        [within [size_figure $output rc_ohm] 1552 0.01] \
        [within [size_figure $output rref_ohm] 14560 0.01] \
        [within [size_figure $output idd_ma] 1.3015 0.01] \
        [within [size_figure $output zt_dbohm] 69.5 0.01]
} -result {0 1 1 1 1 1}

# One rppd segment 1 um wide and 3.6 um long is 1000.4 Ohm, so 3135 Ohm takes 3 segments of
# (1045 - 70) / (260 / 1.006) = 3.77 um and 1552 Ohm takes 2 of (776 - 70) / 258.45 = 2.73 um.
# A 0.5 um segment of 3.6 um is 1989.8 Ohm, so 14560 Ohm takes 7 segments of
# (2080 - 140) / (260 / 0.506) = 3.78 um. At 2 um the head is 70 * 1.006 / 2.006 = 35.1 Ohm, so
# the output resistor's 150 Ohm takes one segment of (150 - 35.1) / (260 / 2.006) = 0.89 um.
test size_tia-segments "the resistor arrays' segments for the Makefile's targets" -body {
    lassign [size_tia -zt 69.5 -ic 0.6 -assist 0.15 -reference 0.05 -vdd 1.5 -rout 150] code output
    set result [list $code]
    foreach cell {rf rc ro rref} {
        set options [size_cell $output $cell]
        lappend result [dict get $options -w] [dict get $options -segments]
    }
    lappend result [within [dict get [size_cell $output rf] -l] 3.77 0.01]
    lappend result [within [dict get [size_cell $output rc] -l] 2.73 0.01]
    lappend result [within [dict get [size_cell $output ro] -l] 0.89 0.01]
    lappend result [within [dict get [size_cell $output rref] -l] 3.78 0.01]
    lappend result [dict get [size_cell $output assist] -ratios]
} -result {0 1.0 3 1.0 2 2.0 1 0.5 7 1 1 1 1 {3 3}}

# Only the assist mirror, whose two outputs are the collectors, spreads its buses
test size_tia-bus-space "the assist mirror's buses 1 um apart and the bias mirror's at the default" -body {
    lassign [size_tia -zt 69.5 -ic 0.6 -assist 0.15 -reference 0.05 -vdd 1.5] code output
    list $code [dict get [size_cell $output assist] -bus_space] [dict exists [size_cell $output bias] -bus_space]
} -result {0 1.0 0}

# Each refusal just past its bound, beside a call just inside it. RF halved gives 66 dBOhm
# where RF = 2 * (1995.3 * 31.39 / 1550.3 + 1) / 0.019604 = 4224 Ohm, which gives 72.13 dBOhm.
# The pair rates a unit for 0.4 mA, which the margin of 1.5 reaches at -ic 4 * 0.4 / 1.5 =
# 1.0667 mA. A segment of 0.5 um, the least, is 199 Ohm at 1 um width, which RC reaches at
# -vdd 0.8004 + 199 * 0.45075e-3 = 0.890 V. The collector sits at 0.8004 V. The output resistor's
# one segment of 2 um width reaches 0.5 um at -rout 35.1 + 0.5 * 129.6 = 99.9 Ohm.
foreach {case arguments pattern} {
    half_rf     {-zt 72.2}                  {*half of it still gives 66.0*}
    half_rf_in  {-zt 72.05}                 {}
    below       {-zt 65.99}                 {*below the specification's 66 dBOhm*}
    below_in    {-zt 66.0}                  {}
    unit        {-ic 1.068}                 {*above the 0.4 mA that hbt_pair rates a unit for*}
    unit_in     {-ic 1.066}                 {}
    assist      {-assist 0.6}               {*must be below -ic 0.600 mA*}
    assist_in   {-assist 0.55}              {}
    ratio       {-assist 0.1516}            {*not a whole multiple of -reference 0.0500 mA*}
    ratio_in    {-assist 0.1515}            {}
    segment     {-vdd 0.88}                 {*needs segments 0.4* um long*}
    segment_in  {-vdd 0.90}                 {}
    headroom    {-vdd 0.799}                {*leaves no headroom above the collector at 0.800 V*}
    output      {-rout 99}                  {*99 Ohm needs segments 0.49 um long at 2.0 um width*}
    output_in   {-rout 100}                 {}
    unreachable {-zt 100}                   {*no feedback resistor up to 100000 Ohm reaches 100.0 dBOhm*}
} {
    test size_tia-bound-$case "size_tia $arguments" -body {
        lassign [size_tia {*}$arguments] code output
        if {$pattern eq ""} {
            list $code [regexp -line {^size_tia: predicted at typical} $output]
        } else {
            list $code [string match $pattern $output]
        }
    } -result [expr {$pattern eq "" ? {0 1} : {1 1}}]
}

# The dummy capacitor: 3 by 3 cap_cmim units of side s give 9 (1.5 s^2 + 0.16 s) fF. With no
# wiring, 150 fF needs 16.667 fF a unit, s = (sqrt(0.16^2 + 6 * 16.667) - 0.16) / 3 = 3.2804 um,
# drawn as 3.28 um, 149.96 fF. DIN's 4.42 fF more wiring leaves 145.58 fF, s = 3.2310 um, drawn as
# 3.23 um, 145.50 fF. A negative difference makes the capacitor larger: 152 fF, s = 3.3026 um, drawn
# as 3.30 um, 151.77 fF.
foreach {case wiring side capacitance} {
    none     0      3.28 149.96
    wiring   4.42   3.23 145.50
    negative -2     3.30 151.77
} {
    test size_tia-capacitor-$case "the dummy capacitor with -cwiring $wiring against the hand value" -body {
        lassign [size_tia -cwiring $wiring] code output
        set options [size_cell $output cd]
        list $code [dict get $options -side] [dict get $options -rows] [dict get $options -columns] \
            [dict get $options -dummies] [format %.2f [size_figure $output cd_ff]]
    } -result [list 0 $side 3 3 0 $capacitance]
}

# The least unit of 2.0 um is 56.88 fF: -cwiring 93.0 leaves 57.0 fF, s = 2.0018, drawn as 2.00;
# 93.5 leaves 56.5 fF, s = 1.9931, drawn as 1.99. The largest of 30 um is 12193.2 fF: -cwiring
# -12000 gives s = 29.947, and -12100 gives 30.07.
foreach {case wiring pattern} {
    small       93.5        {*a dummy capacitor of 56.5 fF needs units of 1.99 um, outside 2.0 to 30.0 um*}
    small_in    93.0        {}
    large       -12100      {*a dummy capacitor of 12250.0 fF needs units of 30.07 um, outside 2.0 to 30.0 um*}
    large_in    -12000      {}
} {
    test size_tia-capacitor-bound-$case "size_tia -cwiring $wiring" -body {
        lassign [size_tia -cwiring $wiring] code output
        if {$pattern eq ""} {
            list $code [regexp -line {^size_tia: predicted at typical} $output]
        } else {
            list $code [string match $pattern $output]
        }
    } -result [expr {$pattern eq "" ? {0 1} : {1 1}}]
}

# Missing and garbled arguments
foreach {case arguments pattern} {
    odd         {-zt}                       {*every option needs a value*}
    word        {-zt high}                  {*-zt must be a positive number, got 'high'*}
    nan         {-ic nan}                   {*-ic must be a positive number, got 'nan'*}
    negative    {-vdd -1.5}                 {*-vdd must be a positive number*}
    zero        {-reference 0}              {*-reference must be a positive number*}
    no_output   {-rout 0}                   {*-rout must be a positive number*}
    wiring_word {-cwiring some}             {*-cwiring must be a number, got 'some'*}
    wiring_nan  {-cwiring nan}              {*-cwiring must be a number, got 'nan'*}
    unknown     {-gain 10}                  {*unknown option '-gain'*}
    bare        {zt 69}                     {*unknown option 'zt'*}
    folder      {-out nokit/sizes.tcl}      {*nokit/sizes.tcl*}
} {
    test size_tia-bad-$case "size_tia $arguments fails" -body {
        lassign [size_tia {*}$arguments] code output
        list $code [string match $pattern $output]
    } -result {1 1}
}

# The committed sizes file is what its first line's command writes
test size_tia-committed "blocks/tia/sizes.tcl is the output of the command on its first line" -body {
    set in [open blocks/tia/sizes.tcl]
    set committed [read $in]
    close $in
    regexp {^# Generated by scripts/size_tia.tcl, with: tclsh scripts/size_tia.tcl (.*) -out blocks/tia/sizes.tcl\n} \
        $committed -> arguments
    set out [file join $finrx::build_dir sizes.tcl]
    lassign [size_tia {*}$arguments -out $out] code output
    set in [open $out]
    set fresh [read $in]
    close $in
    list $code [string equal [string map [list $out blocks/tia/sizes.tcl] $fresh] $committed]
} -result {0 1}

# The same targets as the Makefile's
test size_tia-makefile "the Makefile's TIA_TARGETS are the committed file's" -body {
    set in [open Makefile]
    set makefile [read $in]
    close $in
    set in [open blocks/tia/sizes.tcl]
    set committed [gets $in]
    close $in
    regexp -line {^TIA_TARGETS = (.*)$} $makefile -> targets
    string match "*size_tia.tcl $targets -out blocks/tia/sizes.tcl" $committed
} -result 1

# The drawn currents for the Makefile's targets: 1.5 times the typical currents, 0.15 mA a unit,
# 0.6 + 0.00075 - 0.15 = 0.45075 mA in RC and 0.05 mA in the mirrors' references, and for RF
# the base current at the least beta, 1.5 * 0.6 / 317 = 0.00284 mA
test size_tia-currents "the cells' drawn currents for the Makefile's targets" -body {
    lassign [size_tia -zt 69.5 -ic 0.6 -assist 0.15 -reference 0.05 -vdd 1.5] code output
    list $code [dict get [size_cell $output pair] -unit_current] \
        [dict get [size_cell $output rf] -current] [dict get [size_cell $output rc] -current] \
        [dict get [size_cell $output rref] -current] [dict get [size_cell $output assist] -current] \
        [dict get [size_cell $output bias] -current]
} -result {0 0.225 0.003 0.676 0.075 0.075 0.075}
