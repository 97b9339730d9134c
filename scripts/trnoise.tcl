# TIA noise from .noise against a transient

source [file join [file dirname [info script]] response.tcl]

namespace eval trnoise {
    # The band of both integrals, the bins of a 2 us record from 0.5 MHz to 2 GHz
    variable fmin 0.5e6
    variable fmax 2e9
}

# Read a positive value at each of the record's bins, k df for k = 1 .. bins, as wrdata writes
# the transimpedance magnitude or the noise density of .noise
proc trnoise::bins {path df bins} {
    lassign [wrdata_columns $path "the bins" "a frequency and a value"] frequencies values lines
    if {[llength $values] != $bins} {
        error "$path holds [llength $values] frequencies, not the record's $bins bins"
    }
    foreach frequency $frequencies value $values line $lines k [lsearch -all $values *] {
        if {$value <= 0} {
            error "$path line $line holds $value, not a positive value"
        }
        if {abs($frequency / (($k + 1) * $df) - 1) > 1e-6} {
            error "$path line $line is at $frequency Hz, not at the record's bin [expr {($k + 1) * $df}] Hz"
        }
    }
    return $values
}

# Shares of the input noise power of .noise that have no source in the transient, as {hbt wires}:
# the HBTs' base, emitter and collector resistances, and the plain R elements named in wires
proc trnoise::omitted {path wires} {
    set text [file_text $path "the generators of .noise"]
    if {![regexp -line {^inoise_total = (\S+)$} $text -> total] || ![number $total] || $total <= 0} {
        error "$path gives no inoise_total"
    }
    set totals [dict create]
    foreach {- name value} [regexp -all -inline -line {^inoise_total_(\S+) = (\S+)$} $text] {
        dict set totals $name $value
    }

    # Sum the internal resistances of the HBTs
    set hbt 0.0
    set count 0
    dict for {name value} $totals {
        if {![regexp {^q\.\S+_(?:rb|rbi|rbp|re|rc|rci|rs)$} $name]} {
            continue
        }
        if {![number $value]} {
            error "$path gives a generator as '$value'"
        }
        set hbt [expr {$hbt + $value ** 2}]
        incr count
    }
    if {!$count} {
        error "$path lists no resistance of an HBT"
    }

    # Sum the wire resistors, each of which must be listed
    set wire 0.0
    foreach name $wires {
        if {![dict exists $totals $name]} {
            error "$path lists no noise of the wire resistor $name"
        }
        set value [dict get $totals $name]
        if {![number $value]} {
            error "$path gives the wire resistor $name as '$value'"
        }
        set wire [expr {$wire + $value ** 2}]
    }
    list [expr {$hbt / $total ** 2}] [expr {$wire / $total ** 2}]
}

# The plain R elements of the netlist, one ngspice name a line, as the bench wrote them
proc trnoise::wires {path} {
    set wires {}
    set number 0
    foreach line [split [file_text $path "the wire resistors"] \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {![regexp {^r\.\S+$} $line]} {
            error "$path line $number is not the name of a resistor: '$line'"
        }
        lappend wires $line
    }
    return $wires
}

# Integrals of the record over the band, at the output and referred to the input, and the input
# density at each bin of the band
proc trnoise::record {dt values zt} {
    variable fmin
    variable fmax
    lassign [record::spectrum $dt $values] df densities
    set output [record::band $df $densities [expr {$fmin - $df / 2}] [expr {$fmax + $df / 2}]]
    set input {}
    foreach density [lrange $densities 0 [llength $zt]-1] value $zt {
        lappend input [expr {$density / $value ** 2}]
    }
    list [expr {sqrt($output)}] [expr {sqrt([tcl::mathop::+ {*}$input] * $df)}] $input
}

