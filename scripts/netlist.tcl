# SPICE netlist reader

source [file join [file dirname [info script]] report.tcl]

namespace eval netlist {
    # Kit devices that the reader walks down to, each with its terminals
    variable kit {
        rppd         {1 2 bn}
        npn13g2      {c b e bn}
        sg13_hv_nmos {d g s b}
        sg13_hv_pmos {d g s b}
        sg13_lv_nmos {d g s b}
        sg13_lv_pmos {d g s b}
        cap_cmim     {plus minus}
    }
}

# Read the statements of a netlist's text as {number line}, continuations joined and comments
# dropped. source names the text in messages.
proc netlist::lines {text source} {
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {\s;.*$} $line ""]]
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "$source line $number continues no line"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
        } elseif {$line ne "" && [string index $line 0] ne "*"} {
            lappend lines [list $number $line]
        }
    }
    return $lines
}

# Read the subcircuits of a netlist's text as a dict of name -> {line ports elements}, with each
# element as {number words line}. Names and words are in lower case, and the line is as written.
proc netlist::subcircuits {text source} {
    set subcircuits [dict create]
    set current ""
    foreach entry [netlist::lines $text $source] {
        lassign $entry number line
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            if {$current ne ""} {
                error "$source line $number opens a subcircuit inside .subckt $current"
            }
            set current [lindex $words 1]
            if {$current eq "" || [string first = $current] >= 0} {
                error "$source line $number: cannot read '$line'"
            }
            if {[dict exists $subcircuits $current]} {
                error "$source line $number opens .subckt $current a second time"
            }

            # Take the ports up to the first parameter
            set ports {}
            foreach word [lrange $words 2 end] {
                if {$word eq "params:" || [string first = $word] >= 0} {
                    break
                }
                lappend ports $word
            }
            set elements {}
            dict set subcircuits $current [dict create line $number ports $ports elements {}]
        } elseif {$first eq ".ends"} {
            if {$current eq ""} {
                error "$source line $number closes no subcircuit"
            }
            if {[llength $words] > 1 && [lindex $words 1] ne $current} {
                error "$source line $number closes .subckt [lindex $words 1] inside .subckt $current"
            }
            dict set subcircuits $current elements $elements
            set current ""
        } elseif {[string index $first 0] eq "."} {
            if {$current ne ""} {
                error "$source line $number: '$line' inside .subckt $current"
            }
        } elseif {$current eq ""} {
            error "$source line $number: '$line' stands outside every subcircuit"
        } else {
            lappend elements [list $number $words $line]
        }
    }
    if {$current ne ""} {
        error "$source line [dict get $subcircuits $current line] opens .subckt $current, which no .ends\
            closes"
    }
    return $subcircuits
}

# Read the subcircuits of a netlist file
proc netlist::read {path} {
    netlist::subcircuits [file_text $path "the netlist"] $path
}

# Read an instance's words as {name nodes model parameters}, with the parameters as a dict
proc netlist::instance {words source number} {
    set fields {}
    set parameters [dict create]
    foreach word [lrange $words 1 end] {
        if {[string first = $word] < 0} {
            if {[dict size $parameters]} {
                error "$source line $number: '[join $words]' gives a node after its parameters"
            }
            lappend fields $word
        } elseif {[regexp {^([^=]+)=([^=]+)$} $word -> name value]} {
            dict set parameters $name $value
        } else {
            error "$source line $number: cannot read the parameter '$word' of '[join $words]'"
        }
    }
    if {[llength $fields] < 2} {
        error "$source line $number: cannot read the instance '[join $words]'"
    }
    list [lindex $words 0] [lrange $fields 0 end-1] [lindex $fields end] $parameters
}

