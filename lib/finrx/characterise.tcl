# Hand values of the passive arrays, and their extracted values held against them

namespace eval finrx::hand {
    # rppd (process specification, section 2.8): sheet resistance in Ohm per square, line
    # width delta in um, and metal-to-body resistance in Ohm um at each end
    variable rppd_sheet 260.0
    variable rppd_width_delta 0.006
    variable rppd_end 35.0

    # MIM (section 2.12) area capacitance in fF/um2 and perimeter capacitance in fF/um, and
    # TopMetal1 to Metal5 (section 2.17) in fF/um2
    variable mim_area 1.5
    variable mim_perimeter 0.04
    variable top_to_metal5 0.0425

    # TopMetal1 thickness in um (section 2.16), relative permittivity of the oxide (section
    # 1.1), and the permittivity of free space in fF/um
    variable top_thickness 2.0
    variable oxide 4.1
    variable vacuum 8.854e-3

    # Largest difference of an extracted value from its hand value
    variable tolerance 0.05
}

# Resistance in Ohm of the array that a call draws, from R1 to R2
proc finrx::hand::rppd {call} {
    variable rppd_sheet
    variable rppd_width_delta
    variable rppd_end
    set options [options $call finrx::rppd_array {-w -l -segments -connection}]
    set width [dict get $options -w]
    set length [dict get $options -l]
    set segments [dict get $options -segments]
    set segment [expr {$rppd_sheet * $length / ($width + $rppd_width_delta) + 2 * $rppd_end / $width}]
    switch -- [dict get $options -connection] {
        series {return [expr {$segments * $segment}]}
        parallel {return [expr {$segment / $segments}]}
        default {error "finrx: unknown connection '[dict get $options -connection]' in '$call'"}
    }
}

# Capacitance in fF of one MIM unit of w by l um, from its area and perimeter
proc finrx::hand::mim {w l} {
    variable mim_area
    variable mim_perimeter
    expr {$mim_area * $w * $l + $mim_perimeter * 2 * ($w + $l)}
}

# Capacitance in fF between PLUS and MINUS of the array that a call draws: the MIM units,
# the TopMetal1 sheet that joins their top plates where it lies over Metal5 between them, and
# with dummies the PLUS track over Metal5 and the side walls that face the dummies' TopMetal1
proc finrx::hand::cmim {call} {
    variable top_to_metal5
    variable top_thickness
    variable oxide
    variable vacuum
    set options [options $call finrx::cmim_array {-side -rows -columns -dummies}]
    set side [dict get $options -side]
    set rows [dict get $options -rows]
    set columns [dict get $options -columns]
    set units [expr {$rows * $columns}]
    set mim [expr {$units * [mim $side $side]}]

    set dummies [dict get $options -dummies]
    set gap [finrx::cmim::gap $side $dummies]
    set inset [finrx::cmim::inset $side]
    set across [expr {$columns * $side + ($columns - 1) * $gap - 2 * $inset}]
    set down [expr {$rows * $side + ($rows - 1) * $gap - 2 * $inset}]
    set covered [expr {($columns * $side - 2 * $inset) * ($rows * $side - 2 * $inset)}]
    set sheet [expr {$top_to_metal5 * ($across * $down - $covered)}]
    if {!$dummies} {
        return [expr {$mim + $sheet}]
    }

    # Add the PLUS track, which runs over Metal5 alone from the sheet to the Metal5 edge
    set pitch [expr {$side + $gap}]
    set track [expr {$side - 2 * $inset}]
    set track_length [expr {$pitch + $inset + $finrx::cmim::bottom_margin}]
    set sheet [expr {$sheet + $top_to_metal5 * $track * $track_length}]

    # Count the walls that face the dummies. The sheet's lower edge faces none above the
    # opening and the gaps beside it, and the track's sides face the two dummies beside it.
    set opening [finrx::cmim::opening [expr {$columns + 2}]]
    set open_from [expr {($opening - 1) * $pitch + $side - $inset}]
    set open_to [expr {($opening + 1) * $pitch + $inset}]
    set sheet_from [expr {$pitch + $inset}]
    set sheet_to [expr {$sheet_from + $across}]
    set unfaced [expr {max(0.0, min($open_to, $sheet_to) - max($open_from, $sheet_from))}]
    set facing [expr {2 * ($across + $down) - $unfaced + 2 * $track}]
    set space [expr {$gap + 2 * $inset}]
    set walls [expr {$vacuum * $oxide * $top_thickness / $space * $facing}]
    expr {$mim + $sheet + $walls}
}

# Output current over reference current of each output of the mirror that a call draws,
# with the output at the reference's drain voltage
proc finrx::hand::mirror {call} {
    set options [options $call finrx::hv_mirror {-ratios}]
    set ratios [dict get $options -ratios]
    if {[catch {llength $ratios} count] || !$count} {
        error "finrx: '$call' gives no ratios"
    }
    foreach ratio $ratios {
        if {![string is integer -strict $ratio] || $ratio < 1} {
            error "finrx: '$call' gives the ratio '$ratio', which is not a whole number of at least 1"
        }
    }
    return $ratios
}

# The options of a drawing call, which must name the given procedure and hold the given keys
proc finrx::hand::options {call procedure keys} {
    if {[catch {llength $call} count] || $count < 2 || [lindex $call 0] ne $procedure
            || $count % 2} {
        error "finrx: '$call' is not a call of $procedure"
    }
    set options [lrange $call 2 end]
    foreach key $keys {
        if {![dict exists $options $key]} {
            error "finrx: '$call' does not give $key"
        }
    }
    return $options
}

# A finite number, which NaN and infinity are not
proc finrx::hand::finite {value} {
    expr {[string is double -strict $value] && ![catch {expr {double($value)}} number]
          && abs($number) < Inf}
}

# Problems of an extracted value against its hand value
proc finrx::hand::compare {measured hand} {
    variable tolerance
    foreach value [list $measured $hand] {
        if {![finite $value] || $value <= 0} {
            error "finrx: '$value' is not a positive value to compare"
        }
    }
    set difference [expr {$measured / $hand - 1}]
    if {abs($difference) > $tolerance} {
        return [list [format "extracted %.5g is %+.1f %% from the hand value %.5g, beyond %.0f %%" \
            $measured [expr {100 * $difference}] $hand [expr {100 * $tolerance}]]]
    }
    return {}
}

# Problems of the plates' capacitances to the substrate. Metal5 lies below TopMetal1, so the
# bottom plate on MINUS must carry more.
proc finrx::hand::plates {plus minus} {
    foreach value [list $plus $minus] {
        if {![finite $value] || $value < 0} {
            error "finrx: '$value' is not a capacitance to the substrate"
        }
    }
    if {$minus <= $plus} {
        return [list [format "the bottom plate is on PLUS: MINUS carries %.4g fF to the\
            substrate and PLUS %.4g fF, where the bottom plate must carry more" $minus $plus]]
    }
    return {}
}

# Figures of one bench from the summary line that signoff sim prints for it
proc finrx::hand::figures {output bench corner} {
    set lines [regexp -all -inline -line "^$bench $corner: .*\$" $output]
    if {[llength $lines] != 1} {
        error "finrx: signoff sim printed [llength $lines] summary lines for $bench at $corner, not one"
    }
    set figures {}
    foreach pair [split [string range [lindex $lines 0] [string length "$bench $corner: "] end] ,] {
        if {![regexp {^\s*([a-z0-9_]+)=(\S+)\s*$} $pair -> name value] || ![finite $value]} {
            error "finrx: cannot read the figure '[string trim $pair]' of $bench"
        }
        dict set figures $name $value
    }
    return $figures
}
