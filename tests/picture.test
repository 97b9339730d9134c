# Tests of scripts/picture.py and scripts/compare_pictures.py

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

# Pixel comparison of drawn and committed pictures, scripts/compare_pictures.py. The two ring
# pictures in tests/cases were drawn from t_picture_ring by tests/cases/ring_pictures.tcl, once
# with Debian's module 0.30.8 and once with PyPI's 0.30.12. Their pixels are equal and their
# bytes differ.
set compare_folder [file join $finrx::build_dir compare]
set ring_debian [file join tests cases ring_klayout_0.30.8.png]
set ring_pypi [file join tests cases ring_klayout_0.30.12.png]

# Empty drawn and committed folders
proc compare_folders {} {
    file delete -force $::compare_folder
    file mkdir [file join $::compare_folder drawn] [file join $::compare_folder committed]
}

# Copy a file into the drawn or committed folder under a name
proc place_picture {side name source} {
    file copy -force $source [file join $::compare_folder $side $name]
}

# Write a file that is not a PNG into the drawn or committed folder
proc place_text {side name} {
    set out [open [file join $::compare_folder $side $name] w]
    puts $out "not a picture"
    close $out
}

# Write a picture through KLayout's PixelBuffer into the drawn folder, from a Python script
# that reads sys.argv[1] and writes sys.argv[2]
proc place_written {name source script} {
    exec [finrx::python] -c "import sys\nimport klayout.lay as lay\n$script" \
        $source [file join $::compare_folder drawn $name] 2>@1
}

# Run the comparison with a Python on the given names and return its exit code and its lines
proc run_compare_with {python args} {
    lassign [run_in [pwd] [list $python [file join scripts compare_pictures.py] \
        [file join $::compare_folder drawn] [file join $::compare_folder committed] {*}$args]] code printed
    list $code [split [string trim [finrx::exited $printed]] \n]
}

proc run_compare {args} {
    run_compare_with [finrx::python] {*}$args
}

proc file_bytes {path} {
    set in [open $path rb]
    set bytes [read $in]
    close $in
    return $bytes
}

set compare_verdict "If the change is meant, redraw them with make pictures or make tia-plots and commit them."

test compare-other-module "a picture written by the other module's bytes has equal pixels and passes" -body {
    compare_folders
    place_picture drawn ring.png $ring_debian
    place_picture committed ring.png $ring_pypi
    list [expr {[file_bytes $ring_debian] ne [file_bytes $ring_pypi]}] {*}[run_compare ring.png]
} -result {1 0 {{compare: ring.png, 800 x 476 px, pixels equal} {compare: 1 picture, all pixels equal}}}

test compare-drawn-now "the ring drawn now has the pixels of both case pictures" -body {
    compare_folders
    lassign [run_picture [file join $finrx::build_dir gds t_picture_ring.gds]] code
    place_picture drawn debian.png [file join $picture_folder t_picture_ring.png]
    place_picture drawn pypi.png [file join $picture_folder t_picture_ring.png]
    place_picture committed debian.png $ring_debian
    place_picture committed pypi.png $ring_pypi
    list $code {*}[run_compare debian.png pypi.png]
} -result {0 0 {{compare: debian.png, 800 x 476 px, pixels equal} {compare: pypi.png, 800 x 476 px, pixels equal} {compare: 2 pictures, all pixels equal}}}

test compare-pixel "a picture with one pixel changed fails and names the picture and the pixel" -body {
    compare_folders
    place_picture committed ring.png $ring_pypi
    place_written ring.png $ring_pypi {
picture = lay.PixelBuffer.read_png(sys.argv[1])
picture.set_pixel(10, 20, picture.pixel(10, 20) ^ 0xffffff)
picture.write_png(sys.argv[2])
}
    run_compare ring.png
} -result [list 1 [list "compare: ring.png differs from the committed one in 1 of 380800 pixels, the first at x 10, y 20" \
    "compare: failed on 1 of 1, ring.png. $compare_verdict"]]

test compare-not-committed "a drawn picture without a committed one fails" -body {
    compare_folders
    place_picture drawn ring.png $ring_pypi
    run_compare ring.png
} -result [list 1 [list "compare: ring.png is not committed, there is no [file join $compare_folder committed ring.png]" \
    "compare: failed on 1 of 1, ring.png. $compare_verdict"]]

