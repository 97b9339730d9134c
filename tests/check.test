# Tests of scripts/check.tcl on built folders that it cannot take

proc run_check {folder cells} {
    lassign [run_script check.tcl check $folder $cells] code lines
    list $code [lindex $lines end]
}

test check-no-netlist "a build without netlists fails the check" -body {
    run_check [built_folder check_empty {}] ""
} -result {1 {check: no built netlist in build/netlist}}

test check-no-call "a netlist that does not name its call fails the check" -body {
    run_check [built_folder check_nocall {t_x "* t_x\n.subckt t_x A\n.ends t_x"}] ""
} -result {1 {check: build/netlist/t_x.spice does not say which call drew it}}

test check-unknown-cell "a cell named for the check without a netlist fails it" -body {
    run_check [built_folder check_named {t_x "* t_x\n.subckt t_x A\n.ends t_x"}] nokit_cell
} -result {1 {check: no built netlist for nokit_cell}}

test check-missing-layout "a netlist without its layout fails the check" -body {
    run_check [built_folder check_nogds {t_y "* t_y\n* drawn with finrx::hbt_pair t_y -units 1\n.subckt t_y A\n.ends t_y"}] ""
} -result {1 {check: no built layout build/gds/t_y.gds}}
