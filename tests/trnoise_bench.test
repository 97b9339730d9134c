# TIA trnoise bench on any netlist, scripts/trnoise_bench.tcl

source [file join scripts trnoise_bench.tcl]

# The deck's top-level nodes of XDUT, IN DIN OUTP OUTN VDD VSS
proc trnoise_top {} {
    trnoise_bench::top [file_text [file join benches tia_trnoise.sp] "the template"]
}

# Each generator as {path from to} and each device path with its kind, and the counts
proc trnoise_read {case} {
    lassign [trnoise_bench::devices [file join tests cases $case] [trnoise_top]] devices wires
    lassign [trnoise_bench::generators $devices] generators counts
    list [lmap generator $generators {lrange $generator 1 3}] [dict get $counts resistor] \
        [dict get $counts hbt] [dict get $counts dummy_resistor] [dict get $counts dummy_hbt] \
        [dict get $counts mos] [dict get $counts capacitor] $wires
}

test trnoise_bench-top "the template places XDUT on the top-level nodes" -body {
    trnoise_top
} -result {in din outp outn vdd 0}

# Two levels, a continued line, a dummy rppd and a dummy HBT on VSS, a mirror and a capacitor
test trnoise_bench-hierarchical "a hierarchical netlist's devices by their paths and top-level nodes" -body {
    trnoise_read netlist_hierarchical.spice
} -result {{{xdut.xq.xqa xdut.ca 0} {xdut.xq.xqa in 0} {xdut.xrf.xr1 xdut.ca xdut.xrf.n1}\
    {xdut.xrf.xr2 xdut.xrf.n1 in} {xdut.xrc.xr1 vdd xdut.xrc.n1} {xdut.xrc.xr2 xdut.xrc.n1 xdut.ca}}\
    4 1 2 1 1 1 {}}

# Pieces NET__suffix, a dummy rppd on three pieces of VSS, wire resistors and a capacitor
test trnoise_bench-extracted "a flat extracted netlist's devices on the pieces of their nets" -body {
    trnoise_read netlist_extracted.spice
} -result {{{xdut.x0 xdut.ca__label1xt0 xdut.net_1_2} {xdut.x1 xdut.net_1_2__a_5_6t0 xdut.in__label3xt0}\
    {xdut.x3 xdut.ca 0} {xdut.x3 in 0} {xdut.x5 xdut.ca__label1xt1 outp}}\
    3 1 1 1 0 0 {r.xdut.rw0 r.xdut.rw1 r.xdut.rw2 r.xdut.rfloat0}}

# Each density is read at the operating point by the device's path
test trnoise_bench-densities "the densities name each device by its path" -body {
    lassign [trnoise_bench::devices [file join tests cases netlist_hierarchical.spice] [trnoise_top]] devices
    lmap generator [lindex [trnoise_bench::generators $devices] 0] {lindex $generator 4}
} -result {{twoq * @q.xdut.xq.xqa.qnpn13g2[ic]} {twoq * @q.xdut.xq.xqa.qnpn13g2[ib]}\
    {fourkt / @n.xdut.xrf.xr1.nr1[r_dc]} {fourkt / @n.xdut.xrf.xr2.nr1[r_dc]}\
    {fourkt / @n.xdut.xrc.xr1.nr1[r_dc]} {fourkt / @n.xdut.xrc.xr2.nr1[r_dc]}}

# A netlist that the reader reads, without an HBT to place a generator at
test trnoise_bench-no-hbt "a netlist without an HBT fails" -body {
    trnoise_bench::devices [file join tests cases trnoise_no_hbt.spice] [trnoise_top]
} -returnCodes error -result {the netlist tests/cases/trnoise_no_hbt.spice holds no HBT under tia}

test trnoise_bench-only-dummies "a netlist whose HBTs are all dummies fails" -body {
    trnoise_bench::generators [list [dict create path xdut.x1 model npn13g2 kind hbt nodes {0 0 0 0} nets {0 0 0 0}]]
} -returnCodes error -result {the netlist holds no active HBT, only 1 dummies}

# The decks of the extracted case: every word filled in, a generator for each in both, the .noise
# run with Sparse and the record with KLU and the densities
proc trnoise_decks {} {
    set template [file_text [file join benches tia_trnoise.sp] "the template"]
    lassign [trnoise_bench::devices [file join tests cases netlist_extracted.spice] [trnoise_top]] devices
    set generators [lindex [trnoise_bench::generators $devices] 0]
    trnoise_bench::decks $template /corner/header.spice /run/cells.spice $generators
}

