# Currents in the drawn wiring against the kit's ratings, and the IR drop they cause

namespace eval finrx::wires {
    variable ngspice ngspice

    # Typical sheet resistances (process specification, section 2.13) in Ohm per square,
    # and resistance of one cut (section 2.14) in Ohm
    variable sheet {MET1 0.110 MET2 0.088 MET3 0.088 MET4 0.088 MET5 0.088 MET6 0.018 MET7 0.011}
    variable cut {VIA1 9.0 VIA2 9.0 VIA3 9.0 VIA4 9.0 VIA5 2.2 VIA6 1.1}

    # Magic's names of the metals and vias, by their CIF names
    variable layer_names $finrx::drawn::metals
    dict for {via rule} $finrx::drawn::vias {
        dict set layer_names $via [lindex $rule 2]
    }

    # Ties of a port to ground, in Ohm, and of an open port in a scenario
    variable tied 1e-3
    variable open 1e9

    # The solved currents are off by a few parts in 1e12 (3e-12 on a cut drawn for exactly its
    # rating), so a ratio counts as over only beyond this
    variable precision 1e-9
}

# Solve the currents of every active kit unit in the wiring of a cell and hold each
# cross-section of every wire and every via cut against its rating. Each unit draws the
# given collector current and the base current at the least current gain. The ports of
# each net are tied to ground together, and where a net has several ports, each one alone.
proc finrx::wires::check {cell current {folder ""}} {
    finrx::real unit_current $current 0 1e3
    set model [finrx::drawn::model $cell]
    set units [dict get $model units]
    if {![llength $units]} {
        error "finrx: $cell holds no npn13G2"
    }

    # Terminal currents of the active units, in mA, out of the wiring
    set base [expr {$current / $finrx::rating::beta_min}]
    set flows {}
    set active {}
    foreach unit $units {
        set nets {}
        foreach terminal {C B E} {
            dict set nets $terminal [finrx::drawn::terminal_net $model $unit $terminal]
        }
        if {[dict get $nets C] eq [dict get $nets E]} continue
        lappend active [list $unit $nets]
        foreach terminal {C B E} value [list $current $base [expr {-($current + $base)}]] {
            lappend flows [list "terminal $terminal of unit [lindex $unit 0]" \
                [finrx::drawn::terminal_cells $model $unit $terminal] $value]
        }
    }
    if {![llength $active]} {
        error "finrx: $cell holds no active npn13G2, every unit has its collector on its emitter"
    }

    set result [solve $model $flows $folder]
    dict set result unit_current $current
    dict set result units [llength $active]

    # IR drop with every port tied, at the terminals of the active units
    dict set result drops [drops $model $active [dict get $result tied_values]]
    report $result
    return $result
}

