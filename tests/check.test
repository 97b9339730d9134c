# Tests of scripts/check.tcl on built folders that it cannot take

proc run_check {folder cells} {
    set script [file join [pwd] scripts check.tcl]
    set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set here [pwd]
    cd $folder
    set code [catch {exec env FINRX_CELLS=$cells magic -dnull -noconsole -rcfile $rc $script </dev/null} output]
    cd $here
    list $code [lindex [regexp -all -inline -line {^check: .*$} $output] end]
}

proc check_folder {name netlists} {
    set folder [file join $finrx::build_dir $name]
    file delete -force $folder
    file mkdir [file join $folder build netlist]
    dict for {cell text} $netlists {
        set out [open [file join $folder build netlist $cell.spice] w]
        puts $out $text
        close $out
    }
    return $folder
}

test check-no-netlist "a build without netlists fails the check" -body {
    run_check [check_folder check_empty {}] ""
} -result {1 {check: no built netlist in build/netlist}}

test check-no-call "a netlist that does not name its call fails the check" -body {
    run_check [check_folder check_nocall {t_x "* t_x\n.subckt t_x A\n.ends t_x"}] ""
} -result {1 {check: build/netlist/t_x.spice does not say which call drew it}}

test check-unknown-cell "a cell named for the check without a netlist fails it" -body {
    run_check [check_folder check_named {t_x "* t_x\n.subckt t_x A\n.ends t_x"}] nokit_cell
} -result {1 {check: no built netlist for nokit_cell}}

test check-missing-layout "a netlist without its layout fails the check" -body {
    run_check [check_folder check_nogds {t_y "* t_y\n* drawn with finrx::hbt_pair t_y -units 1\n.subckt t_y A\n.ends t_y"}] ""
} -result {1 {check: no built layout build/gds/t_y.gds}}
