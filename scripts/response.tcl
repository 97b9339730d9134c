# TIA frequency and step response

source [file join [file dirname [info script]] vce_max.tcl]
source [file join [file dirname [info script]] noise_record.tcl]

namespace eval response {}

# Read the transimpedance in dBOhm over frequency, as wrdata writes it
proc response::read_ac {path} {
    lassign [wrdata_columns $path "the AC response" "a frequency and a transimpedance"] frequencies zt lines
    foreach previous [lrange $frequencies 0 end-1] frequency [lrange $frequencies 1 end] \
            line [lrange $lines 1 end] {
        if {$frequency <= $previous} {
            error "the frequencies of $path do not rise at line $line"
        }
    }
    if {[llength $frequencies] < 2} {
        error "$path holds fewer than two frequencies"
    }
    return [list $frequencies $zt]
}

# Transimpedance at 1 MHz, the first point, its peaking over the whole sweep, and the first
# frequency where it falls 3 dB below its 1 MHz value, interpolated in log frequency. The band
# ends at that first crossing even where a later resonance rises above the line again.
proc response::figures {frequencies zt} {
    if {abs([lindex $frequencies 0] / 1e6 - 1) > 1e-6} {
        error "the AC response starts at [lindex $frequencies 0] Hz, not at 1 MHz"
    }
    set zt1 [lindex $zt 0]

    # Find the peak
    set peak 0
    foreach value $zt k [lsearch -all $zt *] {
        if {$value > [lindex $zt $peak]} {
            set peak $k
        }
    }

    # Find the first point 3 dB down
    set target [expr {$zt1 - 3}]
    for {set k 1} {$k < [llength $zt]} {incr k} {
        if {[lindex $zt $k] < $target} {
            break
        }
    }
    if {$k == [llength $zt]} {
        error "the transimpedance stays within 3 dB of its 1 MHz value up to [lindex $frequencies end] Hz"
    }
    set below [expr {$k - 1}]
    set ratio [expr {($target - [lindex $zt $below]) / ([lindex $zt $k] - [lindex $zt $below])}]
    set low [lindex $frequencies $below]
    set bandwidth [expr {$low * ([lindex $frequencies $k] / $low) ** $ratio}]
    dict create zt_dbohm $zt1 peaking_db [expr {[lindex $zt $peak] - $zt1}] \
        bw_ghz [expr {$bandwidth * 1e-9}]
}

# Transimpedance at a frequency inside the sweep, interpolated in log frequency
proc response::at {frequencies zt frequency} {
    if {$frequency < [lindex $frequencies 0] || $frequency > [lindex $frequencies end]} {
        error "the AC response from [lindex $frequencies 0] to [lindex $frequencies end] Hz does not reach $frequency Hz"
    }
    set k 0
    while {[lindex $frequencies $k] < $frequency} {
        incr k
    }
    if {[lindex $frequencies $k] == $frequency} {
        return [lindex $zt $k]
    }
    set low [lindex $frequencies $k-1]
    set ratio [expr {log($frequency / $low) / log([lindex $frequencies $k] / $low)}]
    expr {[lindex $zt $k-1] + $ratio * ([lindex $zt $k] - [lindex $zt $k-1])}
}

# Height and 10-90 % rise time of a rising step that starts at time start. The level before
# the step is the mean of the points before start, and the level after it the mean of the last
# fifth of the record, so the record reaches both crossings.
proc response::step {dt values start} {
    set count [llength $values]
    set first [expr {int(ceil($start / $dt - 1e-9))}]
    set last [expr {$count - max(1, $count / 5)}]
    if {$first < 1 || $first >= $last} {
        error "the record of $count points at $dt s holds no settled part before or after the step at $start s"
    }
    set before [expr {double([tcl::mathop::+ {*}[lrange $values 0 $first-1]]) / $first}]
    set after [expr {double([tcl::mathop::+ {*}[lrange $values $last end]]) / ($count - $last)}]
    set height [expr {$after - $before}]
    if {$height <= 0} {
        error "the step does not rise: from $before to $after"
    }

    # First crossing of each level after the start, interpolated
    set times {}
    foreach fraction {0.1 0.9} {
        set level [expr {$before + $fraction * $height}]
        for {set k $first} {[lindex $values $k] < $level} {incr k} {}
        set previous [lindex $values $k-1]
        lappend times [expr {($k - 1 + ($level - $previous) / ([lindex $values $k] - $previous)) * $dt}]
    }
    list $height [expr {[lindex $times 1] - [lindex $times 0]}]
}

# Print the ac bench's figures from its folder
proc response::ac_main {folder} {
    lassign [response::read_ac [file join $folder zt.dat]] frequencies zt
    dict for {name value} [response::figures $frequencies $zt] {
        puts "$name = $value"
    }
    puts "zt_100mhz_dbohm = [response::at $frequencies $zt 1e8]"
    vce::main [file join $folder run.log] [file join $folder op.raw]
}

# Print the step bench's figures, and the step against the AC response of the same run
proc response::step_main {folder} {
    set log [file join $folder run.log]
    set current [expr {[printed $log step_ua] * 1e-6}]
    set start [expr {[printed $log step_at_ps] * 1e-12}]
    lassign [record::read [file join $folder step.dat]] dt values
    lassign [response::step $dt $values $start] height rise
    lassign [response::read_ac [file join $folder zt.dat]] frequencies zt
    set ac [response::figures $frequencies $zt]

    set zt_step [expr {20 * log10($height / $current)}]
    set zt_diff [expr {$zt_step - [dict get $ac zt_dbohm]}]
    set bw_rise [expr {0.35 / $rise * 1e-9}]
    set bw_diff [expr {100 * ($bw_rise / [dict get $ac bw_ghz] - 1)}]
    puts "step: [format %.3f [expr {$height * 1e3}]] mV for [format %.3f [expr {$current * 1e6}]] uA,\
        AC [format %.3f [dict get $ac zt_dbohm]] dBOhm and [format %.3f [dict get $ac bw_ghz]] GHz"
    puts "zt_step_dbohm = $zt_step"
    puts "rise_ps = [expr {$rise * 1e12}]"
    puts "bw_rise_ghz = $bw_rise"
    puts "zt_step_diff_db = $zt_diff"
    puts "zt_step_error_db = [expr {abs($zt_diff)}]"
    puts "bw_rise_diff_pct = $bw_diff"
    puts "bw_rise_error_pct = [expr {abs($bw_diff)}]"
    vce::main $log [file join $folder tran.raw]
}

# Print the figures of the ac or the step bench from its folder
proc response::main {bench folder} {
    if {$bench ni {ac step}} {
        error "no bench '$bench'; ac or step"
    }
    response::${bench}_main $folder
}

if {[info exists argv0] && [file tail $argv0] eq "response.tcl"} {
    post_main response {ac|step [FOLDER], FOLDER from SIGNOFF_DIR by default} 1 2 list response::main
}
