# TIA layout cases in a Magic of their own, on the TIA's built cells copied into the folder given
# in FINRX_BUILD. Each case prints one line, "case NAME: RESULT".

proc report {name script} {
    if {[catch {uplevel 1 $script} result]} {
        set result "error $result"
    }
    puts "case $name: [regsub -all {\s+} $result { }]"
}

# Draw the TIA from blocks/tia/tia.tcl with some of its text replaced
proc draw_tia {{changes {}}} {
    set in [open [file join blocks tia tia.tcl]]
    set text [read $in]
    close $in
    foreach {old new} $changes {
        if {[string first $old $text] < 0} {
            error "blocks/tia/tia.tcl holds no '$old'"
        }
    }
    uplevel #0 [string map $changes $text]
}

if {[catch {
    lappend auto_path [file join [pwd] lib]
    package require finrx
    set finrx::build_dir $env(FINRX_BUILD)
    finrx::load_kit

    # The block as drawn, with its outline and the labels of its top cell
    report clean {
        draw_tia
        set labels [lsort -unique [lmap label [finrx::drawn::labels tia] {lindex $label 0}]]
        list [finrx::outline tia] $labels
    }

    # A collector of 0.92 mA fills the pair's 0.46 um collector track to its rating, and 0.93 mA
    # overfills it where the track runs out to the riser
    report collector_inside {
        draw_tia {"collector 0.79" "collector 0.92"}
        finrx::outline tia
    }
    report collector_past {
        draw_tia {"collector 0.79" "collector 0.93"}
    }

    # The rails are rated for 3 mA
    report supply_past {
        draw_tia {"supply 1.70" "supply 3.01"}
    }
} message]} {
    puts "cases: $message"
    exit 1
}
exit 0
