# Noise spectra of transient records, scripts/noise_record.tcl

source [file join scripts noise_record.tcl]

# A record of count points at dt of the sum of an offset and the sines {amplitude bin ...}, each
# at a bin's frequency
proc sine_record {count dt offset sines} {
    set values {}
    for {set n 0} {$n < $count} {incr n} {
        set value $offset
        foreach {amplitude bin} $sines {
            set value [expr {$value + $amplitude * sin(2 * acos(-1) * $bin * $n / $count)}]
        }
        lappend values $value
    }
    return $values
}

proc relative {value expected} {
    expr {abs($value / $expected - 1)}
}

# A sine of 0.7 at bin 5 over an offset of 0.3, which the spectrum removes
test noise_record-sine "a sine at a bin's frequency gives A^2 / 2 in its bin and its band" -body {
    lassign [record::spectrum 1e-9 [sine_record 64 1e-9 0.3 {0.7 5}]] df densities
    set power [expr {0.7 ** 2 / 2}]
    list [expr {[relative $df [expr {1 / 64e-9}]] < 1e-12}] [llength $densities] \
        [expr {[relative [expr {[lindex $densities 4] * $df}] $power] < 1e-9}] \
        [expr {[relative [record::band $df $densities [expr {3.5 * $df}] [expr {6.5 * $df}]] $power] < 1e-9}] \
        [expr {[record::band $df $densities [expr {6.5 * $df}] [expr {32 * $df}]] < 1e-9 * $power}]
} -result {1 32 1 1 1}

# Two sines of unequal amplitude at bins 3 and 11, in both orders of the amplitudes
foreach {case first second} {
    small_first     0.2     1.0
    large_first     1.0     0.2
} {
    test noise_record-two-$case "sines of $first at bin 3 and $second at bin 11, each in its band" -body {
        lassign [record::spectrum 1e-9 [sine_record 64 1e-9 0.0 [list $first 3 $second 11]]] df densities
        set low [record::band $df $densities [expr {2 * $df}] [expr {4 * $df}]]
        set high [record::band $df $densities [expr {10 * $df}] [expr {12 * $df}]]
        list [expr {[relative $low [expr {$first ** 2 / 2}]] < 1e-9}] \
            [expr {[relative $high [expr {$second ** 2 / 2}]] < 1e-9}]
    } -result {1 1}
}

# A pseudo-random record of 32 points, whose bins sum to its variance
test noise_record-parseval "the bins of a pseudo-random record sum to its variance" -body {
    set values {}
    for {set n 0} {$n < 32} {incr n} {
        lappend values [expr {fmod(0.6180339887 * $n * $n + 0.3 * $n, 1.0) - 0.25}]
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / 32.0}]
    set variance 0.0
    foreach value $values {
        set variance [expr {$variance + ($value - $mean) ** 2 / 32.0}]
    }
    lassign [record::spectrum 2e-9 $values] df densities
    expr {[relative [expr {[tcl::mathop::+ {*}$densities] * $df}] $variance] < 1e-9}
} -result 1

# A record that alternates between +0.5 and -0.5 is all in the Nyquist bin, which has no twin
test noise_record-nyquist "the Nyquist bin holds the whole variance of an alternating record" -body {
    lassign [record::spectrum 1e-9 {0.5 -0.5 0.5 -0.5 0.5 -0.5 0.5 -0.5}] df densities
    list [expr {[relative [expr {[lindex $densities end] * $df}] 0.25] < 1e-9}] \
        [expr {[tcl::mathop::+ {*}[lrange $densities 0 end-1]] < 1e-20}]
} -result {1 1}

test noise_record-read "a record of four points at 1 ns" -body {
    lassign [record::read [file join tests cases record_four.dat]] dt values
    list [expr {[relative $dt 1e-9] < 1e-12}] $values
} -result {1 {1.000000000000000e-06 -2.000000000000000e-06 3.000000000000000e-06 -4.000000000000000e-06}}

# Missing and garbled records
foreach {case pattern} {
    missing     {cannot read the record *record_missing.dat: *}
    empty       {*record_empty.dat holds no points}
    garbled     {*record_garbled.dat line 3 is not a time and a value: *}
    nan         {*record_nan.dat line 2 is not a time and a value: *}
    single      {*record_single.dat line 1 holds the record's only point}
    uneven      {*record_uneven.dat line 3: a step of *}
    falling     {*record_falling.dat line 2: the time does not rise}
} {
    test noise_record-read-$case "reading record_$case.dat fails" -body {
        list [catch {record::read [file join tests cases record_$case.dat]} message] \
            [string match $pattern $message]
    } -result {1 1}
}

foreach count {2 6 12 48} {
    test noise_record-spectrum-$count "the spectrum of $count points fails" -body {
        list [catch {record::spectrum 1e-9 [sine_record $count 1e-9 0.0 {1.0 1}]} message] \
            [string match "a record of $count points; *" $message]
    } -result {1 1}
}

# Bins at multiples of 1 GHz, with both edges of a band on a bin
test noise_record-band-edges "a band from 2 GHz to 3 GHz holds the bins at both edges" -body {
    record::band 1e9 {1.0 2.0 4.0 8.0} 2e9 3e9
} -result 6000000000.0

# Bins at multiples of 1 GHz
foreach {case fmin fmax pattern} {
    between     1.2e9   1.8e9   {no bin of the spectrum*}
    above       5e9     6e9     {no bin of the spectrum*}
    reversed    3e9     1e9     {the band from * is empty}
    point       2e9     2e9     {the band from * is empty}
} {
    test noise_record-band-$case "a band from $fmin Hz to $fmax Hz fails" -body {
        list [catch {record::band 1e9 {1.0 1.0 1.0 1.0} $fmin $fmax} message] \
            [string match $pattern $message]
    } -result {1 1}
}
