# guard_ring tests

# Bad parameters stop with the parameter's name and leave no cell

foreach {case arguments pattern} {
    no_inner        {}                                  {*inner must be a box of four numbers*got ''*}
    three_numbers   {-inner {0 0 5}}                    {*inner must be a box of four numbers*got '0 0 5'*}
    word_inner      {-inner {0 0 five 5}}               {*inner must be a box of four numbers*}
    unbalanced      {-inner "\{0 0 5 5"}                {*inner must be a box of four numbers*}
    empty_box       {-inner {0 0 0 5}}                  {*inner box 0 0 0 5 is empty or inverted*}
    flat_box        {-inner {0 5 5 5}}                  {*inner box 0 5 5 5 is empty or inverted*}
    inverted_x      {-inner {10 0 0 5}}                 {*inner box 10 0 0 5 is empty or inverted*}
    inverted_y      {-inner {0 5 10 0}}                 {*inner box 0 5 10 0 is empty or inverted*}
    off_grid_box    {-inner {0 0 10.002 5}}             {*inner must be a multiple of 0.005 um, got 10.002*}
    narrow          {-inner {0 0 5 5} -width 0.29}      {*width must be at least 0.3 um*got 0.29*}
    zero_width      {-inner {0 0 5 5} -width 0}         {*width must be above 0*got 0*}
    word_width      {-inner {0 0 5 5} -width wide}      {*width must be a number, got 'wide'*}
    off_grid_width  {-inner {0 0 5 5} -width 0.305}     {*width must be a multiple of 0.01 um, got 0.305*}
    wide            {-inner {0 0 5 5} -width 100.01}    {*width must be above 0 and at most 100, got 100.01*}
    far_pitch       {-inner {0 0 5 5} -pitch 100.005}   {*pitch must be above 0 and at most 100, got 100.005*}
    sparse_pitch    {-inner {0 0 5 5} -pitch 0.93}      {*pitch must be at most 0.925 um*0.845 um from a contact, got 0.93}
    sparse_corner   {-inner {0 0 5 5} -pitch 0.34 -width 1.52} {*pitch and width must add up to at most 1.85 um*got 0.34 and 1.52}
    wide_corner     {-inner {0 0 5 5} -pitch 0.925 -width 0.93} {*pitch and width must add up to at most 1.85 um*got 0.925 and 0.93}
    close_pitch     {-inner {0 0 5 5} -pitch 0.335}     {*pitch must be at least 0.34 um*got 0.335*}
    off_grid_pitch  {-inner {0 0 5 5} -pitch 0.3425}    {*pitch must be a multiple of 0.005 um, got 0.3425*}
    unknown_option  {-inner {0 0 5 5} -radius 2}        {*unknown option '-radius'*}
    odd_options     {-inner}                            {*options come in pairs*}
} {
    test guard_ring-param-$case "guard_ring refuses $arguments" -body {
        list [catch {finrx::guard_ring bad_ring_$case {*}$arguments} message] \
            [string match $pattern $message] [leaves_nothing bad_ring_$case]
    } -result {1 1 1}
}

test guard_ring-param-name "guard_ring refuses a cell name that is no identifier" -body {
    list [catch {finrx::guard_ring {bad ring} -inner {0 0 5 5}} message] \
        [string match {*cell name must be*} $message]
} -result {1 1}

test guard_ring-param-bounds "the narrowest width and closest pitch are drawn" -body {
    finrx::guard_ring t_ring_least -inner {0 0 5 5} -width 0.3 -pitch 0.34
    file exists [file join $finrx::build_dir gds t_ring_least.gds]
} -result 1

test guard_ring-param-sparse "the sparsest pitch and the widest ring at the closest pitch are drawn" -body {
    finrx::guard_ring t_ring_sparse -inner {0 0 5 5} -width 0.92 -pitch 0.925
    finrx::guard_ring t_ring_widest -inner {0 0 5 5} -width 1.51 -pitch 0.34
    list [file exists [file join $finrx::build_dir gds t_ring_sparse.gds]] \
        [file exists [file join $finrx::build_dir gds t_ring_widest.gds]]
} -result {1 1}

# The reach from sheet and contact resistance, as the user guide gives it: 0.845 um of a 0.3 um
# ring is 2.82 squares, at most 7.8 Ohm each, against 22 Ohm for one contact
test guard_ring-reach "the reach is one contact's resistance of the narrowest tap" -body {
    set squares [expr {$finrx::ring::reach / $finrx::ring::width_min}]
    list [format %.2f $squares] [expr {$squares * 7.8 <= 22.0}] [expr {($squares + 0.02) * 7.8 > 22.0}] \
        [format %.3f [expr {$finrx::ring::reach + $finrx::ring::cut / 2}]] \
        [format %.2f [expr {2 * $finrx::ring::reach + $finrx::ring::cut}]]
} -result {2.82 1 1 0.925 1.85}

# Contacts, by hand for a 1 um square at the least width and pitch. The centre line runs from
# -0.15 to 1.15 um, 1.3 um that take four contacts 0.34 um apart, 0.14 um in from each corner.
# The sides keep the two between the corners.
test guard_ring-contacts-square "contacts of a 1 um square inner box" -body {
    lmap point [finrx::ring::contacts {0 0 1 1} 0.3 0.34] {
        format "%.3f %.3f" {*}$point
    }
} -result [list {-0.010 -0.150} {0.330 -0.150} {0.670 -0.150} {1.010 -0.150} \
    {-0.010 1.150} {0.330 1.150} {0.670 1.150} {1.010 1.150} \
    {-0.150 0.330} {-0.150 0.670} {1.150 0.330} {1.150 0.670}]

