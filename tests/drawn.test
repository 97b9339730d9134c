# Tests of reading drawn cells back

test drawn-no-cell "reading a cell that is not loaded stops" -body {
    list [catch {finrx::drawn::boxes t_drawn_nothing MET1} message] $message
} -result {1 {finrx: no cell 't_drawn_nothing' is loaded}}

test drawn-unknown-layer "reading an unknown layer stops" -body {
    finrx::hbt_pair t_read -units 1
    list [catch {finrx::drawn::boxes t_read METAL3} message] [string match {finrx: cannot read layer 'METAL3'*} $message]
} -result {1 1}

test drawn-boxes "the Via2 cuts of one unit a side are read in um" -body {
    lsort -real -index 1 [lmap rect [finrx::drawn::boxes t_read VIA2] {
        if {abs([lindex $rect 0] - 5.705) > 1e-6} continue
        set rect
    }]
} -result {{5.705 -2.995 5.895 -2.805} {5.705 1.605 5.895 1.795}}

test drawn-units "the kit units are found at their origins, along x" -body {
    lmap unit [finrx::drawn::units t_read] {format "%s %.2f %.2f" {*}$unit}
} -result {{QD1 0.00 0.00} {QA1 5.80 0.00} {QB1 11.60 0.00} {QD2 17.40 0.00}}

test drawn-labels "the ports of the top cell are read with their layers" -body {
    lsort [lmap label [finrx::drawn::labels t_read] {lrange $label 0 1}]
} -result {{BA MET3} {BB MET3} {CA MET3} {CB MET3} {E MET2} {E MET2} {VSS MET1}}

test drawn-label-layer "a label off Metal1 to Metal3 stops the reader" -body {
    finrx::hbt_pair t_read_poly -units 1
    load t_read_poly -silent
    finrx::rect poly 20 0 20.5 0.5
    label P c poly
    list [catch {finrx::drawn::labels t_read_poly} message] $message
} -result {1 {finrx: label P of t_read_poly is on poly, not on Metal1 to Metal3}}

test drawn-label-bare "a label with no metal under it stops the reader" -body {
    finrx::hbt_pair t_read_bare -units 1
    load t_read_bare -silent
    box [finrx::fmt 30] [finrx::fmt 0] [finrx::fmt 30.4] [finrx::fmt 0.4]
    label X c metal2
    list [catch {finrx::drawn::model t_read_bare} message] [string match {finrx: label X at * has no metal2 under it} $message]
} -result {1 1}

test drawn-turned-unit "a kit unit placed upside down stops the reader" -body {
    finrx::hbt_pair t_read_turned -units 1
    load t_read_turned -silent
    select cell QA1
    upsidedown
    select clear
    list [catch {finrx::drawn::units t_read_turned} message] $message
} -result {1 {finrx: npn13G2 use QA1 is placed turned (180h), which the reader does not take}}