test compare-not-drawn "a committed picture that was not drawn fails" -body {
    compare_folders
    place_picture committed ring.png $ring_pypi
    run_compare ring.png
} -result [list 1 [list "compare: ring.png was not drawn, there is no [file join $compare_folder drawn ring.png]" \
    "compare: failed on 1 of 1, ring.png. $compare_verdict"]]

test compare-size "a picture of another size fails" -body {
    compare_folders
    place_picture committed ring.png $ring_pypi
    place_written ring.png $ring_pypi {
picture = lay.PixelBuffer.read_png(sys.argv[1])
shorter = lay.PixelBuffer(picture.width(), picture.height() - 1)
for y in range(shorter.height()):
    for x in range(shorter.width()):
        shorter.set_pixel(x, y, picture.pixel(x, y))
shorter.write_png(sys.argv[2])
}
    run_compare ring.png
} -result [list 1 [list "compare: ring.png is 800 x 475 px, the committed one 800 x 476 px" \
    "compare: failed on 1 of 1, ring.png. $compare_verdict"]]

test compare-not-png "a file that is not a PNG fails" -body {
    compare_folders
    place_text drawn ring.png
    place_picture committed ring.png $ring_pypi
    run_compare ring.png
} -result [list 1 [list "compare: ring.png cannot be read from [file join $compare_folder drawn ring.png]: not a PNG" \
    "compare: failed on 1 of 1, ring.png. $compare_verdict"]]

# KLayout's module 0.30.12 crashes on a truncated PNG, and 0.30.8 reads it as an empty picture
test compare-truncated "a truncated picture fails before KLayout reads it" -body {
    compare_folders
    place_picture committed ring.png $ring_pypi
    set out [open [file join $compare_folder drawn ring.png] wb]
    puts -nonewline $out [string range [file_bytes $ring_pypi] 0 4999]
    close $out
    run_compare ring.png
} -result [list 1 [list "compare: ring.png cannot be read from [file join $compare_folder drawn ring.png]: truncated in its IDAT chunk" \
    "compare: failed on 1 of 1, ring.png. $compare_verdict"]]

test compare-every "every picture is reported before the verdict, which names each failed one" -body {
    compare_folders
    foreach name {first.png second.png third.png} {
        place_picture drawn $name $ring_debian
        place_picture committed $name $ring_pypi
    }
    place_text committed second.png
    file delete [file join $compare_folder drawn third.png]
    run_compare first.png second.png third.png
} -result [list 1 [list {compare: first.png, 800 x 476 px, pixels equal} \
    "compare: second.png cannot be read from [file join $compare_folder committed second.png]: not a PNG" \
    "compare: third.png was not drawn, there is no [file join $compare_folder drawn third.png]" \
    "compare: failed on 2 of 3, second.png third.png. $compare_verdict"]]

test compare-no-names "a comparison without pictures fails" -body {
    compare_folders
    run_compare
} -result {1 {{compare: usage: compare_pictures.py [--tolerance LEVELS] [--shift PIXELS] [--allow PIXELS] DRAWN_FOLDER COMMITTED_FOLDER NAME.png ...}}}

test compare-no-module "a Python whose klayout module cannot be imported fails" -body {
    compare_folders
    place_picture drawn ring.png $ring_debian
    place_picture committed ring.png $ring_pypi
    set shadow [file join $compare_folder shadow klayout]
    file mkdir $shadow
    set out [open [file join $shadow __init__.py] w]
    puts $out {raise ImportError("a shadow of klayout")}
    close $out
    lassign [run_in [pwd] [list env PYTHONPATH=[file dirname $shadow] [finrx::python] [file join scripts compare_pictures.py] \
        [file join $compare_folder drawn] [file join $compare_folder committed] ring.png]] code printed
    list $code [string match "compare: no KLayout module in *: a shadow of klayout" [string trim [finrx::exited $printed]]]
} -result {1 1}

