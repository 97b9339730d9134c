# finrx own tests, run inside Magic

package require tcltest
namespace import tcltest::*
lappend auto_path [file join [pwd] lib]
package require finrx

# Draw into a folder of the tests' own, never into build/
set finrx::build_dir [file join [pwd] build tests]
file delete -force $finrx::build_dir
file mkdir $finrx::build_dir

configure -verbose {start pass error skip} -singleproc 1

set status [catch {
    foreach file [lsort [glob -directory tests *.test]] {
        puts "tests: $file"
        source $file
    }
} message]
if {$status} {
    puts stderr "tests: $message"
}

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
set skipped $tcltest::numTests(Skipped)
if {$status} {
    incr failed
}
puts "tests: $passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0 || $passed == 0}]