# A SPICE number with an optional scale factor
proc netlist::value {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
    if {![regexp -nocase {^([-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?)(meg|[fpnumkgt])?$} \
            $text -> number - - scale]} {
        error "cannot read '$text' as a number"
    }
    if {$scale eq ""} {
        return [expr {double($number)}]
    }
    expr {$number * [dict get $scales [string tolower $scale]]}
}

# The net of a node. The extraction splits a net into pieces and names each NET__suffix.
proc netlist::net {node} {
    set cut [string first __ $node]
    if {$cut > 0} {
        return [string range $node 0 $cut-1]
    }
    return $node
}

# Walk a subcircuit down to the kit's devices, placed as the instance prefix, or as the top level
# when prefix is empty. top gives the nodes that its ports are placed on, and by default they keep
# their names. Returns {devices wires}: each device as a dict of path, model, parameters, nodes,
# nets and line, its nodes and their nets as the top level sees them, and each plain resistor by
# its ngspice name.
proc netlist::walk {subcircuits source cell prefix {top ""}} {
    if {![dict exists $subcircuits $cell]} {
        error "the netlist $source holds no .subckt $cell"
    }
    set ports [dict get $subcircuits $cell ports]
    if {$top eq ""} {
        set top $ports
    }
    if {[llength $ports] != [llength $top]} {
        error "$source line [dict get $subcircuits $cell line]: $cell has the ports $ports, but is placed\
            on $top"
    }
    set map [dict create]
    foreach port $ports node $top {
        dict set map $port [list $node $node]
    }
    set devices {}
    set wires {}
    netlist::expand $subcircuits $source $cell $prefix $map devices wires {}
    list $devices $wires
}

# Expand one instance of a subcircuit, whose ports map onto {node net} of its parent
proc netlist::expand {subcircuits source cell prefix map devices_name wires_name parents} {
    variable kit
    upvar 1 $devices_name devices $wires_name wires
    set parents [linsert $parents end $cell]

    # Name a node as the top level sees it, with its net
    set place [list apply {{prefix map node} {
        if {$node in {0 gnd}} {
            return {0 0}
        }
        if {[dict exists $map $node]} {
            return [dict get $map $node]
        }
        set net [netlist::net $node]
        if {[dict exists $map $net]} {
            set net [lindex [dict get $map $net] 1]
        } else {
            set net [netlist::path $prefix $net]
        }
        list [netlist::path $prefix $node] $net
    }} $prefix $map]

    foreach element [dict get $subcircuits $cell elements] {
        lassign $element number words line
        set name [lindex $words 0]
        set path [netlist::path $prefix $name]
        switch -glob -- $name {
            x* {
                lassign [netlist::instance $words $source $number] - nodes model parameters
                if {$model in $parents} {
                    error "$source line $number: $name places $model inside itself"
                }
                if {[dict exists $subcircuits $model]} {
                    set ports [dict get $subcircuits $model ports]
                    if {[llength $ports] != [llength $nodes]} {
                        error "$source line $number: $name places $model, which has [llength $ports] ports,\
                            on [llength $nodes] nodes"
                    }

                    # Refuse copies, because a path names only one of them
                    if {[dict exists $parameters m]} {
                        set copies [dict get $parameters m]
                        if {[catch {netlist::value $copies} count]} {
                            error "$source line $number: $name places $model with m=$copies, which is not a number"
                        }
                        if {$count != 1} {
                            error "$source line $number: $name places $model with m=$copies, and a path below it\
                                names no single device"
                        }
                    }
                    set inner [dict create]
                    foreach port $ports node $nodes {
                        dict set inner $port [{*}$place $node]
                    }
                    netlist::expand $subcircuits $source $model $path $inner devices wires $parents
                } elseif {[dict exists $kit $model]} {
                    set terminals [dict get $kit $model]
                    if {[llength $terminals] != [llength $nodes]} {
                        error "$source line $number: $name places the kit's $model, which has\
                            [llength $terminals] terminals, on [llength $nodes] nodes"
                    }
                    set placed [lmap node $nodes {{*}$place $node}]
                    lappend devices [dict create path $path model $model parameters $parameters \
                        nodes [lmap pair $placed {lindex $pair 0}] nets [lmap pair $placed {lindex $pair 1}] \
                        line $number]
                } else {
                    error "$source line $number: $name places $model, which is neither a subcircuit of the\
                        netlist nor a kit device that the reader knows"
                }
            }
            r* {
                if {[llength $words] < 4} {
                    error "$source line $number: cannot read the resistor '$line'"
                }
                lappend wires r.$path
            }
            c* {
                if {[llength $words] < 4} {
                    error "$source line $number: cannot read the capacitor '$line'"
                }
            }
            default {
                error "$source line $number: cannot read '$line', which is no instance, resistor or capacitor"
            }
        }
    }
}

# The path of an element inside an instance, or at the top level
proc netlist::path {prefix name} {
    if {$prefix eq ""} {
        return $name
    }
    return $prefix.$name
}
