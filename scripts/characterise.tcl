# Extracted values of the built arrays and mirrors against their hand values, in tclsh

set failed 0
set cells {}

# Each output's current ratio against the drawn ratio at the typical corner, printed at the
# others
proc characterise_mirror {cell call suffix figures corners misses} {
    global failed
    set hand [finrx::hand::mirror $call]
    set problems {}
    set k 0
    foreach ratio $hand {
        set name ratio_${suffix}_out[incr k]
        set values {}
        foreach corner $corners {
            set found [dict get $figures mirror $corner]
            if {![dict exists $found $name]} {
                error "the mirror bench printed no $name for $cell at $corner"
            }
            lappend values $corner [dict get $found $name]
        }
        set measured [dict get $values typical]
        puts [format "characterise: %s OUT%d over IREF %.4f, hand %d, %+.2f %%, at worst %.4f, at best %.4f" \
            $cell $k $measured $ratio [expr {100 * ($measured / $ratio - 1)}] \
            [dict get $values worst] [dict get $values best]]
        foreach problem [finrx::hand::compare $measured $ratio] {
            lappend problems "OUT$k $problem"
        }
    }
    if {[dict exists $misses $cell]} {
        error "$cell is listed as a miss, which only the arrays may be"
    }
    foreach problem $problems {
        puts "characterise: $cell FAILED, $problem"
        incr failed
    }
    if {![llength $problems]} {
        puts "characterise: $cell passed"
    }
}

if {[catch {
    lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
    package require finrx

    set config [expr {[info exists env(FINRX_CONFIG)] ? $env(FINRX_CONFIG) : "signoff/primitives.toml"}]
    set signoff [expr {[info exists env(SIGNOFF)] ? $env(SIGNOFF) : "signoff"}]
    # Values are held at the typical corner, and printed at the others
    set corners {typical worst best}

    # Listed misses, whose extracted value lies beyond the tolerance. They are printed and not
    # counted, and one that passes must leave the list.
    set misses {
        cmim_array_least {the hand value leaves out the fringe of the TopMetal1 sheet and of
            the PLUS track to Metal5 and to the dummies, which the extraction finds at 15 % of
            the least unit}
    }

    # Benches and figure names of each kind of array
    set kinds {
        finrx::rppd_array {bench rppd prefix rppd_array_ unit Ohm}
        finrx::cmim_array {bench cmim prefix cmim_array_ unit fF}
        finrx::hv_mirror {bench mirror prefix hv_mirror_ unit ""}
    }

    # Cells named in FINRX_CELLS, or else every built array
    set names [expr {[info exists env(FINRX_CELLS)] ? $env(FINRX_CELLS) : {}}]
    foreach netlist [finrx::built_netlists $names] {
        set cell [file rootname [file tail $netlist]]
        set call [dict get [finrx::built_netlist $netlist] call]
        if {[dict exists $kinds [lindex $call 0]]} {
            dict set cells $cell $call
        } elseif {[llength $names]} {
            error "$cell was drawn with [lindex $call 0], which has no characterisation bench"
        }
    }
    if {![dict size $cells]} {
        error "no built rppd_array, cmim_array or hv_mirror cell in build/netlist"
    }

    # One run of each bench that the cells need, at each corner
    set figures {}
    dict for {cell call} $cells {
        set bench [dict get $kinds [lindex $call 0] bench]
        if {[dict exists $figures $bench]} continue
        foreach corner $corners {
            puts "characterise: $signoff sim $config $bench --corner $corner"
            if {[catch {exec {*}$signoff sim $config $bench --corner $corner 2>@1} output]} {
                set output [string trim [finrx::exited $output]]
                set summary [regexp -inline -line "^$bench $corner: .*\$" $output]
                if {![llength $summary]} {
                    set summary [lrange [split $output \n] end end]
                }
                error "signoff sim of $bench failed: [lindex $summary 0]"
            }
            dict set figures $bench $corner [finrx::hand::figures $output $bench $corner]
        }
    }

    dict for {cell call} $cells {
        set kind [dict get $kinds [lindex $call 0]]
        set bench [dict get $kind bench]
        set suffix [string range $cell [string length [dict get $kind prefix]] end]
        if {![string match [dict get $kind prefix]* $cell] || $suffix eq ""} {
            error "$cell does not name its figures; an array's name must begin with [dict get $kind prefix]"
        }
        set found [dict get $figures $bench typical]
        if {$bench eq "mirror"} {
            characterise_mirror $cell $call $suffix $figures $corners $misses
            continue
        }
        if {$bench eq "rppd"} {
            set wanted [list r_${suffix}_ohm]
            set hand [finrx::hand::rppd $call]
        } else {
            set wanted [list c_${suffix}_ff c_plus_sub_${suffix}_ff c_minus_sub_${suffix}_ff]
            set hand [finrx::hand::cmim $call]
        }
        foreach name $wanted {
            if {![dict exists $found $name]} {
                error "the $bench bench printed no $name for $cell"
            }
        }

        set measured [dict get $found [lindex $wanted 0]]
        set problems [finrx::hand::compare $measured $hand]
        set line [format "characterise: %s extracted %.5g %s, hand %.5g %s, %+.2f %%" $cell \
            $measured [dict get $kind unit] $hand [dict get $kind unit] [expr {100 * ($measured / $hand - 1)}]]
        if {$bench eq "cmim"} {
            set plus [dict get $found [lindex $wanted 1]]
            set minus [dict get $found [lindex $wanted 2]]
            lappend problems {*}[finrx::hand::plates $plus $minus]
            append line [format ", to the substrate PLUS %.4g fF and MINUS %.4g fF" $plus $minus]
        }
        puts $line
        set spread [lmap corner [lrange $corners 1 end] {
            set value [dict get $figures $bench $corner]
            if {![dict exists $value [lindex $wanted 0]]} {
                error "the $bench bench printed no [lindex $wanted 0] for $cell at $corner"
            }
            format "at %s %.5g %s" $corner [dict get $value [lindex $wanted 0]] [dict get $kind unit]
        }]
        puts "characterise: $cell [join $spread {, }]"
        if {[dict exists $misses $cell]} {
            set reason [regsub -all {\s+} [dict get $misses $cell] { }]
            foreach problem $problems {
                puts "characterise: $cell MISSED, a listed miss, $problem"
            }
            if {[llength $problems]} {
                puts "characterise: $cell is listed as a miss: $reason"
            } else {
                puts "characterise: $cell FAILED, it passed and must leave the list of misses"
                incr failed
            }
            continue
        }
        foreach problem $problems {
            puts "characterise: $cell FAILED, $problem"
            incr failed
        }
        if {![llength $problems]} {
            puts "characterise: $cell passed"
        }
    }
} message]} {
    puts stderr "characterise: $message"
    exit 1
}
set listed 0
foreach cell [dict keys $cells] {
    if {[dict exists $misses $cell]} {
        incr listed
    }
}
puts "characterise: $failed problems in [dict size $cells] cells, $listed listed misses"
exit [expr {$failed > 0}]