# Solve the given currents in the wiring of a cell's model and hold each cross-section of
# every wire and every via cut against its rating. A flow is a name, the Metal1 raster cells
# that it enters and its current in mA out of the wiring, spread over those cells by area.
proc finrx::wires::solve {model flows {folder ""}} {
    set cell [dict get $model cell]
    if {$folder eq ""} {
        set folder [file join $finrx::build_dir wires $cell]
    }
    file delete -force $folder
    file mkdir $folder

    # Nets that carry current, each with its ports
    set carrying {}
    foreach flow $flows {
        lassign $flow what targets
        if {![llength $targets]} {
            error "finrx: $what in $cell has no Metal1 over it"
        }
        set net [dict get $model nets MET1,[lindex $targets 0]]
        if {![llength [finrx::drawn::port_names $model $net]]} {
            error "finrx: $what in $cell reaches no port"
        }
        dict set carrying $net 1
    }
    if {![dict size $carrying]} {
        error "finrx: no current flows in the wiring of $cell"
    }
    set ports {}
    foreach port [dict get $model ports] {
        if {[dict exists $carrying [dict get $port net]]} {
            lappend ports $port
        }
    }

    set scenarios [scenarios $ports]
    set deck [deck $model $carrying $flows $ports $scenarios $folder]
    set voltages [simulate $deck [llength $scenarios] $folder]

    # Worst cross-section or cut over every scenario, and the current at each port
    variable precision
    variable tied
    set worst {ratio -1}
    set by_layer {}
    set over {}
    set port_currents {}
    foreach scenario $scenarios values $voltages {
        foreach item [load_items $model $carrying $values] {
            dict set item scenario [dict get $scenario name]
            if {[dict get $item ratio] > [dict get $worst ratio]} {
                set worst $item
            }
            set layer [lindex [dict get $item what] 0]
            if {![dict exists $by_layer $layer]
                || [dict get $item ratio] > [dict get $by_layer $layer ratio]} {
                dict set by_layer $layer $item
            }
            if {[dict get $item ratio] > 1.0 + $precision} {
                lappend over $item
            }
        }
        set currents {}
        set index 0
        foreach port $ports {
            incr index
            if {$index - 1 in [dict get $scenario open]} continue
            lappend currents [list [dict get $port name] [lindex [dict get $port rect] 0] \
                [expr {abs([dict get $values p$index]) / $tied * 1e3}]]
        }
        dict set port_currents [dict get $scenario name] $currents
    }
    if {[dict get $worst ratio] < 0} {
        error "finrx: no wire of $cell carries current"
    }

    dict create cell $cell raster "[dict get $model nx] x [dict get $model ny]" \
        cells [dict size [dict get $model covered]] \
        scenarios [lmap scenario $scenarios {dict get $scenario name}] \
        worst $worst by_layer $by_layer over [llength $over] port_currents $port_currents \
        tied_values [lindex $voltages 0] verdict [expr {[llength $over] ? "fail" : "pass"}]
}

# Every port tied, then each port of a net with several ports alone
proc finrx::wires::scenarios {ports} {
    set result [list [dict create name "all ports" open {}]]
    set by_net {}
    set index 0
    foreach port $ports {
        dict lappend by_net [dict get $port net] $index
        incr index
    }
    dict for {net indices} $by_net {
        if {[llength $indices] < 2} continue
        foreach kept $indices {
            set port [lindex $ports $kept]
            set name "[dict get $port name] at [format %.2f [lindex [dict get $port rect] 0]] alone"
            lappend result [dict create name $name open [lsearch -all -inline -not $indices $kept]]
        }
    }
    return $result
}

proc finrx::wires::node {layer index} {
    return n[string index $layer end]_$index
}

proc finrx::wires::resistance {model layer a b} {
    variable sheet
    set nx [dict get $model nx]
    set xs [dict get $model xs]
    set ys [dict get $model ys]
    set i [expr {$a % $nx}]
    set j [expr {$a / $nx}]
    set rs [dict get $sheet $layer]
    if {$b == $a + 1} {
        set dx [expr {([lindex $xs [expr {$i + 2}]] - [lindex $xs $i]) / 2.0}]
        set dy [expr {[lindex $ys [expr {$j + 1}]] - [lindex $ys $j]}]
        return [expr {$rs * $dx / $dy}]
    }
    set dy [expr {([lindex $ys [expr {$j + 2}]] - [lindex $ys $j]) / 2.0}]
    set dx [expr {[lindex $xs [expr {$i + 1}]] - [lindex $xs $i]}]
    return [expr {$rs * $dy / $dx}]
}

proc finrx::wires::area {model index} {
    set nx [dict get $model nx]
    set xs [dict get $model xs]
    set ys [dict get $model ys]
    set i [expr {$index % $nx}]
    set j [expr {$index / $nx}]
    expr {([lindex $xs [expr {$i + 1}]] - [lindex $xs $i]) * ([lindex $ys [expr {$j + 1}]] - [lindex $ys $j])}
}