# Write both input densities in pA/rtHz, each the root of its mean power over bands of a tenth of
# a decade and at least 16 bins, for the user guide's plot. A bin of the record alone scatters
# by its whole value.
proc trnoise::write_spectra {path df tran noise} {
    set lines {}
    set first 0
    while {$first < [llength $tran]} {
        set top [expr {max($first + 16, int(floor(($first + 1) * 10 ** 0.1)))}]
        set last [expr {min([llength $tran], $top) - 1}]
        set count [expr {$last - $first + 1}]
        set tran_power [tcl::mathop::+ {*}[lrange $tran $first $last]]
        set noise_power 0.0
        foreach density [lrange $noise $first $last] {
            set noise_power [expr {$noise_power + $density ** 2}]
        }
        lappend lines [format "%.6e %.6e %.6e" [expr {sqrt(($first + 1) * ($last + 1)) * $df}] \
            [expr {1e12 * sqrt($tran_power / $count)}] [expr {1e12 * sqrt($noise_power / $count)}]]
        set first [expr {$last + 1}]
    }
    write_lines $path $lines
}

# Print the bench's figures from its folder
proc trnoise::main {folder} {
    variable fmin
    variable fmax
    set log [file join $folder run.log]
    set noise_in [printed $log noise_in_a]
    set noise_out [printed $log noise_out_v]

    # Take 2 us of the record
    lassign [record::read [file join $folder record.dat]] dt values
    set count [expr {1 << int(floor(log(2e-6 / $dt + 0.5) / log(2)))}]
    if {[llength $values] < $count || abs($count * $dt / 2e-6 - 1) > 1e-3} {
        error "the record holds [llength $values] points at $dt s, not 2 us on a power of two"
    }
    set df [expr {1.0 / ($count * $dt)}]
    set bins [expr {int(round(($fmax - $fmin) / $df)) + 1}]
    set zt [trnoise::bins [file join $folder zt_bins.dat] $df $bins]
    set noise_density [trnoise::bins [file join $folder noise_bins.dat] $df $bins]
    lassign [trnoise::record $dt [lrange $values 0 $count-1] $zt] tran_out tran_in tran_density
    trnoise::write_spectra [file join $folder spectra.dat] $df $tran_density $noise_density

    # Compare with .noise without the generators that have no source, and with all of it
    set wires [trnoise::wires [file join $folder wires.txt]]
    lassign [trnoise::omitted [file join $folder generators.txt] $wires] hbt wire
    set omitted [expr {$hbt + $wire}]
    set same [expr {$noise_in * sqrt(1 - $omitted)}]
    set diff [expr {100 * ($tran_in / $same - 1)}]
    puts [format "trnoise: %d points at %.3f ps, %.1f %% of the input noise power of .noise without a\
        source, %.1f %% in the HBTs' resistances and %.1f %% in %d wire resistors" \
        $count [expr {$dt * 1e12}] [expr {100 * $omitted}] [expr {100 * $hbt}] [expr {100 * $wire}] \
        [llength $wires]]
    puts "tran_in_na = [expr {$tran_in * 1e9}]"
    puts "noise_in_na = [expr {$noise_in * 1e9}]"
    puts "noise_same_in_na = [expr {$same * 1e9}]"
    puts "tran_out_uv = [expr {$tran_out * 1e6}]"
    puts "noise_out_uv = [expr {$noise_out * 1e6}]"
    puts "omitted_pct = [expr {100 * $omitted}]"
    puts "omitted_hbt_pct = [expr {100 * $hbt}]"
    puts "omitted_wire_pct = [expr {100 * $wire}]"
    puts "tran_diff_pct = $diff"
    puts "tran_error_pct = [expr {abs($diff)}]"
    puts "tran_all_diff_pct = [expr {100 * ($tran_in / $noise_in - 1)}]"
    vce::main $log [file join $folder op.raw]
}

if {[info exists argv0] && [file tail $argv0] eq "trnoise.tcl"} {
    post_main trnoise {[FOLDER], FOLDER from SIGNOFF_DIR by default} 0 1 list trnoise::main
}
