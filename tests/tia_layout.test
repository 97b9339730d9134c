# Tests of the TIA's layout script, on copies of its built cells

set tia_layout_build [file join $finrx::build_dir tia_layout_cases]
file delete -force $tia_layout_build
file mkdir [file join $tia_layout_build gds] [file join $tia_layout_build netlist]
foreach cell {hbt_pair_tia rppd_array_tia_rf rppd_array_tia_rc rppd_array_tia_ro rppd_array_tia_rref
        hv_mirror_tia_assist hv_mirror_tia_bias cmim_array_tia_cd} {
    file copy [file join build gds $cell.gds] [file join $tia_layout_build gds]
    file copy [file join build netlist $cell.spice] [file join $tia_layout_build netlist]
}
set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
lassign [run_in [pwd] [list env FINRX_BUILD=$tia_layout_build magic -dnull -noconsole -rcfile $rc \
    [file join tests cases tia_layout_cases.tcl]]] tia_layout_code tia_layout_output
set tia_layout_cases {}
foreach {line name result} [regexp -all -inline -line {^case (\S+): (.*)$} $tia_layout_output] {
    dict set tia_layout_cases $name $result
}

proc tia_layout_case {name} {
    if {![dict exists $::tia_layout_cases $name]} {
        return "no line for the case $name"
    }
    dict get $::tia_layout_cases $name
}

test tia_layout-cases-ran "the case script ran every case" -body {
    list $tia_layout_code [lsort [dict keys $tia_layout_cases]]
} -result {0 {clean collector_inside collector_past supply_past}}

test tia_layout-clean "the TIA's outline and the labels of its top cell" -body {
    tia_layout_case clean
} -result {{-4.8 -19.39 57 16.1} {CA CD DIN IN NREF OUTN OUTP PREF VDD VSS}}

test tia_layout-collector-inside "a collector current at the rating of the pair's track is drawn" -body {
    tia_layout_case collector_inside
} -result {-4.8 -19.39 57 16.1}

test tia_layout-collector-past "a collector current just past that rating stops the drawing" -body {
    tia_layout_case collector_past
} -result {error finrx: metal3 0.460 um wide carries 0.930 mA, above its rating of 0.920 mA}

test tia_layout-supply-past "a supply current just past the rails' rating stops the drawing" -body {
    tia_layout_case supply_past
} -result {error finrx: metal3 1.500 um wide carries 3.010 mA, above its rating of 3.000 mA}
