# S-parameter and supply rejection benches of the TIA

# Value that a bench printed as "name = number"
proc bench_figure {printed name} {
    set pattern "^[string map {( \\( ) \\)} $name] = (\\S+)\$"
    if {![regexp -line $pattern $printed -> value]} {
        error "the bench printed no $name"
    }
    return $value
}

# Amplitude of each column of an ngspice wrdata file at a frequency, over the last whole periods
# of a uniformly sampled record
proc ripple_amplitudes {path frequency periods} {
    set in [open $path]
    set rows [split [string trim [read $in]] \n]
    close $in
    set stop [lindex [lindex $rows end] 0]
    set start [expr {$stop - $periods / $frequency}]
    set count [expr {[llength [lindex $rows 0]] / 2}]
    set sums [lrepeat $count {0.0 0.0}]
    set samples 0

    # Correlate every column with a sine and a cosine, dropping the last sample of the window
    foreach row [lrange $rows 0 end-1] {
        set time [lindex $row 0]
        if {$time < $start - 1e-15} {
            continue
        }
        incr samples
        set angle [expr {2 * acos(-1) * $frequency * $time}]
        for {set column 0} {$column < $count} {incr column} {
            set value [lindex $row [expr {2 * $column + 1}]]
            lassign [lindex $sums $column] real imaginary
            lset sums $column [list [expr {$real + $value * cos($angle)}] \
                [expr {$imaginary + $value * sin($angle)}]]
        }
    }
    set amplitudes {}
    foreach sum $sums {
        lassign $sum real imaginary
        lappend amplitudes [expr {2 * hypot($real, $imaginary) / $samples}]
    }
    return $amplitudes
}

# The supply rejection bench's circuit with a sine of the given amplitude on VDD in place of the
# AC ripple, run for ten periods at 100 MHz
proc ripple_deck {amplitude} {
    set in [open benches/tia_psrr.sp]
    set text [read $in]
    close $in
    set circuit [string range $text 0 [expr {[string first "\n.control" $text] - 1}]]
    set supply "VSUP vdd 0 dc {vdd} ac 1"
    if {[string first $supply $circuit] < 0} {
        error "benches/tia_psrr.sp has no line '$supply'"
    }
    set circuit [string map [list $supply "VSUP vdd 0 dc {vdd} sin({vdd} $amplitude 100meg)"] $circuit]
    set deck [file join $finrx::build_dir tia_psrr_ripple.sp]
    set out [open $deck w]
    puts $out $circuit
    puts $out ".control\ntran 10p 100n 0 10p\nlinearize v(outp) v(outn)"
    puts $out "let difference = v(outp) - v(outn)\nwrdata ripple.dat difference v(outp)\n.endc\n.end"
    close $out
    return $deck
}

# The ported copy must sit where the op bench sits, within 1 mV, with the amplifier on
foreach {corner settings} {
    typical {tt typ typ typ 1.5 27}
    worst   {ss wcs wcs wcs 1.425 85}
    best    {ff bcs bcs bcs 1.575 -40}
} {
    test tia_benches-bias-$corner "the S-parameter bench's bias at the $corner corner against the op bench" -body {
        set op [lindex [tia_bench tia_op_$corner benches/tia_op.sp $settings] 1]
        set sparam [lindex [tia_bench tia_sparam_$corner benches/tia_sparam.sp $settings] 1]
        set shifts {}
        foreach node {in outp} {
            lappend shifts [expr {1000 * abs([bench_figure $sparam v($node)] - [bench_figure $op v($node)])}]
        }
        set printed [bench_figure $sparam bias_shift_mv]
        puts "tia_benches: $corner, v(in) [bench_figure $op v(in)] V, shifts of v(in) and v(outp)\
            [join $shifts { and }] mV, bias_shift_mv $printed"
        list [expr {[tcl::mathfunc::max {*}$shifts] <= 1}] [expr {$printed <= 1}] \
            [expr {[bench_figure $sparam v(in)] > 0.5}]
    } -result {1 1 1}
}

# A wrong sign or a factor of 2 moves the figure by 6 dB or more
test tia_benches-psrr "the supply rejection bench at the worst corner against a 10 mV transient ripple" -body {
    set corner {ss wcs wcs wcs 1.425 85}
    set printed [lindex [tia_bench tia_psrr benches/tia_psrr.sp $corner] 1]
    set folder [lindex [tia_bench tia_psrr_ripple [ripple_deck 0.01] $corner] 0]
    set figures {}
    foreach amplitude [ripple_amplitudes [file join $folder ripple.dat] 100e6 5] {
        lappend figures [expr {-20 * log10($amplitude / 0.01)}]
    }
    lassign $figures differential single
    set bench [bench_figure $printed psrr_db]
    set bench_single [bench_figure $printed psrr_single_db]
    puts "tia_benches: supply rejection $bench dB, by transient $differential dB;\
        single-sided $bench_single dB, by transient $single dB"
    list [expr {abs($differential - $bench) < 0.5}] [expr {abs($single - $bench_single) < 0.5}] \
        [expr {$bench > 20}]
} -result {1 1 1}
