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

# Run a deck that places the TIA, such as a bench of benches/, on its schematic in ngspice at a
# corner, {process res cap hbt vdd temp}, with the kit's libraries as signoff loads them, and
# return its folder and what it printed
proc tia_bench {name deck corner} {
    lassign $corner process res cap hbt vdd temp
    set folder [file join $finrx::build_dir $name]
    file delete -force $folder
    file mkdir $folder
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    set root [pwd]

    # Load the kit's compiled models
    set out [open [file join $folder .spiceinit] w]
    puts $out "set num_threads=1\nset ng_nomodcheck"
    foreach model {psp103 r3_cmc} {
        puts $out "osdi [file join $kit osdi $model.osdi]"
    }
    close $out

    # Write the corner's libraries, the schematic and the bench without its title
    set in [open $deck]
    set lines [split [string map [list {$ROOT} $root] [read $in]] \n]
    close $in
    set out [open [file join $folder deck.sp] w]
    puts $out "[lindex $lines 0] at $process, $vdd V, $temp C"
    foreach {library section} [list cornerMOSlv.lib mos_$process cornerMOShv.lib mos_$process \
            cornerRES.lib res_$res cornerCAP.lib cap_$cap cornerHBT.lib hbt_$hbt] {
        puts $out ".lib [file join $kit models $library] $section"
    }
    puts $out ".temp $temp\n.param vdd=$vdd"
    puts $out ".include [file join $root blocks tia tia.spice]"
    puts $out [join [lrange $lines 1 end] \n]
    close $out

    lassign [run_in $folder {sh -c {ngspice -b deck.sp > run.log 2>&1}}] code output
    set in [open [file join $folder run.log]]
    set printed [read $in]
    close $in
    if {$code} {
        error "ngspice failed on $deck at $process, $vdd V, $temp C: $output [string range $printed end-400 end]"
    }
    list $folder $printed
}

# Read the limit of a row of a configuration, signoff/tia.toml unless another is given
proc row_limit {name bound {path signoff/tia.toml}} {
    set in [open $path]
    set text [read $in]
    close $in
    foreach block [regexp -all -inline -indices {\[\[spec\]\]} $text] {
        set rest [string range $text [lindex $block 1] end]
        set next [string first "\n\[" $rest 1]
        if {$next >= 0} {
            set rest [string range $rest 0 $next-1]
        }
        if {[regexp "\nname = \"$name\"" $rest] && [regexp "\n$bound = (\\S+)" $rest -> limit]} {
            return $limit
        }
    }
    error "$path has no row $name with a $bound"
}
