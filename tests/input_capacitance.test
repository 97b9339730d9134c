# The inputs' capacitance to VSS, scripts/input_capacitance.tcl

source [file join scripts input_capacitance.tcl]

proc inputs_case {name} {
    file join tests cases $name
}

# Run the command as signoff does, and return its exit status and output
proc inputs_run {args} {
    set status 0
    if {[catch {exec env {*}$args tclsh scripts/input_capacitance.tcl 2>@1} output options]} {
        set status -1
        lassign [dict get $options -errorcode] kind - code
        if {$kind eq "CHILDSTATUS"} {
            set status $code
        }
    }
    list $status $output
}

# IN: 2.5 + 1.0 + 0.5 fF to pieces of VSS, in either order of the nodes. DIN: 4.0 fF to VSS and
# 3 fF to ground. The 2 fF between the inputs, 1 fF to VDD and CA's 9 fF are not counted. Each
# cap_cmim unit of 3 by 3 um is 1.5 * 9 + 0.04 * 2 * 6 = 13.98 fF, and three units join DIN to
# VSS (one with m=2), 41.94 fF; the fourth has both plates on VSS.
test inputs-hand "the inputs' wiring and the dummy capacitor against a hand count" -body {
    set found [inputs::count [inputs_case inputs_hand.spice]]
    lmap key {in din dummy units} {format %.4f [dict get $found $key]}
} -result {4.0000 7.0000 41.9400 3.0000}

# With the 150 fF photodiode: 7.0 + 41.94 - 4.0 - 150 = -105.06 fF
test inputs-figures "the printed figures, the imbalance with the photodiode's 150 fF" -body {
    lassign [inputs_run SIGNOFF_NETLIST=[inputs_case inputs_hand.spice]] code output
    list $code [regexp -all -inline -line {^\S+_ff = \S+$} $output]
} -result {0 {{in_ff = 4.0000} {din_ff = 7.0000} {wiring_ff = 3.0000} {dummy_ff = 41.9400} {imbalance_ff = -105.0600}}}

test inputs-photodiode "the photodiode model's junction capacitance" -body {
    format %.3f [inputs::photodiode [file join models photodiode.sp]]
} -result 150.000

# The built schematic: no wiring, and nine units of the sizes file's side
test inputs-schematic "the built schematic's dummy capacitor from its m=9 cell" -body {
    source blocks/tia/sizes.tcl
    set side [dict get [dict get $tia_sizes cd] -side]
    set hand [expr {9 * (1.5 * $side * $side + 0.04 * 4 * $side)}]
    set found [inputs::count [file join build netlist tia.spice]]
    list [dict get $found in] [dict get $found din] [dict get $found units] \
        [expr {abs([dict get $found dummy] - $hand) < 1e-9}]
} -result {0.0 0.0 9 1}

# Netlists that the count refuses
foreach {case pattern} {
    inputs_missing.spice        {cannot read the netlist tests/cases/inputs_missing.spice: *}
    inputs_garbled.spice        {tests/cases/inputs_garbled.spice line 4: cannot read the capacitance of 'cw0 in vss 2.5x'}
    inputs_no_din.spice         {the subcircuit tia of tests/cases/inputs_no_din.spice has no port DIN}
    inputs_no_dummy.spice       {the netlist tests/cases/inputs_no_dummy.spice holds no cap_cmim from DIN to VSS}
    inputs_dummy_vdd.spice      {tests/cases/inputs_dummy_vdd.spice line 4: the cap_cmim x1 joins DIN to vdd, not to VSS}
    inputs_no_width.spice       {tests/cases/inputs_no_width.spice line 3: a cap_cmim without w}
    inputs_half_copy.spice      {tests/cases/inputs_half_copy.spice line 3: a cap_cmim with m=0.5, not a whole number of at least 1}
    netlist_no_tia.spice        {the netlist tests/cases/netlist_no_tia.spice holds no .subckt tia}
} {
    test inputs-bad-$case "the netlist $case fails" -body {
        inputs::count [inputs_case $case]
    } -returnCodes error -match glob -result $pattern
}

test inputs-bad-photodiode "a photodiode model without cj fails" -body {
    inputs::photodiode [inputs_case photodiode_no_cj.sp]
} -returnCodes error -result {tests/cases/photodiode_no_cj.sp gives the subcircuit photodiode no cj}

test inputs-exit-garbled "the command exits 1 and says why on a netlist it cannot read" -body {
    lassign [inputs_run SIGNOFF_NETLIST=[inputs_case inputs_no_dummy.spice]] code output
    list $code [string match "inputs: the netlist * holds no cap_cmim from DIN to VSS*" $output]
} -result {1 1}

test inputs-exit-usage "the command without a netlist exits 2" -body {
    lassign [inputs_run -u SIGNOFF_NETLIST] code output
    list $code [string match "usage: *" $output]
} -result {2 1}

# The count against a simulation: on the schematic at typical the trim capacitor on IN that nulls
# the psrr bench's differential ripple must equal the imbalance that the count gives, so that a
# swapped sense or a wrong scale shows. The schematic has no wiring, so its imbalance is the
# dummy capacitor less the photodiode's 150 fF.
test inputs-null "the count's imbalance against the psrr bench's null on the schematic at typical" -body {
    set printed [lindex [tia_bench tia_psrr_null benches/tia_psrr.sp {tt typ typ typ 1.5 27}] 1]
    if {![regexp -line {^trim_null_ff = (\S+)$} $printed -> null]} {
        error "the psrr bench printed no trim_null_ff"
    }
    set found [inputs::count [file join build netlist tia.spice]]
    set imbalance [expr {[dict get $found din] + [dict get $found dummy] - [dict get $found in] - 150.0}]
    puts "inputs: schematic imbalance $imbalance fF by count, null $null fF from the psrr bench"
    list [expr {$imbalance < -1}] [expr {abs($null - $imbalance) < 0.3}]
} -result {1 1}
