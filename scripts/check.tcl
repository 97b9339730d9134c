# Checks of the built cells that signoff does not make, inside Magic

# Stop Magic with an exit code on any error, so that make sees a failed check
set failed 0
if {[catch {
    lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
    package require finrx
    gds readonly true

    set names [expr {[info exists env(FINRX_CELLS)] ? $env(FINRX_CELLS) : {}}]
    set netlists [finrx::built_netlists $names]
    foreach netlist $netlists {
        set cell [file rootname [file tail $netlist]]
        set built [finrx::built_netlist $netlist]
        set call [dict get $built call]
        set text [dict get $built text]
        if {[lindex $call 1] ne $cell} {
            error "$netlist was drawn as [lindex $call 1]"
        }
        set gds [file join $finrx::build_dir gds $cell.gds]
        if {![file readable $gds]} {
            error "no built layout $gds"
        }

        set problems {}
        switch -- [lindex $call 0] {
            finrx::hbt_pair {
                finrx::read_built $cell

                # Order that the reference netlist claims, from its unit names
                set claimed ""
                foreach {all side} [regexp -all -inline -line {^XQ([ABD])\d+ } $text] {
                    append claimed $side
                }

                set result [finrx::hbt::check $cell $call]
                set problems [dict get $result problems]
                if {$claimed ne [dict get $result expected]} {
                    lappend problems "reference netlist order $claimed differs from [dict get $result expected] of the call"
                }
                puts "check: $cell drawn order [dict get $result drawn], reference netlist order $claimed"
                dict for {side x} [dict get $result centroids] {
                    if {[string is double -strict $x]} {
                        set x [format %.3f $x]
                    }
                    puts "check: $cell centroid of side $side at $x um"
                }
            }
            finrx::rppd_array {
                finrx::read_built $cell
                set result [finrx::rppd::check $cell $call]
                puts [format "check: %s drawn %d rppd segments in a row at %.2f um pitch" \
                    $cell [dict get $result drawn] [dict get $result pitch]]
                set problems [dict get $result problems]
            }
            finrx::cmim_array {
                finrx::read_built $cell
                set result [finrx::cmim::check $cell $call]
                set pieces [dict get $result pieces]
                puts [format "check: %s drawn %d cap_cmim units for a grid of %d by %d, %d dummy ties, %d TopMetal1 %s" \
                    $cell [dict get $result drawn] [dict get $result across] [dict get $result down] \
                    [dict get $result ties] $pieces [expr {$pieces == 1 ? "piece" : "pieces"}]]
                set reach [dict get $result reach]
                if {$reach ne ""} {
                    puts [format "check: %s PLUS TopMetal1 %.3f um from the outline" $cell $reach]
                }
                set problems [dict get $result problems]
            }
            finrx::hv_mirror {
                finrx::read_built $cell
                set result [finrx::mirror::check $cell $call]
                puts "check: $cell drawn order [dict get $result drawn], expected [dict get $result expected]"
                dict for {group x} [dict get $result centroids] {
                    puts [format "check: %s centroid of group %s at %.3f um from the row's centre" $cell $group $x]
                }
                set problems [dict get $result problems]
            }
            finrx::guard_ring {
                puts "check: $cell is a guard ring, whose closure make ring-check reads"
            }
            finrx::parent {
                puts "check: $cell is a parent, whose built cells are checked on their own"
            }
            default {
                puts "check: $cell was drawn with [lindex $call 0], which has no drawn checks yet"
            }
        }

        # pSD and EXTBlock over every rppd body, whatever drew the cell
        set layers [finrx::rppd_layers $gds]
        puts "check: $cell holds [dict get $layers resistors] rppd resistors under pSD and EXTBlock"
        lappend problems {*}[dict get $layers problems]

        foreach problem $problems {
            puts "check: $cell FAILED, $problem"
            incr failed
        }
        if {![llength $problems]} {
            puts "check: $cell passed"
        }
    }
} message]} {
    puts stderr "check: $message"
    exit 1
}
puts "check: $failed problems in [llength $netlists] cells"
exit [expr {$failed > 0}]
