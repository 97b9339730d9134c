# TIA sizing from hand formulas

namespace eval size {
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    variable kelvin 300.15

    # The specification's transimpedance bound, which the half-feedback fault must fail
    variable zt_bound 66.0

    # One npn13G2 unit (le 0.9 um, we 0.07 um) at 0.15 mA, tt and 27 C: VBE, beta and the
    # capacitances cbe, cbc + cbep and cbcp that ngspice 45 prints for the kit's VBIC model.
    # nf, re and rbx + rbi are the model card's.
    variable unit {current 0.15 vbe 0.798 beta 797 nf 1.018 re 28.5 rb 108
        cpi 3.86 cmu 1.27 ccs 1.19}
    variable units 4

    # Bias nmos (4 fingers of 4 um, l 0.5 um) and assist pmos (4 fingers of 4 um, l 0.5 um)
    # at 50 uA, tt and 27 C, from the TIA's operating point in ngspice 45. The pmos drain
    # capacitance (cdb with cdg, whose gate line is held by the mirror's gates) and gm are per mA
    # of output current.
    variable bias_unit {-type nmos -w 4.0 -l 0.5 -fingers 4 -reference 1 -dummies 1}
    variable assist_unit {-type pmos -w 4.0 -l 0.5 -fingers 4 -reference 1 -dummies 1}
    variable vgs_bias 0.772
    variable vdsat_bias 0.167
    variable vsg_assist 0.918
    variable cdrain_assist 221.0
    variable gm_assist 6.06
    variable gamma 0.667

    # Bus space of the assist mirror in um, wide because both collectors run along its buses
    variable assist_bus_space 1.0

    # Space between the pair's collector tracks, and between its base tracks, in um. The tracks
    # of sides A and D run the whole row side by side, so the space sets the coupling between
    # the collectors and between IN and DIN.
    variable pair_track_gap 1.6

    # Sources on the outer strips of each assist unit, so that no drain of one collector faces
    # a drain of the other or of the reference across the gap between units
    variable assist_outer source

    # rppd capacitance to the substrate in fF/um2 and fF/um, and head length in um (kit model)
    variable rppd_area 0.09
    variable rppd_perimeter 0.025
    variable rppd_head 0.86

    # Unit body size of each resistor in um, and the grid of a length
    variable feedback_width 1.0
    variable load_width 1.0
    variable output_width 2.0
    variable reference_width 0.5
    variable length_nominal 3.6
    variable length_max 20.0
    variable grid 0.01

    # Every -current option of a cell is the typical current times this margin. The highest
    # currents among the crossings of make crossings, at ff with resistors, capacitors and HBT at
    # bcs, 1.575 V and 85 C, reach 87 to 88 % of the drawn currents.
    variable margin 1.5

    # The feedback resistor carries the base current, which is largest where beta is least. The
    # least beta of a unit, 317, is that of the worst corner (ss, wcs, 1.425 V, 85 C), from the
    # collector and feedback currents of the currents bench in make crossings (ngspice 45,
    # 2026-12-21).
    variable beta_min 317

    # The dummy capacitor's units. Its Metal5 plate is on VSS, so no ring of dummies is drawn.
    variable capacitor_rows 3
    variable capacitor_columns 3

    # cwiring is DIN's extracted wiring capacitance to VSS above IN's, which the dummy capacitor
    # gives up so that DIN carries what IN carries with the photodiode. It may be zero or negative.
    variable defaults {zt 69.0 ic 0.6 assist 0.15 reference 0.05 vdd 1.5 cin 150 cload 20 rout 150 cwiring 0}
    variable signed {cwiring}
}

# Thermal voltage at 27 C
proc size::thermal {} {
    variable boltzmann
    variable charge
    variable kelvin
    expr {$boltzmann * $kelvin / $charge}
}

# Read the targets from the command line, each a positive number but the signed ones, which may
# be any number
proc size::targets {arguments} {
    variable defaults
    variable signed
    set targets $defaults
    set out ""
    if {[llength $arguments] % 2} {
        error "every option needs a value: $arguments"
    }
    foreach {option value} $arguments {
        set key [string range $option 1 end]
        if {$option eq "-out"} {
            set out $value
            continue
        }
        if {[string index $option 0] ne "-" || ![dict exists $defaults $key]} {
            error "unknown option '$option'; the options are -[join [dict keys $defaults] {, -}] and -out"
        }
        if {$key in $signed} {
            if {![finrx::hand::finite $value]} {
                error "$option must be a number, got '$value'"
            }
        } elseif {![finrx::hand::finite $value] || $value <= 0} {
            error "$option must be a positive number, got '$value'"
        }
        dict set targets $key $value
    }
    list $targets $out
}

