# Photodiode shot noise check

source [file join [file dirname [info script]] noise_record.tcl]

namespace eval photodiode_noise {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Deviation of a density from 2 q I in percent, and whether it lies within the limit of its
# check. The trnoise record has the wider limit for its scatter and its sinc^4 fall.
proc photodiode_noise::compare {check measured expected} {
    set limit [dict get {noise 5 record 15} $check]
    set deviation [expr {100.0 * ($measured / $expected - 1)}]
    list [expr {abs($deviation) <= $limit}] $deviation $limit
}

# A density in A2/Hz and its root in pA/rtHz
proc photodiode_noise::density {value} {
    format "%.4g A2/Hz (%.3f pA/rtHz)" $value [expr {1e12 * sqrt($value)}]
}

# Run the deck in folder and return the misses, each a phrase
proc photodiode_noise::run {folder} {
    variable root
    set deck [file join $root benches photodiode_noise.sp]
    set log [file join $folder run.log]
    set record [file join $folder record.dat]

    # Write the deck with the project's root, and drop the last run's output
    file mkdir $folder
    file delete $log $record
    set in [open $deck]
    set text [string map [list {$ROOT} $root] [read $in]]
    close $in
    set out [open [file join $folder deck.sp] w]
    puts -nonewline $out $text
    close $out

    # Run ngspice in the folder, where the deck writes its record
    puts "photodiode-noise: ngspice on $deck in $folder"
    set seconds [run_ngspice $folder deck.sp run.log]
    set current [printed $log iph]
    set shot [expr {2 * 1.602176634e-19 * $current}]
    set misses {}

    # Compare .noise with 2 q I
    puts [format "photodiode-noise: .noise at 1 MHz, %.3f uA of photocurrent, ngspice ran in %.1f s" \
        [expr {1e6 * $current}] $seconds]
    set noise [printed $log noise_density]
    lassign [compare noise $noise $shot] pass deviation limit
    puts [format "photodiode-noise: .noise %s, 2qI %s, %+.1f %% (limit %d %%)" \
        [density $noise] [density $shot] $deviation $limit]
    if {!$pass} {
        lappend misses [format "the .noise density is %+.1f %% off 2qI, limit %d %%" $deviation $limit]
    }

    # Compare the record's mean density from 0.5 MHz to 2 GHz with 2 q I. trnoise interpolates
    # linearly between its samples, which shapes the density as sinc^4(f nt), 6 % down at 2 GHz
    # and 2 % down on the band's mean. The estimate is left low by that much.
    lassign [record::read $record] dt values
    puts [format "photodiode-noise: trnoise record of %d points at %.3f ps, 0.5 MHz to 2 GHz" \
        [llength $values] [expr {1e12 * $dt}]]
    lassign [record::spectrum $dt $values] df densities
    set estimate [expr {[record::band $df $densities 0.5e6 2e9] / (2e9 - 0.5e6)}]
    lassign [compare record $estimate $shot] pass deviation limit
    puts [format "photodiode-noise: trnoise %s, 2qI %s, %+.1f %% (limit %d %%)" \
        [density $estimate] [density $shot] $deviation $limit]
    if {!$pass} {
        lappend misses [format "the trnoise record's density is %+.1f %% off 2qI, limit %d %%" \
            $deviation $limit]
    }
    return $misses
}

if {[info exists argv0] && [file tail $argv0] eq "photodiode_noise.tcl"} {
    if {[llength $argv] > 1} {
        puts stderr "usage: tclsh scripts/photodiode_noise.tcl \[FOLDER\]"
        exit 2
    }
    set folder [file normalize [expr {[llength $argv] ? [lindex $argv 0] : "build/photodiode_noise"}]]
    if {[catch {photodiode_noise::run $folder} misses]} {
        puts "photodiode-noise: FAILED, $misses"
        exit 1
    }
    if {[llength $misses]} {
        puts "photodiode-noise: FAILED, [join $misses {, and }]"
        exit 1
    }
    puts "photodiode-noise: pass"
}
