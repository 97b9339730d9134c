# TIA noise from .noise against a transient

source [file join scripts trnoise.tcl]

# A bench folder of made-up outputs: a 2 us record on 65536 points of a sine of amplitude 1 mV at
# 500 MHz, a flat transimpedance of 3 kOhm, a flat .noise density of 1 pA/rtHz, and the integrals
# of .noise that ngspice would print
proc trnoise_folder {name noise_in {lines {}}} {
    set folder [file join $finrx::build_dir trnoise_$name]
    file delete -force $folder
    file mkdir $folder
    set dt [expr {2e-6 / 65536}]
    set out [open [file join $folder record.dat] w]
    for {set k 0} {$k <= 65536} {incr k} {
        puts $out [format " %.15e  %.10e " [expr {10e-9 + $k * $dt}] [expr {1e-3 * sin(2 * acos(-1) * 1000 * $k / 65536.0)}]]
    }
    close $out
    foreach {file value} {zt_bins.dat 3000.0 noise_bins.dat 1e-12} {
        set out [open [file join $folder $file] w]
        for {set k 1} {$k <= 4000} {incr k} {
            puts $out [format " %.10e  %.10e " [expr {$k * 0.5e6}] $value]
        }
        close $out
    }
    set out [open [file join $folder generators.txt] w]
    puts $out "inoise_total = 1.000000e-03\ninoise_total_q.xdut.xq.xqa1.qnpn13g2_rbi = 3.000000e-04"
    puts $out "inoise_total_q.xdut.xq.xqa1.qnpn13g2_ic = 5.000000e-04\ninoise_total_q.xdut.xq.xqa1.qnpn13g2_re = 4.000000e-04"
    puts $out "onoise_total_q.xdut.xq.xqa1.qnpn13g2_rb = 9.000000e-04"
    close $out
    set out [open [file join $folder wires.txt] w]
    close $out
    set out [open [file join $folder run.log] w]
    puts $out "noise_in_a = $noise_in\nnoise_out_v = 1.000000e-03"
    set in [open [file join tests cases vce_two.out]]
    puts $out [read $in]
    close $in
    close $out
    file copy [file join tests cases vce_tran_blank.ascii] [file join $folder op.raw]
    foreach {file text} $lines {
        set out [open [file join $folder $file] w]
        puts -nonewline $out $text
        close $out
    }
    return $folder
}

proc trnoise_run {folder} {
    set code [catch {exec tclsh scripts/trnoise.tcl $folder 2>@1} output]
    set figures [dict create code $code output $output]
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $name $value
    }
    return $figures
}

# The sine's power is A^2 / 2 in its bin, so 707.1 uV at the output and 235.7 nA at the input.
# The generators without a source carry 0.3^2 + 0.4^2 of the input power, so .noise's 272.2 nA
# leaves 235.7 nA. The output generator of 0.9 mV is not counted.
test trnoise-sine "a sine at 500 MHz through a flat 3 kOhm" -body {
    set figures [trnoise_run [trnoise_folder sine 2.722e-7]]
    list [dict get $figures code] [format %.1f [dict get $figures tran_out_uv]] \
        [format %.2f [dict get $figures tran_in_na]] [format %.1f [dict get $figures omitted_pct]] \
        [format %.2f [dict get $figures noise_same_in_na]] [format %.1f [dict get $figures tran_diff_pct]] \
        [dict get $figures vce_max_v]
} -result {0 707.1 235.70 25.0 235.73 -0.0 1.45}