# Via cut shares: {lower upper index resistance} for each raster cell of each cut
proc finrx::wires::cut_cells {model carrying} {
    variable cut
    set result {}
    dict for {via rule} $finrx::drawn::vias {
        lassign $rule lower upper
        foreach rect [dict get $model shapes $via] {
            lassign $rect x1 y1 x2 y2
            set whole [expr {($x2 - $x1) * ($y2 - $y1)}]
            set shares {}
            foreach index [finrx::drawn::cells $model $rect] {
                if {![dict exists $model nets $lower,$index] || ![dict exists $model nets $upper,$index]} continue
                if {![dict exists $carrying [dict get $model nets $lower,$index]]} continue
                lappend shares [list $lower $upper $index \
                    [expr {[dict get $cut $via] * $whole / [area $model $index]}]]
            }
            if {[llength $shares]} {
                lappend result [list $via $rect $shares]
            }
        }
    }
    return $result
}

# Write the resistor network of the nets that carry current
proc finrx::wires::deck {model carrying flows ports scenarios folder} {
    variable tied
    variable open
    set nx [dict get $model nx]
    set covered [dict get $model covered]
    set nets [dict get $model nets]
    set lines [list "* wiring of [dict get $model cell], written by finrx::wires"]

    # Metal between neighbouring raster cells
    set count 0
    dict for {key one} $covered {
        if {![dict exists $carrying [dict get $nets $key]]} continue
        lassign [split $key ,] layer index
        set right [expr {$index + 1}]
        if {($index % $nx) + 1 < $nx && [dict exists $covered $layer,$right]} {
            lappend lines "R[incr count] [node $layer $index] [node $layer $right] [resistance $model $layer $index $right]"
        }
        set above [expr {$index + $nx}]
        if {[dict exists $covered $layer,$above]} {
            lappend lines "R[incr count] [node $layer $index] [node $layer $above] [resistance $model $layer $index $above]"
        }
    }

    # Via cuts, each shared among the raster cells under it by area
    foreach entry [cut_cells $model $carrying] {
        foreach share [lindex $entry 2] {
            lassign $share lower upper index value
            lappend lines "R[incr count] [node $lower $index] [node $upper $index] $value"
        }
    }

    # Terminal currents, spread over the Metal1 cells of each terminal area by area
    set sources 0
    foreach flow $flows {
        lassign $flow what targets value
        set total 0.0
        foreach index $targets {
            set total [expr {$total + [area $model $index]}]
        }
        foreach index $targets {
            set share [expr {$value * 1e-3 * [area $model $index] / $total}]
            lappend lines "I[incr sources] [node MET1 $index] 0 dc $share"
        }
    }

    # Ports
    set index 0
    foreach port $ports {
        incr index
        foreach cell_index [dict get $port cells] {
            if {[dict exists $covered [dict get $port layer],$cell_index]} {
                lappend lines "R[incr count] [node [dict get $port layer] $cell_index] p$index 1e-4"
            }
        }
        lappend lines "Rport$index p$index 0 $tied"
    }

    # One operating point for each scenario, with the sparse solver that takes large networks
    lappend lines ".options klu" .control "set filetype=ascii"
    set number 0
    foreach scenario $scenarios {
        foreach open_port [dict get $scenario open] {
            lappend lines "alter rport[expr {$open_port + 1}] = $open"
        }
        lappend lines op "write [file join $folder scenario$number.raw]"
        foreach open_port [dict get $scenario open] {
            lappend lines "alter rport[expr {$open_port + 1}] = $tied"
        }
        incr number
    }
    lappend lines .endc .end

    set path [file join $folder wiring.sp]
    set out [open $path w]
    puts $out [join $lines \n]
    close $out
    return $path
}


# Run ngspice and read the node voltages of each scenario
proc finrx::wires::simulate {deck count folder} {
    variable ngspice
    set log [file join $folder wiring.log]
    if {[catch {exec {*}$ngspice -b $deck >& $log} message]} {
        error "finrx: ngspice failed on $deck: [lindex [split $message \n] 0], see $log"
    }
    set result {}
    for {set number 0} {$number < $count} {incr number} {
        lappend result [read_raw [file join $folder scenario$number.raw]]
    }
    return $result
}

