# Helpers shared by the test files

proc netlist_of {name} {
    set in [open [file join $finrx::build_dir netlist $name.spice]]
    set text [read $in]
    close $in
    return $text
}

# A failed draw leaves no cell in Magic and nothing in the build folder
proc leaves_nothing {name} {
    expr {[cellname list exists $name] eq "0"
          && ![file exists [file join $finrx::build_dir gds $name.gds]]
          && ![file exists [file join $finrx::build_dir netlist $name.spice]]}
}

# A built folder with the given netlists, and the GDS and netlist of the given drawn test cells
proc built_folder {name netlists {cells {}}} {
    set folder [file join $finrx::build_dir $name]
    file delete -force $folder
    file mkdir [file join $folder build netlist] [file join $folder build gds]
    dict for {cell text} $netlists {
        set out [open [file join $folder build netlist $cell.spice] w]
        puts $out $text
        close $out
    }
    foreach cell $cells {
        load $cell -silent
        gds write [file join $folder build gds $cell.gds]
        file copy [file join $finrx::build_dir netlist $cell.spice] [file join $folder build netlist]
    }
    return $folder
}

# Run a command in a folder and return its exit code and what it printed
proc run_in {folder command} {
    set here [pwd]
    cd $folder
    set code [catch {exec {*}$command </dev/null 2>@1} output]
    cd $here
    list $code $output
}

# Run a check script of scripts/ in a built folder, in a Magic of its own, and return its exit
# code and the lines that it printed with the given prefix
proc run_script {script prefix folder cells} {
    set path [file join [pwd] scripts $script]
    set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    lassign [run_in $folder [list env FINRX_CELLS=$cells magic -dnull -noconsole -rcfile $rc $path]] code output
    list $code [regexp -all -inline -line "^$prefix: .*\$" $output]
}
