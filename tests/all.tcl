# finrx own tests, run inside Magic

# Any error outside a test counts as one more failure
set status [catch {
    package require tcltest
    namespace import tcltest::*
    lappend auto_path [file join [pwd] lib]
    package require finrx

    # Draw into a folder of the tests' own, never into build/gds
    set finrx::build_dir [file join [pwd] build tests]
    file delete -force $finrx::build_dir
    file mkdir $finrx::build_dir

    configure -verbose {start pass error skip} -singleproc 1
    source [file join tests helpers.tcl]
    foreach file [lsort [glob -directory tests *.test]] {
        puts "tests: $file"
        source $file
    }
} message]
if {$status} {
    puts stderr "tests: $message"
}

set passed 0
set failed $status
set skipped 0
if {[namespace exists tcltest]} {
    incr passed $tcltest::numTests(Passed)
    incr failed $tcltest::numTests(Failed)
    incr skipped $tcltest::numTests(Skipped)
}
puts "tests: $passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0 || $passed == 0}]
