# Parent cases in a Magic of their own, on built cells copied into the folder given in
# FINRX_BUILD. Each case prints one line, "case NAME: RESULT".

proc report {name script} {
    if {[catch {uplevel 1 $script} result]} {
        set result "error $result"
    }
    puts "case $name: [regsub -all {\s+} $result { }]"
}

if {[catch {
    lappend auto_path [file join [pwd] lib]
    package require finrx
    set finrx::build_dir $env(FINRX_BUILD)
    finrx::load_kit

    # A built cell placed twice, once turned, into a scratch cell that stays the edited one
    report place {
        load t_scratch -silent
        finrx::place_built rppd_array_least 0 0 XR1
        finrx::place_built rppd_array_least 10 0 XR2 v
        list [cellname list window] [lmap use [finrx::uses t_scratch] {lrange $use 0 1}] \
            [finrx::source_of rppd_array_least]
    }
    report orientation {
        finrx::place_built rppd_array_least 0 0 XR3 45
    }
    report missing {
        finrx::place_built nokit_cell 0 0 XN
    }
    report view {
        set view [finrx::built_view rppd_array_least]
        list [cellname list window] [dict get $view outline] [lsort [dict keys [dict get $view pins]]]
    }

    # A parent that places one built cell three times, mirrored and turned, with its
    # subcircuit once in the netlist
    report parent {
        finrx::parent t_parent {
            finrx::place_built rppd_array_least 0 0 XR1
            finrx::place_built rppd_array_least 8 0 XR2 v
            finrx::place_built rppd_array_least 16 0 XR3 90
            finrx::pin A metal1 1.2 -0.27 1.7 0.23 1
            list {A} {}
        }
        set in [open [file join $finrx::build_dir netlist t_parent.spice]]
        set text [read $in]
        close $in
        list [regexp -all -line {^\.subckt rppd_array_least } $text] \
            [finrx::rppd_layers [file join $finrx::build_dir gds t_parent.gds]]
    }

    # A primitive drawn here, then placed, then replaced by a read that shares its unit cell
    finrx::rppd_array t_drawn -w 0.5 -l 3.6
    report session {
        finrx::parent t_session {
            finrx::place t_drawn 0 0 XD
            list {} {}
        }
    }
    report session_built {
        finrx::parent t_session_built {
            finrx::place_built t_drawn 0 0 XD
            list {} {}
        }
    }
    report replaced {
        finrx::parent t_replaced {
            finrx::place_built rppd_array_10k 0 0 XR
            list {} {}
        }
    }
    report left {
        lmap cell {t_session t_session_built t_replaced} {cellname list exists $cell}
    }
} message]} {
    puts "case script: $message"
}
quit -noprompt