# Node voltages of an ASCII raw file of one operating point
proc finrx::wires::read_raw {path} {
    if {![file readable $path]} {
        error "finrx: ngspice wrote no $path"
    }
    set in [open $path]
    set text [read -nonewline $in]
    close $in

    set variables [string first "\nVariables:\n" $text]
    set values [string first "\nValues:\n" $text]
    if {$variables < 0 || $values < $variables} {
        error "finrx: $path holds no operating point"
    }
    set names {}
    foreach line [split [string range $text [expr {$variables + 12}] [expr {$values - 1}]] \n] {
        if {[catch {lassign $line index name type}] || ![string is integer -strict $index]
            || $type ni {voltage current}} {
            error "finrx: cannot read the variable line '$line' of $path"
        }
        lappend names $name
    }
    set numbers [string map {\t " " \n " "} [string range $text [expr {$values + 9}] end]]
    if {[catch {llength $numbers} count] || [lindex $numbers 0] ne "0" || $count != [llength $names] + 1} {
        error "finrx: cannot read the values of $path, expected one point of [llength $names] values"
    }
    set result {}
    foreach name $names value [lrange $numbers 1 end] {
        if {![string is double -strict $value]} {
            error "finrx: cannot read the value '$value' of $path"
        }
        if {[string match v(*) $name]} {
            dict set result [string range $name 2 end-1] $value
        }
    }
    return $result
}

# Current through every cross-section of every wire and every cut, against its rating
proc finrx::wires::load_items {model carrying values} {
    variable layer_names
    set nx [dict get $model nx]
    set ny [dict get $model ny]
    set covered [dict get $model covered]
    set nets [dict get $model nets]
    set items {}

    foreach layer [dict keys $finrx::drawn::metals] {
        if {![llength [dict get $model shapes $layer]]} continue

        # Current along x through each run of cells across a column edge, then along y
        foreach direction {x y} {
            set outer [expr {$direction eq "x" ? $nx - 1 : $ny - 1}]
            set inner [expr {$direction eq "x" ? $ny : $nx}]
            for {set a 0} {$a < $outer} {incr a} {
                set run {}
                for {set b 0} {$b <= $inner} {incr b} {
                    set here ""
                    if {$b < $inner} {
                        if {$direction eq "x"} {
                            set here [expr {$b * $nx + $a}]
                            set next [expr {$here + 1}]
                        } else {
                            set here [expr {$a * $nx + $b}]
                            set next [expr {$here + $nx}]
                        }
                        if {![dict exists $covered $layer,$here] || ![dict exists $covered $layer,$next]
                            || ![dict exists $carrying [dict get $nets $layer,$here]]} {
                            set here ""
                        }
                    }
                    if {$here ne ""} {
                        lappend run $here $next
                        continue
                    }
                    if {[llength $run]} {
                        lappend items [section $model $layer $direction $run $values]
                        set run {}
                    }
                }
            }
        }
    }

    foreach entry [cut_cells $model $carrying] {
        lassign $entry via rect shares
        set current 0.0
        foreach share $shares {
            lassign $share lower upper index value
            set current [expr {$current + ([dict get $values [node $lower $index]] - [dict get $values [node $upper $index]]) / $value}]
        }
        set current [expr {abs($current) * 1e3}]
        set rating [finrx::rating::cut [dict get $layer_names $via]]
        lappend items [dict create what "[dict get $layer_names $via] cut" rect $rect \
            current $current rating $rating ratio [expr {$current / $rating}]]
    }
    return $items
}

# One cross-section: pairs of raster cells on either side of an edge
proc finrx::wires::section {model layer direction run values} {
    variable layer_names
    set nx [dict get $model nx]
    set xs [dict get $model xs]
    set ys [dict get $model ys]
    set current 0.0
    set width 0.0
    set low ""
    set high ""
    foreach {here next} $run {
        set resistance [resistance $model $layer $here $next]
        set current [expr {$current + ([dict get $values [node $layer $here]] - [dict get $values [node $layer $next]]) / $resistance}]
        set i [expr {$here % $nx}]
        set j [expr {$here / $nx}]
        if {$direction eq "x"} {
            set width [expr {$width + [lindex $ys [expr {$j + 1}]] - [lindex $ys $j]}]
            if {$low eq ""} { set low [lindex $ys $j] }
            set high [lindex $ys [expr {$j + 1}]]
            set at [lindex $xs [expr {$i + 1}]]
        } else {
            set width [expr {$width + [lindex $xs [expr {$i + 1}]] - [lindex $xs $i]}]
            if {$low eq ""} { set low [lindex $xs $i] }
            set high [lindex $xs [expr {$i + 1}]]
            set at [lindex $ys [expr {$j + 1}]]
        }
    }
    set current [expr {abs($current) * 1e3}]
    set name [dict get $layer_names $layer]
    set rating [finrx::rating::wire $name $width]
    if {$direction eq "x"} {
        set rect [list $at $low $at $high]
    } else {
        set rect [list $low $at $high $at]
    }
    dict create what [format "%s %.3f um wide" $name $width] rect $rect \
        current $current rating $rating ratio [expr {$current / $rating}]
}

