# TIA frequency and step response

source [file join scripts response.tcl]

# Write lines into a file of a test folder and return its path
proc response_file {folder name lines} {
    file mkdir $folder
    set out [open [file join $folder $name] w]
    puts $out [join $lines \n]
    close $out
    file join $folder $name
}

# A one-pole response in dBOhm from 1 MHz to 100 GHz, 50 points a decade, with an optional bump
# of height peak dB at frequency at
proc one_pole {zt corner {peak 0} {at 1e9}} {
    set lines {}
    for {set k 0} {$k <= 250} {incr k} {
        set frequency [expr {1e6 * 10 ** ($k / 50.0)}]
        set bump [expr {$peak * exp(-(log($frequency / $at) ** 2) / 0.02)}]
        lappend lines [format "%.10e %.10e" $frequency \
            [expr {$zt - 10 * log10(1 + ($frequency / $corner) ** 2) + $bump}]]
    }
    return $lines
}

# A first-order step of the given height, starting at 100 ps with a time constant, 0.5 ps apart
proc first_order {height tau {points 2201}} {
    set lines {}
    for {set k 0} {$k < $points} {incr k} {
        set time [expr {$k * 0.5e-12}]
        set value [expr {$time < 100e-12 ? 0.0 : $height * (1 - exp(-($time - 100e-12) / $tau))}]
        lappend lines [format "%.10e %.10e" $time $value]
    }
    return $lines
}

# The figures of an AC response against a hand reading. A pole at fc is 3 dB down at
# fc sqrt(10^0.3 - 1).
test response-one-pole "a one-pole response gives its corner, flat at 1 MHz" -body {
    set path [response_file [file join $finrx::build_dir response] zt.dat [one_pole 70 3e9]]
    set figures [response::figures {*}[response::read_ac $path]]
    list [format %.4f [dict get $figures zt_dbohm]] [format %.3f [dict get $figures peaking_db]] \
        [expr {abs([dict get $figures bw_ghz] / (3.0 * sqrt(10 ** 0.3 - 1)) - 1) < 0.001}]
} -result {70.0000 0.000 1}

# A bump of 2 dB at 1 GHz on a pole at 30 GHz peaks 2 dB above the 1 MHz value, and the
# bandwidth is the pole's 3 dB point
test response-peaking "the peaking above the 1 MHz value and the bandwidth past the peak" -body {
    set path [response_file [file join $finrx::build_dir response] zt.dat [one_pole 70 30e9 2.0]]
    set figures [response::figures {*}[response::read_ac $path]]
    list [format %.2f [dict get $figures peaking_db]] [format %.1f [dict get $figures bw_ghz]]
} -result {2.00 29.9}

# A response that falls 3 dB below its 1 MHz value at 17.3 GHz, rises back to 2.8 dB above it
# near 40 GHz and falls again past 46 GHz. The band ends at the first crossing. Read from the
# peak on, it would end at 46.5 GHz.
test response-hole "a response with a hole in its band ends at the first crossing" -body {
    set figures [response::figures {*}[response::read_ac [file join tests cases response_hole.dat]]]
    list [format %.2f [dict get $figures bw_ghz]] [format %.2f [dict get $figures peaking_db]]
} -result {17.30 2.80}

# The transimpedance at 100 MHz, on a point of the sweep and between two points. A pole at 3 GHz
# is 10 log10(1 + (0.1 / 3)^2) = 0.00482 dB down at 100 MHz, and 100 MHz lies halfway between
# 1 MHz and 10 GHz in log frequency.
test response-at-point "the transimpedance at 100 MHz on a point of the sweep" -body {
    set path [response_file [file join $finrx::build_dir response] zt.dat [one_pole 70 3e9]]
    format %.5f [response::at {*}[response::read_ac $path] 1e8]
} -result 69.99518
test response-at-between "the transimpedance at 100 MHz between two points" -body {
    response::at {1e6 1e10} {70.0 30.0} 1e8
} -result 50.0
foreach {case frequencies} {below {2e8 1e10} above {1e6 5e7}} {
    test response-at-$case "a frequency $case the sweep fails" -body {
        response::at $frequencies {70.0 60.0} 1e8
    } -returnCodes error -match glob -result {*does not reach 1e8 Hz}
}

# Two peaks of unequal height, in both orders, give the higher
foreach {case first second expected} {lower_first 1.0 3.0 3 higher_first 3.0 1.0 3} {
    test response-peaks-$case "the higher of two peaks, $first dB then $second dB" -body {
        set lines {}
        foreach line [one_pole 70 30e9] {
            lassign $line frequency value
            set value [expr {$value + $first * exp(-(log($frequency / 1e8) ** 2) / 0.02)
                             + $second * exp(-(log($frequency / 1e9) ** 2) / 0.02)}]
            lappend lines [format "%.10e %.10e" $frequency $value]
        }
        set path [response_file [file join $finrx::build_dir response] zt.dat $lines]
        set figures [response::figures {*}[response::read_ac $path]]
        expr {round([dict get $figures peaking_db])}
    } -result $expected
}

