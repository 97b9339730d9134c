# Largest HBT collector-emitter voltage of a bench run

proc vce_max {log raw} {
    set code [catch {exec tclsh scripts/vce_max.tcl $log $raw 2>@1} output]
    list $code $output
}

proc vce_case {log raw} {
    vce_max [file join tests cases $log.out] [file join tests cases $raw.ascii]
}

# Two HBTs at 1.2 V and 1.3 V, listed in both orders, with the voltages in both orders
foreach {case log raw expected} {
    first           vce_two             vce_two             {q.x2.qnpn13g2 1.3}
    second          vce_two             vce_two_reversed    {q.x1.qnpn13g2 1.3}
    swapped_first   vce_two_swapped     vce_two             {q.x2.qnpn13g2 1.3}
    swapped_second  vce_two_swapped     vce_two_reversed    {q.x1.qnpn13g2 1.3}
    emitter         vce_two             vce_two_emitter     {q.x1.qnpn13g2 1.2}
    transient       vce_two             vce_tran            {q.x1.qnpn13g2 1.45}
    blank_lines     vce_two             vce_tran_blank      {q.x1.qnpn13g2 1.45}
    grounded        vce_grounded        vce_two             {q.x1.qnpn13g2 0.0}
} {
    test vce_max-largest-$case "the largest VCE of $log with $raw" -body {
        lassign [vce_case $log $raw] code output
        regexp -line {largest at (\S+)$} $output -> device
        regexp -line {^vce_max_v = (\S+)$} $output -> value
        list $code $device $value
    } -result [list 0 {*}$expected]
}

# Missing and garbled inputs
foreach {case log raw pattern} {
    no_hbt          vce_no_hbt          vce_two             {*holds no HBT*}
    no_listing      vce_no_listing      vce_two             {*holds no expanded listing*}
    garbled_log     vce_garbled         vce_two             {*cannot read the nodes of q.x2.qnpn13g2*}
    garbled_raw     vce_two             vce_garbled         {*cannot read v(c2) at point 0*}
    complex         vce_two             vce_complex         {*holds complex values*}
    short           vce_two             vce_short           {*point 1 of*}
    missing_node    vce_two             vce_missing_node    {*node c2 of q.x2.qnpn13g2 is not in the raw file*}
    no_log          nokit               vce_two             {*cannot read the bench's output*}
    no_raw          vce_two             nokit               {*cannot read the raw file*}
} {
    test vce_max-bad-$case "vce_max on $log with $raw fails" -body {
        lassign [vce_case $log $raw] code output
        list $code [string match $pattern $output] [regexp -line {^vce_max_v = } $output]
    } -result {1 1 0}
}

test vce_max-usage "vce_max with one argument fails" -body {
    list [catch {exec tclsh scripts/vce_max.tcl tests/cases/vce_two.out 2>@1} output] \
        [string match *usage* $output]
} -result {1 1}

# The TIA's schematic with one more HBT held at a given VCE, through ngspice with the kit's
# typical models, as a bench of signoff/tia.toml runs it
proc vce_extra {vextra} {
    set in [open [file join tests cases vce_extra_hbt.sp]]
    set case [string map [list ".param vextra = 1.6" ".param vextra = $vextra"] [read $in]]
    close $in
    set deck [file join $finrx::build_dir vce_extra_$vextra.sp]
    set out [open $deck w]
    puts $out "vce_max case"
    puts $out {.include $ROOT/models/photodiode.sp}
    puts $out $case
    puts $out ".control\nop\nset filetype=ascii\nwrite op.raw\nlisting expand\n.endc\n.end"
    close $out
    set folder [lindex [tia_bench vce_extra_$vextra $deck {tt typ typ typ 1.5 27}] 0]
    vce_max [file join $folder run.log] [file join $folder op.raw]
}

foreach {case vextra expected} {
    over    1.6     {1 0}
    under   1.49    {1 1}
} {
    test vce_max-tia-$case "the TIA with one more HBT at $vextra V" -body {
        lassign [vce_extra $vextra] code output
        regexp -line {^vce_max_v = (\S+)$} $output -> value
        regexp -line {^vce_max: ([0-9]+) HBTs} $output -> count
        list $code $count [expr {abs($value - $vextra) < 1e-6}] [expr {$value <= 1.5}]
    } -result [list 0 11 {*}$expected]
}
