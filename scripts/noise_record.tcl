# Noise spectra of transient records

package require math::fourier
source [file join [file dirname [info script]] report.tcl]

namespace eval record {}

# Read a record that wrdata wrote of one linearized vector and return {dt values}
proc record::read {path} {
    lassign [wrdata_columns $path "the record" "a time and a value"] times values lines
    set count [llength $times]
    if {!$count} {
        error "$path holds no points"
    }
    if {$count == 1} {
        error "$path line [lindex $lines 0] holds the record's only point"
    }

    # Check the steps against the mean step
    set dt [expr {double([lindex $times end] - [lindex $times 0]) / ($count - 1)}]
    for {set k 1} {$k < $count} {incr k} {
        set step [expr {[lindex $times $k] - [lindex $times $k-1]}]
        if {$step <= 0} {
            error "$path line [lindex $lines $k]: the time does not rise"
        }
        if {abs($step - $dt) > 1e-6 * $dt} {
            error "$path line [lindex $lines $k]: a step of $step s, not the record's $dt s"
        }
    }
    list $dt $values
}

# One-sided density of a record without its mean, rectangular window, at k * df for k = 1 .. N/2.
# The sum of the densities times df is the record's variance.
proc record::spectrum {dt values} {
    set count [llength $values]
    if {$count < 4 || ($count & ($count - 1))} {
        error "a record of $count points; the spectrum needs a power of two of at least 4"
    }

    # Remove the mean
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set centred {}
    foreach value $values {
        lappend centred [expr {$value - $mean}]
    }

    # Fold the negative frequencies onto the positive, all but the Nyquist bin, which has no twin
    set transform [math::fourier::dft $centred]
    set half [expr {$count / 2}]
    set densities {}
    for {set k 1} {$k <= $half} {incr k} {
        lassign [lindex $transform $k] real imaginary
        set fold [expr {$k < $half ? 2.0 : 1.0}]
        lappend densities [expr {$fold * ($real * $real + $imaginary * $imaginary) * $dt / $count}]
    }
    list [expr {1.0 / ($count * $dt)}] $densities
}

# Integral of the densities over the bins from fmin to fmax
proc record::band {df densities fmin fmax} {
    if {$fmin >= $fmax} {
        error "the band from $fmin Hz to $fmax Hz is empty"
    }
    set sum 0.0
    set bins 0
    set k 1
    foreach density $densities {
        set frequency [expr {$k * $df}]
        if {$frequency >= $fmin && $frequency <= $fmax} {
            set sum [expr {$sum + $density}]
            incr bins
        }
        incr k
    }
    if {!$bins} {
        error "no bin of the spectrum, at multiples of $df Hz, lies from $fmin Hz to $fmax Hz"
    }
    expr {$sum * $df}
}