# Cuts at least a pitch apart along x or y are 0.18 um apart, and 0.07 um inside the tap
proc contact_faults {inner width pitch} {
    lassign $inner x1 y1 x2 y2
    set points [finrx::ring::contacts $inner $width $pitch]
    set faults {}
    foreach a $points {
        lassign $a ax ay
        foreach b $points {
            lassign $b bx by
            if {$a eq $b} continue
            if {abs($ax - $bx) < $pitch - 1e-6 && abs($ay - $by) < $pitch - 1e-6} {
                lappend faults "$a near $b"
            }
        }
        set inside 0
        foreach side [list [list [expr {$x1 - $width}] [expr {$y1 - $width}] [expr {$x2 + $width}] $y1] \
                           [list [expr {$x1 - $width}] $y2 [expr {$x2 + $width}] [expr {$y2 + $width}]] \
                           [list [expr {$x1 - $width}] $y1 $x1 $y2] [list $x2 $y1 [expr {$x2 + $width}] $y2]] {
            lassign $side sx1 sy1 sx2 sy2
            if {$ax - 0.08 >= $sx1 + 0.07 - 1e-6 && $ax + 0.08 <= $sx2 - 0.07 + 1e-6
                && $ay - 0.08 >= $sy1 + 0.07 - 1e-6 && $ay + 0.08 <= $sy2 - 0.07 + 1e-6} {
                set inside 1
            }
        }
        if {!$inside} {
            lappend faults "$a outside the tap"
        }
    }
    return $faults
}

foreach {case inner width pitch} {
    least   {0 0 7.0 7.4}       0.3 0.34
    wide    {0 0 60.0 8.0}      0.5 0.5
    odd     {-3.365 -3.34 20.765 3.795} 0.3 0.345
    tiny    {0 0 0.1 0.1}       0.3 0.34
} {
    test guard_ring-contacts-$case "contacts of $inner, $width um wide at $pitch um keep their rules" -body {
        contact_faults $inner $width $pitch
    } -result {}
}

test guard_ring-contacts-check "the contact test finds cuts too close and outside the tap" -body {
    set saved [info body finrx::ring::contacts]
    proc finrx::ring::contacts {inner width pitch} {
        list {0 -0.15} {0.2 -0.15} {0 -0.3}
    }
    set faults [contact_faults {0 0 1 1} 0.3 0.34]
    proc finrx::ring::contacts {inner width pitch} $saved
    list [llength $faults] [lindex $faults end]
} -result {7 {0 -0.3 outside the tap}}

# Drawn ring

test guard_ring-cell "a ring cell has its VSS port, no device and the call that drew it" -body {
    finrx::guard_ring t_ring_cell -inner {0 0 10 5}
    set text [netlist_of t_ring_cell]
    list [regexp -inline -line {^\.subckt .*$} $text] [regexp -all -line {^X} $text] \
        [regexp -inline -line {^\* drawn with .*$} $text]
} -result {{{.subckt t_ring_cell VSS}} 0 {{* drawn with finrx::guard_ring t_ring_cell -inner {0 0 10 5} -width 0.3 -pitch 0.34}}}

test guard_ring-cell-pins "a ring cell labels VSS on the Metal1 of each side" -body {
    lsort [lmap label [finrx::drawn::labels t_ring_cell] {
        lassign $label name layer rect
        list $name $layer [lmap value $rect {format %.2f $value}]
    }]
} -result {{VSS MET1 {-0.30 -0.30 10.30 0.00}} {VSS MET1 {-0.30 0.00 0.00 5.00}} {VSS MET1 {-0.30 5.00 10.30 5.30}} {VSS MET1 {10.00 0.00 10.30 5.00}}}

test guard_ring-cell-size "a ring cell is its inner box and one width on each side" -body {
    load t_ring_cell -silent
    select top cell
    box values
} -result {-0.3 -0.3 10.3 5.3}

test guard_ring-cell-contacts "the drawn cuts are the planned contacts" -body {
    set drawn [lsort [lmap rect [finrx::drawn::boxes t_ring_cell CONT] {
        lassign $rect x1 y1 x2 y2
        format "%.3f %.3f" [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]
    }]]
    set planned [lsort [lmap point [finrx::ring::contacts {0 0 10 5} 0.3 0.34] {format "%.3f %.3f" {*}$point}]]
    list [llength $drawn] [expr {$drawn eq $planned}]
} -result {90 1}

test guard_ring-pair-netlist "a ring adds no device to the pair's netlist" -body {
    finrx::hbt_pair t_ring_bare_u2 -units 2
    finrx::hbt_pair t_ring_with_u2 -units 2 -ring 1
    set bare [regexp -all -inline -line {^X.*$} [netlist_of t_ring_bare_u2]]
    set ringed [regexp -all -inline -line {^X.*$} [netlist_of t_ring_with_u2]]
    list [llength $ringed] [expr {$bare eq $ringed}]
} -result {6 1}

test guard_ring-pair-call "the ring is named in the pair's call" -body {
    regexp -inline -line {^\* drawn with .*$} [netlist_of t_ring_with_u2]
} -result {{* drawn with finrx::hbt_pair t_ring_with_u2 -units 2 -dummies 1 -pattern abba -emitter E -unit_current 0.15 -ring 1 -track_gap 0.8}}

test guard_ring-pair-refused "a ring option other than 0 or 1 is refused" -body {
    list [catch {finrx::hbt_pair bad_ring_option -units 1 -ring yes} message] $message \
        [leaves_nothing bad_ring_option]
} -result {1 {finrx: ring must be one of 0, 1, got 'yes'} 1}
