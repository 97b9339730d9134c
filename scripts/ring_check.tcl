# Closure of the guard rings of the built cells, inside Magic

# Stop Magic with an exit code on any error, so that make sees a failed check
set failed 0
if {[catch {
    lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
    package require finrx
    gds readonly true

    # Cells named in FINRX_CELLS, or else every built cell drawn with a ring and every parent
    set calls {}
    set names [expr {[info exists env(FINRX_CELLS)] ? $env(FINRX_CELLS) : {}}]
    set named [llength $names]
    foreach netlist [finrx::built_netlists $names] {
        set cell [file rootname [file tail $netlist]]
        set call [dict get [finrx::built_netlist $netlist] call]
        set options [lrange $call 2 end]
        set ringed [expr {[dict exists $options -ring] && [dict get $options -ring] eq "1"}]
        if {$named || $ringed || [lindex $call 0] in {finrx::guard_ring finrx::parent}} {
            dict set calls $cell $call
        }
    }
    if {![dict size $calls]} {
        error "no built cell with a guard ring in build/netlist"
    }

    proc count {number noun} {
        expr {$number == 1 ? "$number $noun" : "$number ${noun}s"}
    }

    dict for {cell call} $calls {
        finrx::read_built $cell

        # A ring alone guards its inner box, any other cell its npn13G2
        if {[lindex $call 0] eq "finrx::guard_ring"} {
            set inner [dict get [lrange $call 2 end] -inner]
            set result [finrx::ring::check_alone $cell $inner]
            set guarded "its inner box [join $inner { }]"
        } else {
            set result [finrx::ring::check $cell]
            set guarded "all [dict get $result hbts] npn13G2 cells"
        }
        set read [dict get $result read]
        if {[dict size $read]} {
            puts [format "ring-check: %s read %s, a ring of %s, %s and %s, raster %d x %d (%d cells)" \
                $cell [count [dict get $result hbts] "npn13G2 cell"] [count [dict get $read pieces] piece] \
                [count [dict get $read ring_shapes] shape] [count [dict get $read contacts] contact] \
                [dict get $read nx] [dict get $read ny] [dict get $read cells]]
        } else {
            puts "ring-check: $cell read [count [dict get $result hbts] {npn13G2 cell}]"
        }
        foreach problem [dict get $result problems] {
            puts "ring-check: $cell FAILED, $problem"
            incr failed
        }
        if {![llength [dict get $result problems]]} {
            puts "ring-check: $cell passed, the ring on VSS closes around $guarded"
        }
    }
} message]} {
    puts stderr "ring-check: $message"
    exit 1
}
puts "ring-check: $failed problems in [dict size $calls] cells"
exit [expr {$failed > 0}]