# Missing and garbled AC responses
foreach {case lines pattern} {
    garbled     {"1e6 70" "1.1e6 seventy"}      {*zt.dat line 2 is not a frequency and a transimpedance*}
    nan         {"1e6 70" "1.1e6 NaN"}          {*zt.dat line 2 is not a frequency and a transimpedance*}
    three       {"1e6 70 1" "1.1e6 70 1"}       {*zt.dat line 1 is not a frequency and a transimpedance*}
    falling     {"1e6 70" "1e6 69"}             {*do not rise at line 2*}
    single      {"1e6 70"}                      {*fewer than two frequencies*}
    empty       {}                              {*fewer than two frequencies*}
    not_1mhz    {"2e6 70" "1e10 60"}            {*not at 1 MHz*}
    flat        {"1e6 70" "1e11 69"}            {*stays within 3 dB*}
} {
    test response-bad-ac-$case "an AC response that is $case fails" -body {
        set path [response_file [file join $finrx::build_dir response] zt.dat $lines]
        response::figures {*}[response::read_ac $path]
    } -returnCodes error -match glob -result $pattern
}
test response-bad-ac-missing "a missing AC response fails" -body {
    response::read_ac [file join $finrx::build_dir response nokit.dat]
} -returnCodes error -match glob -result {*cannot read the AC response*}

# A first-order step rises from 10 % to 90 % in tau ln 9
test response-step-first-order "height and rise time of a first-order step" -body {
    set values {}
    foreach line [first_order 6e-3 30e-12] {
        lappend values [lindex $line 1]
    }
    lassign [response::step 0.5e-12 $values 100e-12] height rise
    list [expr {abs($height / 6e-3 - 1) < 1e-4}] [expr {abs($rise / (30e-12 * log(9)) - 1) < 0.005}]
} -result {1 1}

# Steps that cannot be measured
foreach {case values start pattern} {
    falling     {0 0 0 -1 -1 -1 -1 -1 -1 -1}   2.5 {*does not rise*}
    flat        {1 1 1 1 1 1 1 1 1 1}           2.5 {*does not rise*}
    at_zero     {0 1 1 1 1 1 1 1 1 1}           0   {*no settled part*}
    too_late    {0 0 0 0 0 0 0 0 0 1}           9   {*no settled part*}
} {
    test response-bad-step-$case "a step that is $case fails" -body {
        response::step 1.0 $values $start
    } -returnCodes error -match glob -result $pattern
}

# The step bench's figures against the rows' limits, just inside and just past each on both
# sides. The AC response is one pole at 4 GHz, so 0.35 over the rise time of a first-order step
# is 0.35 / (tau ln 9), and tau is chosen for the given error.
proc step_case {name zt_error bw_error} {
    set folder [file join $finrx::build_dir response_$name]
    file delete -force $folder
    set log [list "step_ua = 2" "step_at_ps = 100"]
    set in [open [file join tests cases vce_two.out]]
    lappend log {*}[split [read $in] \n]
    close $in
    response_file $folder run.log $log
    file copy [file join tests cases vce_tran_blank.ascii] [file join $folder tran.raw]
    set zt [response::figures {*}[response::read_ac [response_file $folder zt.dat [one_pole 70 4e9]]]]
    set height [expr {2e-6 * 10 ** (([dict get $zt zt_dbohm] + $zt_error) / 20)}]
    set tau [expr {0.35 / ([dict get $zt bw_ghz] * 1e9 * (1 + $bw_error / 100.0)) / log(9)}]
    response_file $folder step.dat [first_order $height $tau 4001]
    set code [catch {exec tclsh scripts/response.tcl step $folder 2>@1} output]
    set figures [dict create code $code]
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $name $value
    }
    return $figures
}
foreach {case zt_error bw_error} {
    zt_above_inside     0.49    0
    zt_above_past       0.51    0
    zt_below_inside     -0.49   0
    zt_below_past       -0.51   0
    bw_above_inside     0       14.9
    bw_above_past       0       15.1
    bw_below_inside     0       -14.9
    bw_below_past       0       -15.1
} {
    set past [string match *past $case]
    set row [expr {[string match zt* $case] ? "crosscheck_zt" : "crosscheck_bw"}]
    set step_figure [expr {[string match zt* $case] ? "zt_step_error_db" : "bw_rise_error_pct"}]
    test response-crosscheck-$case "the row $row with an error of $zt_error dB and $bw_error %" -body {
        set figures [step_case $case $zt_error $bw_error]
        set value [dict get $figures $step_figure]
        set error [expr {$step_figure eq "zt_step_error_db" ? $zt_error : $bw_error}]
        list [dict get $figures code] [expr {abs($value - abs($error)) < 0.002}] \
            [expr {$value > [row_limit $row max]}] [dict get $figures vce_max_v]
    } -result [list 0 1 $past 1.45]
}

# A step bench run without its step record fails
test response-bad-step-missing "a step bench run without step.dat fails" -body {
    set folder [file join $finrx::build_dir response_zt_above_inside]
    file delete [file join $folder step.dat]
    list [catch {exec tclsh scripts/response.tcl step $folder 2>@1} output] $output
} -match glob -result {1 *step.dat*}

# A step bench run that prints no step current fails
test response-bad-step-current "a step bench run without its step current fails" -body {
    set folder [file join $finrx::build_dir response_zt_below_inside]
    set in [open [file join $folder run.log]]
    set text [read $in]
    close $in
    response_file $folder run.log [list [string map {"step_ua = 2" ""} $text]]
    list [catch {exec tclsh scripts/response.tcl step $folder 2>@1} output] $output
} -match glob -result {1 *prints no 'step_ua = number'*}
