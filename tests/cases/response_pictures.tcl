# Response plots of one run, with the curves moved by part of a pixel and by two pixels

# Run from the top of the repository after signoff run signoff/tia.toml:
#   tclsh tests/cases/response_pictures.tcl build/signoff/tia/spec
# scripts/tia_plot.gp draws tests/cases/tia_response_run.png from the run's own data,
# tia_response_subpixel.png from it at 0.4 % higher frequency and 0.03 dB more transimpedance
# (about a quarter of a pixel each way), and tia_response_two_pixels.png at 3 % higher frequency.

set spec [lindex $argv 0]
if {$spec eq "" || ![file isdirectory [file join $spec ac]]} {
    puts stderr "response_pictures: give the spec folder of a signoff run of signoff/tia.toml"
    exit 1
}
set work [file join build response_pictures]
file delete -force $work

# Draw one picture from the run's data moved in frequency and in transimpedance
proc draw {name spec work scale offset} {
    set folder [file join $work $name]
    file copy $spec $folder
    foreach path [glob [file join $folder ac * zt.dat]] {
        set in [open $path]
        set lines {}
        foreach line [split [string trim [read $in]] \n] {
            lassign $line frequency value
            lappend lines [format "%.10e %.10e" [expr {$frequency * $scale}] [expr {$value + $offset}]]
        }
        close $in
        set out [open $path w]
        puts $out [join $lines \n]
        close $out
    }
    set picture [file join tests cases tia_response_$name.png]
    exec gnuplot -e "dir='$folder'; out='$picture'" [file join scripts tia_plot.gp]
    puts "response_pictures: $picture"
}

file mkdir $work
draw run $spec $work 1.0 0.0
draw subpixel $spec $work 1.004 0.03
draw two_pixels $spec $work 1.03 0.0
