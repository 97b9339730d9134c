# Bias reference headroom of the op bench

# Read headroom_v at typical from signoff sim, run through the given command
proc signoff_headroom {signoff folder} {
    set command [list {*}$signoff sim signoff/tia.toml op --schematic --corner typical --out $folder]
    if {[catch {exec {*}$command 2>@1} output]} {
        error "signoff sim of the op bench failed: [string trim [finrx::exited $output]]"
    }
    set figures [finrx::hand::figures $output op typical]
    if {![dict exists $figures headroom_v]} {
        error "signoff sim printed no headroom_v for the op bench"
    }
    dict get $figures headroom_v
}

# Read a number that a deck echoed once as "name = number"
proc echoed {printed name} {
    set values [regexp -all -inline -line "^$name = (\\S+)\\s*\$" $printed]
    if {[llength $values] != 2} {
        error "the deck printed $name [expr {[llength $values] / 2}] times, not once"
    }
    set value [lindex $values 1]
    if {![finrx::hand::finite $value]} {
        error "the deck printed $name as '$value', not a number"
    }
    return $value
}

# Add the old device probes of the bias nmos and the replica's own bias to the op bench
proc probed_op_deck {} {
    set in [open benches/tia_op.sp]
    set text [read $in]
    close $in
    set end [string first "\n.endc" $text]
    if {$end < 0} {
        error "benches/tia_op.sp has no .endc"
    }

    # Give every figure a vector of its own, so a failed probe cannot echo an older value
    set lines {}
    foreach {prefix device quantities} {
        dut     @n.xdut.xmb.xm1.nsg13_hv_nmos   {vds vgs vth vdss ids gm}
        replica @n.xreplica.nsg13_hv_nmos       {vds vgs ids}
    } {
        foreach quantity $quantities {
            lappend lines "let ${prefix}_$quantity = $device\[$quantity\]" \
                "echo \"${prefix}_$quantity = \$&${prefix}_$quantity\""
        }
    }
    foreach net {nref pref} {
        lappend lines "let $net = v(xdut.$net)" "echo \"$net = \$&$net\""
    }

    set deck [file join $finrx::build_dir tia_op_probes.sp]
    set out [open $deck w]
    puts $out [string range $text 0 $end]
    puts $out [join $lines \n]
    puts -nonewline $out [string range $text $end+1 end]
    close $out
    return $deck
}

# Check the deck for probes into XDUT, which an extracted netlist renumbers
test tia_headroom-no-dut-probe "the op bench reads no device inside the DUT" -body {
    set in [open benches/tia_op.sp]
    set text [read $in]
    close $in
    list [regexp -all -inline -nocase {@[a-z]+\.xdut\.\S+} $text] \
        [regexp -nocase {v\(xdut\.pref\) - @n\.xreplica\.nsg13_hv_nmos\[vdss\]} $text]
} -result {{} 1}

# PSP's vdss holds moderate-inversion terms that VGS - VTH leaves out (about 35 mV at typical)
# and that 2 ID / gm overstates, so both hand values are held to 50 mV only
test tia_headroom-typical "headroom_v at typical against the device probes and by hand" -body {
    set signoff [expr {[info exists ::env(SIGNOFF)] ? $::env(SIGNOFF) : "signoff"}]
    puts "tia_headroom: $signoff sim signoff/tia.toml op --schematic --corner typical"
    set headroom [signoff_headroom $signoff [file join $finrx::build_dir tia_headroom_signoff]]

    puts "tia_headroom: the op bench with the device probes of xdut.xmb.xm1"
    set printed [lindex [tia_bench tia_headroom_probes [probed_op_deck] {tt typ typ typ 1.5 27}] 1]
    unset -nocomplain probe
    foreach name {dut_vds dut_vgs dut_vth dut_vdss dut_ids dut_gm replica_vds replica_vgs replica_ids nref pref} {
        set probe($name) [echoed $printed $name]
    }

    # Compare with the old reading and two hand values
    set probed [expr {$probe(dut_vds) - $probe(dut_vdss)}]
    set overdrive [expr {$probe(pref) - ($probe(nref) - $probe(dut_vth))}]
    set square [expr {$probe(pref) - 2 * $probe(dut_ids) / $probe(dut_gm)}]
    puts [format "tia_headroom: headroom_v %.4f V, device probes %.4f V, VDS - (VGS - VTH) %.4f V,\
        VDS - 2 ID / gm %.4f V (VDS %.4f V, VGS %.4f V, VTH %.4f V, vdss %.4f V, ID %.2f uA)" \
        $headroom $probed $overdrive $square $probe(pref) $probe(nref) $probe(dut_vth) \
        $probe(dut_vdss) [expr {1e6 * $probe(dut_ids)}]]
    set hand 1
    foreach reading [list $headroom $probed] {
        foreach estimate [list $overdrive $square] {
            if {abs($reading - $estimate) >= 0.05} {
                set hand 0
            }
        }
    }
    list [expr {abs($headroom - $probed) < 1e-3}] \
        [expr {abs($probe(replica_vds) - $probe(dut_vds)) < 1e-5}] \
        [expr {abs($probe(replica_vgs) - $probe(dut_vgs)) < 1e-5}] \
        [expr {abs($probe(replica_ids) / $probe(dut_ids) - 1) < 1e-5}] $hand
} -result {1 1 1 1 1}

# Stand in for signoff sim with a summary of tests/cases
foreach {case summary code pattern} {
    missing     missing     0   {signoff sim printed no headroom_v for the op bench}
    garbled     garbled     0   {finrx: cannot read the figure 'headroom_v=0.42x3' of op}
    nan         nan         0   {finrx: cannot read the figure 'headroom_v=nan' of op}
    failed      missing     1   {signoff sim of the op bench failed: op typical: idd_ma=1.2889, reference_ua=48.487*}
} {
    test tia_headroom-summary-$case "signoff sim with headroom_v $case" -body {
        set in [open [file join tests cases headroom_summary_$summary.out]]
        set output [read -nonewline $in]
        close $in
        set fake [list env FAKE_SIGNOFF_OUTPUT=$output FAKE_SIGNOFF_CODE=$code \
            sh [file join tests cases fake_signoff.sh]]
        list [catch {signoff_headroom $fake [file join $finrx::build_dir tia_headroom_fake]} message] \
            [string match $pattern $message]
    } -result {1 1}
}

# Read probe output of tests/cases
foreach {case pattern} {
    missing     {the deck printed dut_vdss 0 times, not once}
    garbled     {the deck printed dut_vdss as 'nan', not a number}
} {
    test tia_headroom-probes-$case "probe output with dut_vdss $case" -body {
        set in [open [file join tests cases headroom_probes_$case.out]]
        set printed [read $in]
        close $in
        list [catch {echoed $printed dut_vdss} message] [string equal $pattern $message]
    } -result {1 1}
}
