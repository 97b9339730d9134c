# Photodiode model

# Run the model in ngspice with a load of 1 Ohm and return the photocurrent at the operating
# point, the AC photocurrent for 1 V on CTRL, and the noise density at 1 MHz
proc photodiode_run {} {
    set folder [file join $finrx::build_dir photodiode]
    file delete -force $folder
    file mkdir $folder
    set out [open [file join $folder deck.sp] w]
    puts $out "photodiode case"
    puts $out ".include [file join [pwd] models photodiode.sp]"
    puts $out ".include [file join [pwd] tests cases photodiode_static.sp]"
    puts $out ".control\nop\nlet dc = -v(k)\necho \"dc = \$&dc\""
    puts $out "ac lin 1 1meg 1meg\nlet ac = mag(v(k))\necho \"ac = \$&ac\""
    puts $out "noise v(k) vctrl lin 1 1meg 1meg\nsetplot noise1\nlet density = onoise_spectrum"
    puts $out "echo \"density = \$&density\"\n.endc\n.end"
    close $out
    lassign [run_in $folder {ngspice -b deck.sp}] code output
    set figures {}
    foreach name {dc ac density} {
        if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
            error "ngspice printed no $name: $output"
        }
        lappend figures $value
    }
    return $figures
}

# 0.5 A/W at 40 uW is 20 uA, so 2 q I = 6.409e-24 A2/Hz, 2.5315 pA/rtHz. The current leaves
# the load through K, so v(k) is -20 uV at the operating point.
test photodiode-static "photocurrent, AC photocurrent and shot noise at 20 uA, within 1 %" -body {
    lassign [photodiode_run] dc ac density
    list [expr {abs($dc / 20e-6 - 1) < 0.01}] [expr {abs($ac / 0.5e-3 - 1) < 0.01}] \
        [expr {abs($density / 2.5315e-12 - 1) < 0.01}]
} -result {1 1 1}

# Shot noise check of scripts/photodiode_noise.tcl
source [file join scripts photodiode_noise.tcl]

# Each limit just past and just within, on both sides of 2 q I
foreach {check case deviation expected} {
    noise   over_past       5.1     0
    noise   over_within     4.9     1
    noise   under_past      -5.1    0
    noise   under_within    -4.9    1
    record  over_past       15.1    0
    record  over_within     14.9    1
    record  under_past      -15.1   0
    record  under_within    -14.9   1
} {
    test photodiode-noise-limit-$check-$case "a $check density $deviation % off 2qI" -body {
        set shot 6.409e-24
        lassign [photodiode_noise::compare $check [expr {$shot * (1 + $deviation / 100.0)}] $shot] \
            pass percent limit
        list $pass [expr {abs($percent - $deviation) < 1e-9}] $limit
    } -result [list $expected 1 [dict get {noise 5 record 15} $check]]
}

# The whole check in ngspice on the committed deck. trnoise's samples change from run to run, but
# the record's scatter is near 2 % against the limit of 15 %.
test photodiode-noise-check "the shot noise check on benches/photodiode_noise.sp passes" -body {
    set folder [file join $finrx::build_dir photodiode_noise]
    set code [catch {exec tclsh scripts/photodiode_noise.tcl $folder 2>@1} output]
    foreach line [regexp -all -inline -line {^photodiode-noise: (?:\.noise|trnoise) [0-9].*$} $output] {
        puts $line
    }
    list $code [lindex [split [string trim $output] \n] end]
} -result {0 {photodiode-noise: pass}}
