# TIA inputs' capacitance to VSS

source [file join [file dirname [info script]] netlist.tcl]

namespace eval inputs {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Nets that stand for VSS: the port, and ngspice's ground where a netlist uses it
    variable grounds {vss 0 gnd}
}

# Capacitance in fF and count of the units of one cap_cmim at typical, from the kit model's area
# and perimeter capacitance, with w and l in um
proc inputs::cmim {parameters source line} {
    foreach name {w l} {
        if {![dict exists $parameters $name]} {
            error "$source line $line: a cap_cmim without $name"
        }
        set $name [expr {[netlist::value [dict get $parameters $name]] * 1e6}]
    }
    set copies 1
    if {[dict exists $parameters m]} {
        set copies [dict get $parameters m]
        if {![string is integer -strict $copies] || $copies < 1} {
            error "$source line $line: a cap_cmim with m=$copies, not a whole number of at least 1"
        }
    }
    list [expr {$copies * [finrx::hand::mim $w $l]}] $copies
}

# The photodiode model's junction capacitance in fF, its default cj
proc inputs::photodiode {path} {
    set text [file_text $path "the photodiode model"]
    if {![regexp -line -nocase {^\.subckt\s+photodiode\s.*\mcj=(\S+)} $text -> value]} {
        error "$path gives the subcircuit photodiode no cj"
    }
    expr {[netlist::value $value] * 1e15}
}

# Wiring capacitance of IN and DIN to VSS, and the dummy capacitor between DIN and VSS, in fF,
# from the plain capacitors and the cap_cmim devices under the subcircuit tia
proc inputs::count {path} {
    variable grounds
    set subcircuits [netlist::read $path]
    if {![dict exists $subcircuits tia]} {
        error "the netlist $path holds no .subckt tia"
    }
    set ports [dict get $subcircuits tia ports]
    foreach port {in din vss} {
        if {$port ni $ports} {
            error "the subcircuit tia of $path has no port [string toupper $port]"
        }
    }

    # Wiring at the top level, each capacitor by the nets of its pieces
    set wiring [dict create in 0.0 din 0.0]
    foreach element [dict get $subcircuits tia elements] {
        lassign $element number words
        if {[string index [lindex $words 0] 0] ne "c"} continue
        lassign $words name one two value
        if {[catch {netlist::value $value} farads]} {
            error "$path line $number: cannot read the capacitance of '[join $words]'"
        }
        set nets [lsort [list [netlist::net $one] [netlist::net $two]]]
        foreach input {in din} {
            foreach ground $grounds {
                if {$nets eq [lsort [list $input $ground]]} {
                    dict set wiring $input [expr {[dict get $wiring $input] + $farads * 1e15}]
                }
            }
        }
    }

    # The dummy capacitor, each cap_cmim on DIN, which must have its other plate on VSS
    set dummy 0.0
    set units 0
    lassign [netlist::walk $subcircuits $path tia ""] devices
    foreach device $devices {
        if {[dict get $device model] ne "cap_cmim" || "din" ni [dict get $device nets]} continue
        set other [lindex [lsearch -all -inline -not -exact [dict get $device nets] din] 0]
        if {$other ni $grounds} {
            error "$path line [dict get $device line]: the cap_cmim [dict get $device path] joins DIN to\
                [expr {$other eq "" ? "DIN" : $other}], not to VSS"
        }
        lassign [cmim [dict get $device parameters] $path [dict get $device line]] capacitance copies
        set dummy [expr {$dummy + $capacitance}]
        incr units $copies
    }
    if {!$units} {
        error "the netlist $path holds no cap_cmim from DIN to VSS"
    }
    dict create in [dict get $wiring in] din [dict get $wiring din] dummy $dummy units $units
}

proc inputs::main {netlist} {
    variable root
    set photodiode [photodiode [file join $root models photodiode.sp]]
    set found [count $netlist]
    dict with found {}
    puts [format "inputs: %d cap_cmim units from DIN to VSS, %.3f fF at typical; photodiode %.1f fF" \
        $units $dummy $photodiode]
    puts "in_ff = [format %.4f $in]"
    puts "din_ff = [format %.4f $din]"
    puts "wiring_ff = [format %.4f [expr {$din - $in}]]"
    puts "dummy_ff = [format %.4f $dummy]"
    puts "imbalance_ff = [format %.4f [expr {$din + $dummy - $in - $photodiode}]]"
}

if {[info exists argv0] && [file tail $argv0] eq "input_capacitance.tcl"} {
    lappend auto_path [file join $inputs::root lib]
    if {[llength $argv] > 1 || (![llength $argv] && ![info exists env(SIGNOFF_NETLIST)])} {
        puts stderr "usage: tclsh scripts/input_capacitance.tcl \[NETLIST\], or with SIGNOFF_NETLIST set, as\
            signoff runs it"
        exit 2
    }
    set netlist [expr {[llength $argv] ? [lindex $argv 0] : $env(SIGNOFF_NETLIST)}]
    if {[catch {
        package require finrx
        inputs::main $netlist
    } message]} {
        puts stderr "inputs: $message"
        exit 1
    }
}
