# Draw the cells of the sweeps named in FINRX_SWEEPS inside Magic

lappend auto_path [file join [pwd] lib]
package require finrx

# Stop Magic with an exit code, so that make sees a failed build
if {[catch {
    foreach sweep $env(FINRX_SWEEPS) {
        puts "build: $sweep"
        source $sweep
    }
} message]} {
    puts stderr "build: $message"
    exit 1
}
quit -noprompt