# Largest drop from the ports to each terminal, and the mean emitter voltage of each side
proc finrx::wires::drops {model active values} {
    set largest {C 0.0 B 0.0 E 0.0}
    set sides {}
    foreach entry $active {
        lassign $entry unit nets
        foreach terminal {C B E} {
            set targets [finrx::drawn::terminal_cells $model $unit $terminal]
            set sum 0.0
            foreach index $targets {
                set sum [expr {$sum + [dict get $values [node MET1 $index]]}]
            }
            set mean [expr {1e3 * $sum / [llength $targets]}]
            dict set largest $terminal [expr {max([dict get $largest $terminal], abs($mean))}]
            if {$terminal eq "E"} {
                set side [join [finrx::drawn::port_names $model [dict get $nets C]] /]
                dict lappend sides $side $mean
            }
        }
    }
    set emitters {}
    dict for {side means} $sides {
        dict set emitters $side [expr {[tcl::mathop::+ {*}$means] / [llength $means]}]
    }
    dict create collector_mv [dict get $largest C] base_mv [dict get $largest B] \
        emitter_mv [dict get $largest E] emitter_by_side_mv $emitters
}

proc finrx::wires::report {result} {
    set worst [dict get $result worst]
    puts [format "wires: %s at %.3f mA a unit, %d active units, raster %s, %d metal cells" \
        [dict get $result cell] [dict get $result unit_current] [dict get $result units] \
        [dict get $result raster] [dict get $result cells]]
    puts [format "wires: %s worst %.3f of its rating, %s at %s, %.3f mA against %.3f mA, with %s" \
        [dict get $result cell] [dict get $worst ratio] [dict get $worst what] \
        [join [lmap value [dict get $worst rect] {format %.3f $value}] " "] \
        [dict get $worst current] [dict get $worst rating] [dict get $worst scenario]]
    foreach layer [lsort [dict keys [dict get $result by_layer]]] {
        set item [dict get $result by_layer $layer]
        puts [format "wires: %s worst on %s %.3f of its rating, %s, %.3f mA against %.3f mA, with %s" \
            [dict get $result cell] $layer [dict get $item ratio] [dict get $item what] \
            [dict get $item current] [dict get $item rating] [dict get $item scenario]]
    }
    dict for {scenario currents} [dict get $result port_currents] {
        puts "wires: [dict get $result cell] port currents with $scenario:\
            [join [lmap port $currents {format "%s at %.2f %.3f mA" {*}$port}] {, }]"
    }
    if {![dict exists $result drops]} {
        puts "wires: [dict get $result cell] [dict get $result over] sections over their rating,\
            [dict get $result verdict]"
        return
    }
    set drops [dict get $result drops]
    puts [format "wires: %s largest drop %.3f mV on a collector, %.3f mV on a base, %.3f mV on an emitter" \
        [dict get $result cell] [dict get $drops collector_mv] [dict get $drops base_mv] [dict get $drops emitter_mv]]
    dict for {side value} [dict get $drops emitter_by_side_mv] {
        puts [format "wires: %s mean emitter drop of the units on %s %.4f mV" [dict get $result cell] $side $value]
    }
    puts "wires: [dict get $result cell] [dict get $result over] sections over their rating,\
        [dict get $result verdict]"
}
