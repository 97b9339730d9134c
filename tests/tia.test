# TIA schematic and its cells

proc read_text {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# Elements of the subcircuit tia, and the netlists that the file includes
proc tia_schematic {path} {
    set includes {}
    set elements {}
    set inside 0
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        switch -nocase -- [lindex $words 0] {
            .include {lappend includes [file join [file dirname $path] [lindex $words 1]]}
            .subckt {set inside 1}
            .ends {set inside 0}
            default {
                if {$inside} {
                    lappend elements $words
                }
            }
        }
    }
    list $includes $elements
}

test tia-ports "the TIA's ports" -body {
    regexp -inline -line {^\.subckt tia .*$} [read_text blocks/tia/tia.spice]
} -result {{.subckt tia IN DIN OUTP OUTN VDD VSS}}

# Problems of a schematic: every element must be a primitive cell that the file includes
proc tia_problems {path} {
    lassign [tia_schematic $path] includes elements
    set problems {}
    set cells {}
    foreach include $includes {
        if {![regexp -line {^\* drawn with finrx::[a-z_]+ (\S+) } [read_text $include] -> cell]} {
            lappend problems "$include is not a netlist that finrx wrote"
            continue
        }
        lappend cells $cell
    }
    foreach element $elements {
        if {![string match -nocase x* [lindex $element 0]] || [lindex $element end] ni $cells} {
            lappend problems "[lindex $element 0] is not a primitive cell"
        }
    }
    list [llength $elements] [lsort $cells] $problems
}

test tia-cells "every element of tia.spice is a primitive cell that it includes" -body {
    tia_problems blocks/tia/tia.spice
} -result {11 {cmim_array_tia_cd hbt_pair_tia hv_mirror_tia_assist hv_mirror_tia_bias rppd_array_tia_rc rppd_array_tia_rf rppd_array_tia_ro rppd_array_tia_rref} {}}

# A copy in the tests' folder, whose includes reach build/netlist through the same relative path
test tia-cells-bare "a schematic with a bare capacitor fails the check" -body {
    set path [file join $finrx::build_dir tia_bare.spice]
    set out [open $path w]
    puts $out [string map {"XCD DIN VSS cmim_array_tia_cd" "C1 DIN VSS 150f"} [read_text blocks/tia/tia.spice]]
    close $out
    lindex [tia_problems $path] 2
} -result {{C1 is not a primitive cell}}

# The built cells carry the options of blocks/tia/sizes.tcl
test tia-sizes "each built cell of the TIA was drawn with the sizes file's options" -body {
    source blocks/tia/sizes.tcl
    set problems {}
    set cells {pair hbt_pair_tia rf rppd_array_tia_rf rc rppd_array_tia_rc ro rppd_array_tia_ro
               rref rppd_array_tia_rref
               assist hv_mirror_tia_assist bias hv_mirror_tia_bias cd cmim_array_tia_cd}
    dict for {key options} $tia_sizes {
        set text [read_text [file join build netlist [dict get $cells $key].spice]]
        regexp -line {^\* drawn with (.*)$} $text -> call
        set drawn [lrange $call 2 end]
        dict for {option value} $options {
            if {![dict exists $drawn $option] || [dict get $drawn $option] != $value} {
                lappend problems "$key $option"
            }
        }
    }
    set problems
} -result {}

# Instance lines of the subcircuit NAME in a netlist, each as a list of words, sorted
proc subcircuit_lines {path name} {
    set inside 0
    set lines {}
    foreach line [split [read_text $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq $name} {
            set inside 1
            set ports [lrange $words 2 end]
            continue
        }
        if {!$inside || $words eq "" || [string index $line 0] eq "*"} continue
        if {[lindex $words 0] eq ".ends"} break
        lappend lines $words
    }
    if {!$inside} {
        error "$path holds no subcircuit $name"
    }
    list $ports [lsort $lines]
}

# The netlist that the layout's script writes must match the schematic that LVS reads
test tia-layout-netlist "the layout script's instances and ports are those of tia.spice" -body {
    set layout [subcircuit_lines [file join build netlist tia.spice] tia]
    set schematic [subcircuit_lines blocks/tia/tia.spice tia]
    list [expr {$layout eq $schematic}] [llength [lindex $layout 1]] [lindex $layout 0]
} -result {1 11 {IN DIN OUTP OUTN VDD VSS}}

test tia-layout-netlist-missing "a netlist without the subcircuit fails" -body {
    subcircuit_lines blocks/tia/sizes.tcl tia
} -returnCodes error -result {blocks/tia/sizes.tcl holds no subcircuit tia}