# The spectra for the plot: bands of 16 bins up to 32 MHz and of a tenth of a decade above, 22 in
# all, the sine's power of 235.7 nA squared in the band that holds 500 MHz, about 220 bins wide,
# and the flat 1 pA/rtHz of .noise in every band
test trnoise-spectra "the input densities of both methods in bands of a tenth of a decade" -body {
    set folder [file join $finrx::build_dir trnoise_sine]
    set in [open [file join $folder spectra.dat]]
    set lines [split [string trim [read $in]] \n]
    close $in
    set peak {0 0 0}
    set flat 1
    foreach line $lines {
        lassign $line frequency tran noise
        if {$tran > [lindex $peak 1]} {
            set peak $line
        }
        set flat [expr {$flat && abs($noise - 1.0) < 1e-6}]
    }
    lassign $peak frequency tran
    set bins [expr {round(($tran * 1e-12) ** -2 * 2.357e-7 ** 2 / 0.5e6)}]
    list [llength $lines] $flat [expr {$frequency > 400e6 && $frequency < 550e6}] \
        [expr {$bins > 180 && $bins < 260}]
} -result {22 1 1 1}

# The row's limit just inside and just past on both sides
foreach {case error} {above_inside 4.9 above_past 5.1 below_inside -4.9 below_past -5.1} {
    test trnoise-crosscheck-$case "the transient $error % from .noise" -body {
        set tran [expr {1e-3 / sqrt(2) / 3000}]
        set noise [expr {$tran / (1 + $error / 100.0) / sqrt(0.75)}]
        set figures [trnoise_run [trnoise_folder $case $noise]]
        set value [dict get $figures tran_error_pct]
        list [dict get $figures code] [expr {abs($value - abs($error)) < 1e-6}] \
            [expr {$value > [row_limit crosscheck_noise max]}]
    } -result [list 0 1 [string match *past $case]]
}

# The stretch row of signoff/tia.toml and the binding row that the fault no_collector_shot_noise
# runs, which must hold one bound on one bench
test trnoise-row-bound "both noise cross-check rows allow 5 % of the same bench" -body {
    set commands {}
    foreach path {signoff/tia.toml benches/noise_crosscheck.toml} {
        regexp {\nname = "trnoise"\ncell = "tia"\ncommand = "([^"]+)"} [file_text $path "a configuration"] -> command
        lappend commands $command
    }
    list [row_limit crosscheck_noise max] [row_limit crosscheck_noise max benches/noise_crosscheck.toml] \
        [lsort -unique $commands]
} -result {5 5 {{tclsh scripts/trnoise_bench.tcl}}}

# Wire resistors of an extracted netlist, r.xdut.rw0 and r.xdut.rw1, carry 0.2^2 + 0.1^2 of the
# input power beside the HBTs' 0.3^2 + 0.4^2. Their thermal and flicker parts are not counted again.
test trnoise-omitted-wires "the shares of the HBTs' resistances and of the wire resistors" -body {
    set folder [trnoise_folder wires 2.722e-7]
    set out [open [file join $folder generators.txt] a]
    puts $out "inoise_total_r.xdut.rw0 = 2.000000e-04\ninoise_total_r.xdut.rw0_thermal = 2.000000e-04"
    puts $out "inoise_total_r.xdut.rw1 = 1.000000e-04\ninoise_total_r.xdut.xq.xqa1.rsub = 5.000000e-04"
    close $out
    write_lines [file join $folder wires.txt] {r.xdut.rw0 r.xdut.rw1}
    set figures [trnoise_run $folder]
    list [dict get $figures code] [format %.2f [dict get $figures omitted_hbt_pct]] \
        [format %.2f [dict get $figures omitted_wire_pct]] [format %.2f [dict get $figures omitted_pct]] \
        [format %.2f [dict get $figures noise_same_in_na]]
} -result {0 25.00 5.00 30.00 227.74}

test trnoise-omitted-no-wires "without wire resistors only the HBTs' share is taken out" -body {
    set figures [trnoise_run [trnoise_folder no_wires 2.722e-7]]
    list [dict get $figures code] [format %.2f [dict get $figures omitted_hbt_pct]] \
        [format %.2f [dict get $figures omitted_wire_pct]] [format %.2f [dict get $figures omitted_pct]]
} -result {0 25.00 0.00 25.00}

test trnoise-omitted-no-wire-list "a run without its list of wire resistors fails" -body {
    set folder [trnoise_folder no_wire_list 2.722e-7]
    file delete [file join $folder wires.txt]
    set figures [trnoise_run $folder]
    list [dict get $figures code] [dict get $figures output]
} -match glob -result {1 {trnoise: cannot read the wire resistors */wires.txt: *}}