test compare-program-module "the klayout program's own module finds the two cases' pixels equal" -constraints klayoutProgramModule -body {
    compare_folders
    place_picture drawn ring.png $ring_pypi
    place_picture committed ring.png $ring_debian
    run_compare_with $program_python ring.png
} -result {0 {{compare: ring.png, 800 x 476 px, pixels equal} {compare: 1 picture, all pixels equal}}}

# The TIA's plots are drawn from an extracted netlist whose node numbers change from run to run,
# which moves antialiased pixels of the curves by a few levels. Two step plots of one commit from
# two .ci/run, in tests/cases, differ in 920 pixels by up to 11 levels.
set step_a [file join tests cases tia_step_extraction_a.png]

# Run the comparison with options before its folders
proc run_compare_options {options args} {
    lassign [run_in [pwd] [list [finrx::python] [file join scripts compare_pictures.py] {*}$options \
        [file join $::compare_folder drawn] [file join $::compare_folder committed] {*}$args]] code printed
    list $code [split [string trim [finrx::exited $printed]] \n]
}
set step_b [file join tests cases tia_step_extraction_b.png]

test compare-tolerance-extraction "the two runs' step plots differ exactly but lie within 48 levels" -body {
    compare_folders
    place_picture drawn step.png $step_a
    place_picture committed step.png $step_b
    list [run_compare step.png] [run_compare_options {--tolerance 48} step.png]
} -result [list [list 1 [list "compare: step.png differs from the committed one in 920 of 378000 pixels, the first at x 426, y 80" \
    "compare: failed on 1 of 1, step.png. $compare_verdict"]] \
    [list 0 [list "compare: step.png, 900 x 420 px, pixels within 48 levels, the largest difference 11" \
    "compare: 1 picture, all pixels within 48 levels"]]]

# One channel of one pixel moved by the tolerance, and by one level more
foreach {case step code} {inside 48 0 past 49 1} {
    test compare-tolerance-$case "a pixel $step levels off with a tolerance of 48" -body {
        compare_folders
        place_picture committed ring.png $ring_pypi
        place_written ring.png $ring_pypi "
picture = lay.PixelBuffer.read_png(sys.argv\[1\])
value = picture.pixel(10, 20)
blue = value & 255
picture.set_pixel(10, 20, value - $step if blue >= $step else value + $step)
picture.write_png(sys.argv\[2\])
"
        lassign [run_compare_options {--tolerance 48} ring.png] exit lines
        list $exit [lindex $lines 0]
    } -result [list $code [expr {$code ? "compare: ring.png differs from the committed one by more than 48 levels in 1 of 380800 pixels, the first at x 10, y 20" : "compare: ring.png, 800 x 476 px, pixels within 48 levels, the largest difference 48"}]]
}

foreach {case arguments} {word {--tolerance wide} above {--tolerance 256} missing {--tolerance}} {
    test compare-tolerance-bad-$case "a tolerance that is not 0 to 255 levels fails" -body {
        compare_folders
        place_picture drawn ring.png $ring_pypi
        place_picture committed ring.png $ring_pypi
        lassign [run_compare_options $arguments ring.png] exit lines
        list $exit [string match "compare: the tolerance must be a whole number of levels from 0 to 255*" [lindex $lines end]]
    } -result {1 1}
}

# Curves moved by part of a pixel and by whole pixels. The three response plots in tests/cases
# were drawn by tests/cases/response_pictures.tcl from one run's data, moved by about a quarter
# of a pixel each way and by two pixels in frequency.
set response_run [file join tests cases tia_response_run.png]
set response_subpixel [file join tests cases tia_response_subpixel.png]
set response_two [file join tests cases tia_response_two_pixels.png]
set moved_verdict "compare: failed on 1 of 1, response.png. $compare_verdict"

test compare-shift-subpixel "a curve moved by part of a pixel lies within the neighbours but for 4 pixels" -body {
    compare_folders
    place_picture drawn response.png $response_subpixel
    place_picture committed response.png $response_run
    list [lindex [run_compare_options {--tolerance 48} response.png] 0] \
        [run_compare_options {--tolerance 48 --shift 1} response.png] \
        [run_compare_options {--tolerance 48 --shift 1 --allow 4} response.png] \
        [lindex [run_compare_options {--tolerance 48 --shift 1 --allow 3} response.png] 0]
} -result [list 1 \
    [list 1 [list "compare: response.png differs from the committed one by more than 48 levels, also from the neighbours up to 1 pixel away, in 4 of 684000 pixels, the first at x 69, y 90" $moved_verdict]] \
    [list 0 [list "compare: response.png, 900 x 760 px, pixels within 48 levels or of their neighbours up to 1 pixel away, 4 beyond them of the 4 allowed, the largest difference in place 136" \
    "compare: 1 picture, all pixels within 48 levels of their own or their neighbours' up to 1 pixel away, but for at most 4"]] 1]

