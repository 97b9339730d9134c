# Noise bench of the TIA against a hand integration

# Columns of an ngspice wrdata file, as lists of frequencies and of values
proc read_columns {path} {
    set in [open $path]
    set frequencies {}
    set values {}
    foreach line [split [string trim [read $in]] \n] {
        lassign $line frequency value
        lappend frequencies $frequency
        lappend values $value
    }
    close $in
    list $frequencies $values
}

# Value of a table at a frequency, interpolated in log frequency
proc at_frequency {frequencies values frequency} {
    set last [expr {[llength $frequencies] - 1}]
    for {set k 1} {$k < $last && [lindex $frequencies $k] < $frequency} {incr k} {}
    set low [lindex $frequencies [expr {$k - 1}]]
    set high [lindex $frequencies $k]
    set share [expr {log($frequency / $low) / log($high / $low)}]
    expr {[lindex $values [expr {$k - 1}]] * (1 - $share) + [lindex $values $k] * $share}
}

# Integrate the output density over the transimpedance at each frequency and over a fixed
# transimpedance, by the trapezoid rule, and return both in nA rms
proc hand_integrals {folder zt1} {
    lassign [read_columns [file join $folder onoise.dat]] frequencies densities
    lassign [read_columns [file join $folder zt_noise.dat]] zt_frequencies zts
    set input 0.0
    set output 0.0
    set previous {}
    foreach frequency $frequencies density $densities {
        set zt [at_frequency $zt_frequencies $zts $frequency]
        set current [list $frequency [expr {pow($density / $zt, 2)}] [expr {$density * $density}]]
        if {[llength $previous]} {
            set step [expr {$frequency - [lindex $previous 0]}]
            set input [expr {$input + $step * ([lindex $previous 1] + [lindex $current 1]) / 2}]
            set output [expr {$output + $step * ([lindex $previous 2] + [lindex $current 2]) / 2}]
        }
        set previous $current
    }
    list [expr {1e9 * sqrt($input)}] [expr {1e9 * sqrt($output) / $zt1}]
}

# The worst corner, where the transimpedance falls most by 2 GHz. The hand integrals must meet
# the bench's figures within 1 %, and the two definitions differ there by more than that.
test tia_noise-hand "the noise bench's integrals at the worst corner against a hand integration" -body {
    lassign [tia_bench tia_noise benches/tia_noise.sp {ss wcs wcs wcs 1.425 85}] folder printed
    foreach name {in_rms_na in_rms_zt1_na} {
        if {![regexp -line "^$name = (\\S+)\$" $printed -> figure($name)]} {
            error "the noise bench printed no $name"
        }
    }
    lassign [read_columns [file join $folder zt_noise.dat]] frequencies zts
    set zt1 [at_frequency $frequencies $zts 1e6]
    lassign [hand_integrals $folder $zt1] input output
    puts "tia_noise: input-referred $figure(in_rms_na) nA, by hand $input nA;\
        over the 1 MHz transimpedance $figure(in_rms_zt1_na) nA, by hand $output nA"
    list [expr {abs($input / $figure(in_rms_na) - 1) < 0.01}] \
        [expr {abs($output / $figure(in_rms_zt1_na) - 1) < 0.01}] \
        [expr {abs($figure(in_rms_na) / $figure(in_rms_zt1_na) - 1) > 0.01}]
} -result {1 1 1}