test trnoise-omitted-unlisted-wire "a wire resistor that .noise does not list fails" -body {
    set path [file join $finrx::build_dir trnoise_unlisted.txt]
    write_lines $path [list "inoise_total = 1e-3" "inoise_total_q.x_rb = 1e-4" "inoise_total_r.xdut.rw0 = 1e-5"]
    trnoise::omitted $path {r.xdut.rw0 r.xdut.rw1}
} -returnCodes error -match glob -result {*lists no noise of the wire resistor r.xdut.rw1}

test trnoise-omitted-garbled-wire "a wire resistor's noise that is no number fails" -body {
    set path [file join $finrx::build_dir trnoise_garbled_wire.txt]
    write_lines $path [list "inoise_total = 1e-3" "inoise_total_q.x_rb = 1e-4" "inoise_total_r.xdut.rw0 = nan"]
    trnoise::omitted $path {r.xdut.rw0}
} -returnCodes error -match glob -result {*gives the wire resistor r.xdut.rw0 as 'nan'}

# Missing and garbled outputs
foreach {case lines pattern} {
    no_record       {record.dat ""}                                 {*holds no points*}
    short_record    {record.dat " 0 1\n 1e-9 2\n 2e-9 3\n"}         {*not 2 us on a power of two*}
    garbled_record  {record.dat " 0 1\n 1e-9 x\n"}                  {*is not a time and a value*}
    no_zt           {zt_bins.dat ""}                                {*holds 0 frequencies*}
    no_density      {noise_bins.dat ""}                             {*noise_bins.dat holds 0 frequencies*}
    zero_density    {noise_bins.dat " 5e5 0\n"}                     {*holds 1 frequencies*}
    zt_off_bin      {zt_bins.dat " 6e5 3000\n"}                     {*holds 1 frequencies*}
    no_generators   {generators.txt "inoise_total = 1e-3\n"}        {*lists no resistance of an HBT*}
    no_total        {generators.txt "inoise_total_q.x_rb = 1e-4\n"} {*gives no inoise_total*}
    garbled_gen     {generators.txt "inoise_total = 1e-3\ninoise_total_q.x_rb = x\n"} {*gives a generator as 'x'*}
    garbled_noise   {run.log "noise_in_a = lots\nnoise_out_v = 1e-3\n"} {*prints noise_in_a as 'lots'*}
    no_noise        {run.log "noise_out_v = 1e-3\n"}                {*prints no 'noise_in_a = number'*}
    no_listing      {run.log "noise_in_a = 1e-7\nnoise_out_v = 1e-3\n"} {*holds no expanded listing*}
    garbled_wires   {wires.txt "r.xdut.rw0\nxdut.x1\n"}               {*wires.txt line 2 is not the name of a resistor: 'xdut.x1'*}
} {
    test trnoise-bad-$case "a bench run with $case fails" -body {
        set figures [trnoise_run [trnoise_folder $case 2.357e-7 $lines]]
        list [dict get $figures code] [dict get $figures output]
    } -match glob -result [list 1 $pattern]
}

# A transimpedance file whose bins lie off the record's
test trnoise-bad-zt-bins "a transimpedance off the record's bins fails" -body {
    set path [file join $finrx::build_dir trnoise_bins.dat]
    set out [open $path w]
    puts $out " 5.0e5 3000\n 1.1e6 3000"
    close $out
    trnoise::bins $path 0.5e6 2
} -returnCodes error -match glob -result {*trnoise_bins.dat line 2 is at 1.1e6 Hz, not at the record's bin 1000000.0 Hz}

test trnoise-bad-zero-bin "a density of zero at a bin fails" -body {
    set path [file join $finrx::build_dir trnoise_bins.dat]
    set out [open $path w]
    puts $out " 5.0e5 1e-12\n 1.0e6 0"
    close $out
    trnoise::bins $path 0.5e6 2
} -returnCodes error -match glob -result {*trnoise_bins.dat line 2 holds 0, not a positive value}