# Low-frequency transimpedance in Ohm of one side, from the two-node model without capacitance
proc size::transimpedance {gm rpi feedback load} {
    response [dict create gm $gm rpi $rpi feedback $feedback load $load cin 0 cout 0 cmu 0] 0
}

# Small-signal gm of one side in S, with the emitter resistance of its units
proc size::gm {ic} {
    variable unit
    variable units
    set intrinsic [expr {$ic * 1e-3 / ([dict get $unit nf] * [thermal])}]
    set re [expr {[dict get $unit re] / $units}]
    expr {$intrinsic / (1.0 + $intrinsic * $re)}
}

# Feedback resistance that gives the target transimpedance, by bisection
proc size::solve_feedback {zt gm rpi load} {
    set low 100.0
    set high 100000.0
    if {[transimpedance $gm $rpi $high $load] < $zt} {
        error [format "no feedback resistor up to %.0f Ohm reaches %.1f dBOhm" $high [db $zt]]
    }
    for {set k 0} {$k < 100} {incr k} {
        set middle [expr {($low + $high) / 2}]
        if {[transimpedance $gm $rpi $middle $load] < $zt} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {($low + $high) / 2}
}

proc size::db {value} {
    expr {20 * log10($value)}
}

# Resistance in Ohm of an rppd_array call, from the hand value of make characterise
proc size::rppd {options} {
    finrx::hand::rppd [list finrx::rppd_array r {*}$options -connection series]
}

# Segments and length of an rppd array of the given width that comes nearest to a value
proc size::segments {value width current} {
    variable length_nominal
    variable length_max
    variable grid
    set one [rppd [list -w $width -l $length_nominal -segments 1]]
    set count [expr {max(1, round($value / $one))}]

    # Solve one segment's length, then round it to the grid
    set head [rppd [list -w $width -l 0 -segments 1]]
    set sheet [expr {[rppd [list -w $width -l 1 -segments 1]] - $head}]
    set length [expr {($value / $count - $head) / $sheet}]
    set length [expr {round($length / $grid) * $grid}]
    if {$length < $finrx::rppd::length_min || $length > $length_max} {
        error [format "%.0f Ohm needs segments %.2f um long at %.1f um width, outside %.1f to %.1f um" \
            $value $length $width $finrx::rppd::length_min $length_max]
    }
    list -w $width -l [format %.2f $length] -segments $count -current [format %.3f $current]
}

# Capacitance of an rppd array to the substrate in fF, from the kit model's area and perimeter
proc size::rppd_capacitance {options} {
    variable rppd_area
    variable rppd_perimeter
    variable rppd_head
    set width [dict get $options -w]
    set length [expr {[dict get $options -l] + $rppd_head}]
    set segments [dict get $options -segments]
    expr {$segments * ($rppd_area * $width * $length + $rppd_perimeter * 2 * ($width + $length))}
}

# Capacitance in fF of the dummy capacitor's units at a side in um, from the kit model's area
# and perimeter capacitance at typical
proc size::cmim_capacitance {side} {
    variable capacitor_rows
    variable capacitor_columns
    expr {$capacitor_rows * $capacitor_columns * [finrx::hand::mim $side $side]}
}

# The dummy capacitor's units for a value in fF, their side rounded to the grid
proc size::capacitor {value} {
    variable capacitor_rows
    variable capacitor_columns
    set unit [expr {double($value) / ($capacitor_rows * $capacitor_columns)}]
    set area $finrx::hand::mim_area
    set perimeter [expr {4 * $finrx::hand::mim_perimeter}]
    set side [expr {(sqrt($perimeter * $perimeter + 4 * $area * $unit) - $perimeter) / (2 * $area)}]
    set grid $finrx::cmim::grid
    set side [expr {round($side / $grid) * $grid}]
    if {$side < $finrx::cmim::side_min || $side > $finrx::cmim::side_max} {
        error [format "a dummy capacitor of %.1f fF needs units of %.2f um, outside %.1f to %.1f um" \
            $value $side $finrx::cmim::side_min $finrx::cmim::side_max]
    }
    list -side [format %.2f $side] -rows $capacitor_rows -columns $capacitor_columns -dummies 0
}

# Transimpedance of one side in Ohm at a frequency in Hz, from the two-node model
proc size::response {model frequency} {
    dict with model {}
    set w [expr {2 * acos(-1) * $frequency}]

    # Admittances of the input, output and feedback branches, as {real imaginary}
    set yin [list [expr {1.0 / $rpi}] [expr {$w * $cin * 1e-15}]]
    set yout [list [expr {1.0 / $load}] [expr {$w * $cout * 1e-15}]]
    set yf [list [expr {1.0 / $feedback}] [expr {$w * $cmu * 1e-15}]]

    # Solve iin = (yin + yf) vin - yf vo and 0 = (gm - yf) vin + (yout + yf) vo for vo / iin
    set a [cadd $yin $yf]
    set b [cneg $yf]
    set c [list [expr {$gm - [lindex $yf 0]}] [expr {-[lindex $yf 1]}]]
    set d [cadd $yout $yf]
    set determinant [csub [cmul $a $d] [cmul $b $c]]
    set zt [cdiv [cneg $c] $determinant]
    expr {hypot([lindex $zt 0], [lindex $zt 1])}
}

proc size::cadd {x y} {
    list [expr {[lindex $x 0] + [lindex $y 0]}] [expr {[lindex $x 1] + [lindex $y 1]}]
}

proc size::csub {x y} {
    list [expr {[lindex $x 0] - [lindex $y 0]}] [expr {[lindex $x 1] - [lindex $y 1]}]
}

proc size::cneg {x} {
    list [expr {-[lindex $x 0]}] [expr {-[lindex $x 1]}]
}

proc size::cmul {x y} {
    lassign $x a b
    lassign $y c d
    list [expr {$a * $c - $b * $d}] [expr {$a * $d + $b * $c}]
}

proc size::cdiv {x y} {
    lassign $x a b
    lassign $y c d
    set norm [expr {$c * $c + $d * $d}]
    list [expr {($a * $c + $b * $d) / $norm}] [expr {($b * $c - $a * $d) / $norm}]
}

# -3 dB frequency in Hz of the two-node model, its first fall below the 1 MHz value less 3 dB
proc size::bandwidth {model} {
    set reference [response $model 1e6]
    set target [expr {$reference / sqrt(2)}]
    set low 1e6
    set high 1e6
    while {[response $model $high] >= $target} {
        set low $high
        set high [expr {$high * 1.05}]
        if {$high > 1e12} {
            error "the two-node model keeps its transimpedance to 1 THz"
        }
    }
    for {set k 0} {$k < 60} {incr k} {
        set middle [expr {sqrt($low * $high)}]
        if {[response $model $middle] >= $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {sqrt($low * $high)}
}

# Input-referred noise current in A rms of both sides from 0 to a bandwidth in Hz, over the
# low-frequency transimpedance: the current noise of RF and the base, and the voltage noise of
# the collector, base resistance, load and assist, each reaching the input through 1/RF and CT
proc size::noise {model band} {
    variable boltzmann
    variable charge
    variable kelvin
    variable gamma
    dict with model {}
    set four_kt [expr {4 * $boltzmann * $kelvin}]
    set current [expr {$four_kt / $feedback + 2 * $charge * $ib}]
    set voltage [expr {(2 * $charge * $ic + $four_kt / $load
                        + $four_kt * $gamma * $gm_mirror) / ($gm * $gm) + $four_kt * $rb}]
    set ct [expr {($cin + $cmu) * 1e-15}]
    set power [expr {$current * $band
                     + $voltage * ($band / ($feedback * $feedback)
                                   + pow(2 * acos(-1) * $ct, 2) * pow($band, 3) / 3)}]
    expr {sqrt(2 * $power)}
}

# Sizes of every cell, and the predictions at typical, for a set of targets
proc size::design {targets} {
    variable zt_bound
    variable unit
    variable units
    variable bias_unit
    variable assist_unit
    variable assist_bus_space
    variable assist_outer
    variable pair_track_gap
    variable vgs_bias
    variable vdsat_bias
    variable vsg_assist
    variable cdrain_assist
    variable gm_assist
    variable feedback_width
    variable load_width
    variable output_width
    variable reference_width
    variable margin
    variable beta_min
    dict with targets {}

    if {$zt < $zt_bound} {
        error [format "-zt %.2f dBOhm is below the specification's %.0f dBOhm" $zt $zt_bound]
    }

    # Collector current a unit, within the pair's rating
    set per_unit [expr {$ic / $units}]
    if {$per_unit * $margin > $finrx::hbt::unit_current_max} {
        error [format "-ic %.3f mA gives %.3f mA a unit, and with the margin of %.2f for the\
            highest-current corner %.3f mA, above the %.1f mA that hbt_pair rates a unit for" $ic $per_unit \
            $margin [expr {$per_unit * $margin}] $finrx::hbt::unit_current_max]
    }

    # Collector voltage and load resistor
    set vt [thermal]
    set vbe [expr {[dict get $unit vbe] + [dict get $unit nf] * $vt * log($per_unit / [dict get $unit current])}]
    set beta [dict get $unit beta]
    set ib [expr {$ic / $beta}]
    if {$assist >= $ic} {
        error [format "-assist %.3f mA must be below -ic %.3f mA, because the load resistor carries\
            the rest" $assist $ic]
    }
    set ratio [expr {round($assist / $reference)}]
    if {$ratio < 1 || abs($ratio * $reference / $assist - 1) > 0.01} {
        error [format "-assist %.4f mA is not a whole multiple of -reference %.4f mA within 1 %%,\
            which the pmos mirror needs" $assist $reference]
    }
    set gm [gm $ic]
    set rpi [expr {$beta / $gm}]

    # The collector sits above VBE by the base current through RF, so solve both together
    set zt_ohm [expr {pow(10, $zt / 20.0)}]
    set feedback 3000.0
    for {set k 0} {$k < 20} {incr k} {
        set vc [expr {$vbe + $ib * 1e-3 * $feedback}]
        set headroom [expr {$vdd - $vc}]
        if {$headroom <= 0} {
            error [format "-vdd %.3f V leaves no headroom above the collector at %.3f V" $vdd $vc]
        }
        set load [expr {$headroom / (($ic + $ib - $assist) * 1e-3)}]
        set feedback [solve_feedback $zt_ohm $gm $rpi $load]
    }

    # Refuse a feedback resistor whose half still meets the bound
    set half [db [transimpedance $gm $rpi [expr {$feedback / 2}] $load]]
    if {$half >= $zt_bound} {
        error [format "-zt %.2f dBOhm needs RF = %.0f Ohm, and half of it still gives %.2f dBOhm,\
            at least the %.0f dBOhm bound, so a halved feedback resistor could not fail the\
            transimpedance row" $zt $feedback $half $zt_bound]
    }

    # Bias reference resistor, whose nmos VGS lies below the collector
    set reference_resistor [expr {($vdd - $vgs_bias) / ($reference * 1e-3)}]

    # Cells. The output resistor carries no current into the benches' capacitive load, so it is
    # drawn for the input current of a next stage like this one, a side's base current.
    set rf [segments $feedback $feedback_width [expr {$ic / $beta_min * $margin}]]
    set rc [segments $load $load_width [expr {($ic + $ib - $assist) * $margin}]]
    set ro [segments $rout $output_width [expr {$ic / $beta_min * $margin}]]
    set rref [segments $reference_resistor $reference_width [expr {$reference * $margin}]]
    set cd [capacitor [expr {$cin - $cwiring}]]
    set sizes [dict create \
        pair [list -units $units -dummies 1 -emitter VSS -unit_current [format %.3f [expr {$per_unit * $margin}]] -ring 1 \
            -track_gap $pair_track_gap] \
        rf $rf rc $rc ro $ro rref $rref \
        assist [list {*}$assist_unit -ratios [list $ratio $ratio] -current [format %.3f [expr {$reference * $margin}]] \
            -bus_space $assist_bus_space -outer $assist_outer] \
        bias [list {*}$bias_unit -ratios 1 -current [format %.3f [expr {$reference * $margin}]]] \
        cd $cd]

    # Predictions with the drawn resistor values. The model leaves out the output resistor, whose
    # pole with the load lies near 50 GHz.
    set feedback_drawn [rppd $rf]
    set load_drawn [rppd $rc]
    set reference_drawn [rppd $rref]
    set gm_mirror [expr {$gm_assist * $assist * 1e-3}]
    set model [dict create gm $gm rpi $rpi feedback $feedback_drawn load $load_drawn \
        cmu [expr {$units * [dict get $unit cmu]}] \
        cin [expr {$cin + $units * [dict get $unit cpi] + [rppd_capacitance $rf] / 2}] \
        cout [expr {$cload + $units * [dict get $unit ccs] + $cdrain_assist * $assist
                    + [rppd_capacitance $rf] / 2 + [rppd_capacitance $rc] / 2}]]
    set zt_drawn [db [response $model 1e6]]
    set bandwidth [bandwidth $model]
    set noise [noise [dict merge $model [dict create ib [expr {$ib * 1e-3}] ic [expr {$ic * 1e-3}] \
        gm_mirror $gm_mirror rb [expr {[dict get $unit rb] / $units}]]] 2e9]
    set reference_drawn_ma [expr {($vdd - $vgs_bias) / $reference_drawn * 1e3}]
    set idd [expr {2 * ($ic + $ib) + 2 * $reference_drawn_ma}]
    set headroom_bias [expr {$vdd - $vsg_assist - $vdsat_bias}]
    set predictions [dict create zt_dbohm $zt_drawn bw_ghz [expr {$bandwidth * 1e-9}] \
        in_rms_na [expr {$noise * 1e9}] idd_ma $idd headroom_v $headroom_bias \
        rf_ohm $feedback_drawn rc_ohm $load_drawn ro_ohm [rppd $ro] rref_ohm $reference_drawn \
        half_rf_dbohm $half vc_v $vc cd_ff [cmim_capacitance [dict get $cd -side]]]
    list $sizes $predictions
}

# Text of the sizes file
proc size::file_text {command sizes} {
    set text "# Generated by scripts/size_tia.tcl, with: $command\n"
    append text "# Change the targets in the Makefile's TIA_TARGETS and run make sizes; do not edit this file.\n"
    append text "set tia_sizes {\n"
    dict for {cell options} $sizes {
        append text [format "    %-7s {%s}\n" $cell $options]
    }
    append text "}\n"
}

proc size::main {arguments} {
    lassign [targets $arguments] targets out
    lassign [design $targets] sizes predictions
    dict for {key value} $targets {
        puts [format "size_tia: target %-9s %g" $key $value]
    }
    dict for {cell options} $sizes {
        puts [format "size_tia: %-7s %s" $cell $options]
    }
    puts [format "size_tia: RF %.1f Ohm, RC %.1f Ohm, RO %.1f Ohm, reference resistor %.1f Ohm,\
        dummy capacitor %.2f fF as drawn" \
        [dict get $predictions rf_ohm] [dict get $predictions rc_ohm] [dict get $predictions ro_ohm] \
        [dict get $predictions rref_ohm] [dict get $predictions cd_ff]]
    puts [format "size_tia: predicted at typical: transimpedance %.2f dBOhm (%.2f with RF halved),\
        bandwidth %.2f GHz, noise %.0f nA, supply current %.3f mA, bias headroom %.3f V" \
        [dict get $predictions zt_dbohm] [dict get $predictions half_rf_dbohm] \
        [dict get $predictions bw_ghz] [dict get $predictions in_rms_na] \
        [dict get $predictions idd_ma] [dict get $predictions headroom_v]]
    foreach {key value} $predictions {
        puts "size_tia: $key = $value"
    }
    if {$out ne ""} {
        set command [string trim "tclsh scripts/size_tia.tcl [lrange $arguments 0 end]"]
        set channel [open $out w]
        puts -nonewline $channel [file_text $command $sizes]
        close $channel
        puts "size_tia: wrote $out"
    }
}

if {[info exists argv0] && [file tail $argv0] eq "size_tia.tcl"} {
    lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
    if {[catch {
        package require finrx
        size::main $argv
    } message]} {
        puts stderr "size_tia: $message"
        exit 1
    }
}