test compare-shift-two-pixels "a curve moved by two pixels fails with the allowance of make tia-plot-check" -body {
    compare_folders
    place_picture drawn response.png $response_two
    place_picture committed response.png $response_run
    run_compare_options {--tolerance 48 --shift 1 --allow 100} response.png
} -result [list 1 [list "compare: response.png differs from the committed one by more than 48 levels, also from the neighbours up to 1 pixel away, in 1367 of 684000 pixels, more than the 100 allowed, the first at x 608, y 94" $moved_verdict]]

# The step plot moved right by whole pixels, the first columns kept
proc place_moved {name source pixels} {
    place_written $name $source "
picture = lay.PixelBuffer.read_png(sys.argv\[1\])
moved = lay.PixelBuffer.read_png(sys.argv\[1\])
for y in range(picture.height()):
    for x in range($pixels, picture.width()):
        moved.set_pixel(x, y, picture.pixel(x - $pixels, y))
moved.write_png(sys.argv\[2\])
"
}

foreach {pixels code} {1 0 2 1} {
    test compare-shift-whole-$pixels "the step plot moved by $pixels pixels against a shift of 1" -body {
        compare_folders
        place_moved step.png $step_a $pixels
        place_picture committed step.png $step_a
        lassign [run_compare_options {--shift 1} step.png] exit lines
        list $exit [regexp {^compare: step.png(, 900 x 420 px, pixels within 0 levels or of their neighbours up to 1 pixel away, the largest difference in place 255| differs from the committed one, also from the neighbours up to 1 pixel away, in [0-9]+ of 378000 pixels, the first at x [0-9]+, y [0-9]+)$} [lindex $lines 0]]
    } -result [list $code 1]
}

# A dark pixel on the white margin of one picture and not of the other, in both orders
foreach side {drawn committed} {
    test compare-shift-dot-$side "a dark pixel only in the $side picture fails with a shift" -body {
        compare_folders
        place_written step.png $step_a {
picture = lay.PixelBuffer.read_png(sys.argv[1])
picture.set_pixel(3, 4, 0xff000000)
picture.write_png(sys.argv[2])
}
        if {$side eq "committed"} {
            file rename [file join $::compare_folder drawn step.png] [file join $::compare_folder committed step.png]
            place_picture drawn step.png $step_a
        } else {
            place_picture committed step.png $step_a
        }
        run_compare_options {--tolerance 48 --shift 1} step.png
    } -result [list 1 [list "compare: step.png differs from the committed one by more than 48 levels, also from the neighbours up to 1 pixel away, in 1 of 378000 pixels, the first at x 3, y 4" \
        "compare: failed on 1 of 1, step.png. $compare_verdict"]]
}

foreach {case arguments message} {
    shift_above {--shift 4} {the shift must be a whole number of pixels from 0 to 3, got 4}
    shift_word {--shift one} {the shift must be a whole number of pixels from 0 to 3, got one}
    allow_above {--allow 10001} {the allow must be a whole number of pixels from 0 to 10000, got 10001}
    allow_missing {--allow} {the allow must be a whole number of pixels from 0 to 10000, got *compare/drawn}
    unknown {--fuzz 1} {unknown option --fuzz; the options are --tolerance LEVELS, --shift PIXELS and --allow PIXELS}
} {
    test compare-option-bad-$case "a bad option fails before any picture is read" -body {
        compare_folders
        place_picture drawn ring.png $ring_pypi
        place_picture committed ring.png $ring_pypi
        lassign [run_compare_options $arguments ring.png] exit lines
        list $exit [string match "compare: $message" [lindex $lines end]]
    } -result {1 1}
}
