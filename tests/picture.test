# Tests of the pictures of built cells, scripts/picture.py

set picture_folder [file join $finrx::build_dir pictures]
file delete -force $picture_folder
file mkdir $picture_folder
finrx::guard_ring t_picture_ring -inner {0 0 4.0 2.0}

# Run the script on layouts and return its exit code and its last line
proc run_picture {args} {
    lassign [run_in [pwd] [list [finrx::python] [file join scripts picture.py] $::picture_folder {*}$args]] code printed
    list $code [lindex [split [string trim [finrx::exited $printed]] \n] end]
}

# Width and height of a PNG, from its header
proc png_size {path} {
    set in [open $path rb]
    set header [read $in 24]
    close $in
    if {[string range $header 1 3] ne "PNG" || [binary scan $header @16II width height] != 2} {
        return "not a PNG"
    }
    list $width $height
}

# The ring reaches 0.3 um of tap and 0.03 um of pSD beyond its inner box, 4.66 x 2.66 um. A
# margin of 3 % of 4.66 um on each side gives 4.9396 x 2.9396 um, which is 800 x 476 px.
test picture-ring "a built ring is drawn 800 px wide, in the proportions of the cell and its margin" -body {
    set gds [file join $finrx::build_dir gds t_picture_ring.gds]
    lassign [run_picture $gds] code printed
    list $code $printed [png_size [file join $picture_folder t_picture_ring.png]]
} -result [list 0 "picture: [file join $::picture_folder t_picture_ring.png], t_picture_ring 4.66 x 2.66 um at 800 x 476 px" {800 476}]

test picture-missing "a missing layout stops the step before any picture is drawn" -body {
    file delete -force [file join $picture_folder t_picture_ring.png]
    set result [run_picture [file join $finrx::build_dir gds t_picture_ring.gds] [file join $finrx::build_dir gds t_no_cell.gds]]
    lappend result [file exists [file join $picture_folder t_picture_ring.png]]
} -result [list 1 "picture: no built layout [file join $finrx::build_dir gds t_no_cell.gds]; run make first" 0]

test picture-garbled "a layout that KLayout cannot read fails, and leaves the old picture" -body {
    set gds [file join $picture_folder t_garbled.gds]
    set out [open $gds w]
    puts $out "not a layout"
    close $out
    set out [open [file join $picture_folder t_garbled.png] w]
    puts -nonewline $out "the old picture"
    close $out
    lassign [run_picture $gds] code printed
    set in [open [file join $picture_folder t_garbled.png]]
    set old [read $in]
    close $in
    list $code [string match "picture: cannot read $gds: *" $printed] $old
} -result {1 1 {the old picture}}

# The Python module of the installed klayout program, such as Debian's 0.30.8 for the system's
# Python 3, whose PixelBuffer has no to_bytes
proc klayout_program_python {} {
    if {[catch {exec klayout -v} version] || ![regexp {KLayout (\S+)} $version -> version]} {
        return ""
    }
    foreach python [list /usr/bin/python3 python3 [finrx::python]] {
        if {![catch {exec $python -c "import klayout.db as db; print(db.__version__)" 2>/dev/null} module]
                && [string trim $module] eq $version} {
            return $python
        }
    }
    return ""
}
set program_python [klayout_program_python]
testConstraint klayoutProgramModule [expr {$program_python ne ""}]

test picture-program-module "the ring is drawn with the klayout program's own Python module" -constraints klayoutProgramModule -body {
    set gds [file join $finrx::build_dir gds t_picture_ring.gds]
    set png [file join $picture_folder t_picture_ring.png]
    file delete -force $png
    lassign [run_in [pwd] [list $program_python [file join scripts picture.py] $picture_folder $gds]] code printed
    list $code [lindex [split [string trim $printed] \n] end] [png_size $png]
} -result [list 0 "picture: [file join $::picture_folder t_picture_ring.png], t_picture_ring 4.66 x 2.66 um at 800 x 476 px" {800 476}]