foreach {deck solver analysis other densities} {0 sparse noise tran 0 1 klu tran noise 5} {
    test trnoise_bench-deck-$solver "the deck run with $solver" -body {
        set text [lindex [trnoise_decks] $deck]
        list [regexp -all -line {^XG[0-9]+ \S+ \S+ noise_source density=\{g[0-9]+\} nt=\{nt\}$} $text] \
            [regexp -all -line {^\.param g[0-9]+ = 0$} $text] [regexp -all -line {^alterparam g[0-9]+ = \$density$} $text] \
            [regexp -line {^XG3 xdut.ca 0 noise_source} $text] [regexp -line {^\.include /run/cells.spice$} $text] \
            [regexp -line {^\.include /corner/header.spice$} $text] [regexp -all -line "^\\.options $solver\$" $text] \
            [regexp -all -line "^$analysis " $text] [regexp -all -line "^$other " $text] \
            [regexp -all -line {^\.(?:control|endc|end)$} $text] \
            [string first {$} [string map {$& {} $temp {} $name {} $density {}} $text]]
    } -result [list 5 5 $densities 1 1 1 1 1 0 3 -1]
}

test trnoise_bench-deck-unfilled "a template word that the script does not know fails" -body {
    trnoise_bench::decks "title\n.include \$HEADER\n\$SOMETHING\n.control\nop\n.endc\n.control\nop\n.endc\n" h n {}
} -returnCodes error -result {the template leaves $SOMETHING unfilled}

test trnoise_bench-deck-one-block "a template with one control block fails" -body {
    trnoise_bench::decks "title\n.control\nop\n.endc\n.end\n" h n {}
} -returnCodes error -result {the template holds 1 control blocks, not the .noise run's and the record's}

# The densities that a run printed, each once and positive
foreach {case text pattern} {
    missing  "trnoise: generator g1 of xdut.x1, 1e-24 A2/Hz\n"   {*does not print the density of generator g2 once}
    twice    "trnoise: generator g1 of xdut.x1, 1e-24 A2/Hz\ntrnoise: generator g1 of xdut.x1, 1e-24 A2/Hz\ntrnoise: generator g2 of xdut.x1, 1e-24 A2/Hz\n" {*does not print the density of generator g1 once}
    negative "trnoise: generator g1 of xdut.x1, 1e-24 A2/Hz\ntrnoise: generator g2 of xdut.x1, -3.2E-25 A2/Hz\n" {*gives generator g2 the density '-3.2E-25', not a positive number}
    word     "trnoise: generator g1 of xdut.x1, nan A2/Hz\ntrnoise: generator g2 of xdut.x1, 1e-24 A2/Hz\n" {*gives generator g1 the density 'nan', not a positive number}
} {
    test trnoise_bench-densities-$case "printed densities with $case fail" -body {
        set path [file join $finrx::build_dir trnoise_densities.log]
        write_lines $path [list $text]
        trnoise_bench::densities $path {{g1 xdut.x1} {g2 xdut.x1}}
    } -returnCodes error -match glob -result $pattern
}

test trnoise_bench-densities-good "two positive densities pass" -body {
    set path [file join $finrx::build_dir trnoise_densities.log]
    write_lines $path [list "trnoise: generator g1 of xdut.x1, 1.6E-23 A2/Hz\ntrnoise: generator g2 of xdut.x1, 4.8e-23 A2/Hz"]
    trnoise_bench::densities $path {{g1 xdut.x1} {g2 xdut.x1}}
} -result {}

# Lines of ngspice's output that void a run, and the known warnings that do not
test trnoise_bench-errors "errors of an ngspice log, not its warnings" -body {
    ngspice_errors [join {
        "Warning: singular matrix:  check node n.xdut.xrca.xr2.nr1#i1"
        "The temperature limiting function received NaN."
        "Error: no such vector x"
        "doAnalyses: TRAN:  Timestep too small; time = 1e-9"
        "error = 3"
    } \n]
} -result {{Error: no such vector x} {doAnalyses: TRAN:  Timestep too small; time = 1e-9}}

# The command as signoff runs it, without its folders and with a missing netlist
test trnoise_bench-usage "the command without signoff's variables exits 2" -body {
    list [catch {exec env -u SIGNOFF_NETLIST -u SIGNOFF_HEADER -u SIGNOFF_DIR tclsh scripts/trnoise_bench.tcl 2>@1} output] $output
} -match glob -result {1 {usage: tclsh scripts/trnoise_bench.tcl, with SIGNOFF_NETLIST, SIGNOFF_HEADER, SIGNOFF_DIR set*}}

test trnoise_bench-missing-netlist "the command on a missing netlist exits 1 and names it" -body {
    set folder [file join $finrx::build_dir trnoise_missing]
    list [catch {exec env SIGNOFF_NETLIST=[file join $folder cells.spice] SIGNOFF_HEADER=[file join $folder header.spice] \
        SIGNOFF_DIR=$folder tclsh scripts/trnoise_bench.tcl 2>@1} output] $output
} -match glob -result {1 {trnoise: cannot read the netlist */trnoise_missing/cells.spice: *}}
