# Draw the cells of the sweeps named in FINRX_SWEEPS inside Magic

# Stop Magic with an exit code on any error, so that make sees a failed build
if {[catch {
    lappend auto_path [file join [pwd] lib]
    package require finrx
    foreach sweep $env(FINRX_SWEEPS) {
        puts "build: $sweep"
        source $sweep
    }
} message]} {
    puts stderr "build: $message"
    exit 1
}
puts "build: done"
quit -noprompt
