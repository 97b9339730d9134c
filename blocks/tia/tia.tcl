# The TIA placed from its built cells

# Side D is drawn as the mirror image of side A about the pair's centre line. Coordinates are
# those of the pair, placed at the origin, and a side's own steps are written for side A.
namespace eval tia {
    # Currents in mA at the highest-current crossing of make crossings (ff, bcs, 1.575 V, 85 C),
    # rounded up: a side's four units, its load resistor, its assist output, the reference, and
    # the supply
    variable current {collector 0.79 load 0.59 assist 0.20 reference 0.07 supply 1.70 base 0.003}

    # Centre line of the pair, set once the pair is read
    variable centre 0.0
    variable sign 1

    # Column of each side's collector riser, and the widths of the risers and rails
    variable riser_x 0.87
    variable riser_width 0.8
    variable rail_height 1.5
    variable edge -4.8
}

# Mirror a point or a box onto the side being drawn
proc tia::x {value} {
    variable centre
    variable sign
    expr {$sign > 0 ? $value : 2 * $centre - $value}
}

proc tia::box {x1 y1 x2 y2} {
    set a [x $x1]
    set b [x $x2]
    list [expr {min($a, $b)}] $y1 [expr {max($a, $b)}] $y2
}

proc tia::wire {layer x1 y1 x2 y2 current} {
    finrx::wire $layer {*}[box $x1 $y1 $x2 $y2] $current
}

# Place a cell of side A's orientation, flipped left to right on side D
proc tia::place {cell x y name {orientation 0}} {
    variable sign
    if {$sign < 0} {
        set orientation [dict get {0 h v 180} $orientation]
    }
    finrx::place_built $cell [x $x] $y $name $orientation
}

# Cuts from metal LOW up to metal HIGH at x y, as many as the current needs, with a pad of the
# given height on every metal between but those named bare. A pad must reach 0.144 um2
# (M2.d), so a low pad is made wider.
proc tia::stack {x y low high current {height 0.4} {bare {1}}} {
    set at [x $x]
    for {set level $low} {$level < $high} {incr level} {
        set length [finrx::cuts via$level $at $y $current]
        set half [expr {max($length / 2.0 + 0.06, ceil(75.0 / $height) / 1000.0, 0.2)}]
        foreach metal [list $level [expr {$level + 1}]] {
            if {$metal in $bare} continue
            finrx::rect metal$metal [expr {$at - $half}] [expr {$y - $height / 2.0}] [expr {$at + $half}] [expr {$y + $height / 2.0}]
        }
    }
}

# A pin's rectangle on side A, from a built view, moved by the cell's placement and flipped
# by its orientation (0 or v)
proc tia::pin_box {view pin x y {orientation 0}} {
    lassign [lindex [dict get $view pins $pin] 0] x1 y1 x2 y2
    if {$orientation eq "v"} {
        lassign [list [expr {-$y2}] [expr {-$y1}]] y1 y2
    }
    list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]
}

proc tia::middle {rect} {
    lassign $rect x1 y1 x2 y2
    list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
}

# One side's column: its load resistor above the pair's end, its feedback and output
# resistors below, the collector riser that joins them, the assist output and the feedback
# pin's stub to the base track
proc tia::side {views sign names tracks bands} {
    variable current
    variable riser_x
    variable riser_width
    variable edge
    set tia::sign $sign
    lassign $names output load feedback series
    lassign $tracks collector_track base_track assist_track
    lassign $bands load_y feedback_y series_y

    set rc [dict get $views rc]
    set rf [dict get $views rf]
    set ro [dict get $views ro]
    set load_x [expr {$riser_x - [lindex [middle [lindex [dict get $rc pins R2] 0]] 0]}]
    set feedback_x [expr {$riser_x - [lindex [middle [lindex [dict get $rf pins R1] 0]] 0]}]
    set ::tia::feedback_x $feedback_x
    set series_x [expr {$riser_x - [lindex [middle [lindex [dict get $ro pins R1] 0]] 0]}]
    place rppd_array_tia_rc $load_x $load_y $load
    place rppd_array_tia_rf $feedback_x $feedback_y $feedback
    place rppd_array_tia_ro $series_x $series_y $series v

    # Collector riser on Metal4, from the output resistor to the load resistor
    set half [expr {$riser_width / 2.0}]
    set top_pin [pin_box $rc R2 $load_x $load_y]
    set bottom_pin [pin_box $ro R1 $series_x $series_y v]
    set top [lindex [middle $top_pin] 1]
    set bottom [lindex [middle $bottom_pin] 1]
    wire metal4 [expr {$riser_x - $half}] [expr {$bottom - 0.2}] [expr {$riser_x + $half}] [expr {$top + 0.2}] \
        [dict get $current collector]

    # Pair's collector track out to the riser
    lassign $collector_track cx1 cy1 cx2 cy2
    set track_y [expr {($cy1 + $cy2) / 2.0}]
    wire metal3 [expr {$riser_x - $half}] $cy1 $cx2 $cy2 [dict get $current collector]
    stack $riser_x $track_y 3 4 [dict get $current collector]

    # Load resistor's collector pin, and the assist output track out to the riser
    stack $riser_x $top 1 4 [dict get $current load]
    lassign $assist_track ax1 ay1 ax2 ay2
    set assist_mid [expr {($ay1 + $ay2) / 2.0}]
    wire metal2 [expr {$riser_x - $half}] $ay1 [expr {$ax1 + 0.3}] $ay2 [dict get $current assist]
    stack $riser_x $assist_mid 2 4 [dict get $current assist] 0.26 {2}

    # Feedback and output resistors' collector pins
    set feedback_pin [pin_box $rf R1 $feedback_x $feedback_y]
    stack $riser_x [lindex [middle $feedback_pin] 1] 1 4 [dict get $current base]
    stack $riser_x $bottom 1 4 [dict get $current base]

    # Feedback resistor's base pin up to the base track on Metal4
    lassign [middle [pin_box $rf R2 $feedback_x $feedback_y]] stub_x stub_y
    dict set ::tia::stubs $sign [x $stub_x]
    lassign $base_track bx1 by1 bx2 by2
    set base_mid [expr {($by1 + $by2) / 2.0}]
    stack $stub_x $stub_y 1 4 [dict get $current base]
    stack $stub_x $base_mid 3 4 [dict get $current base]
    wire metal4 [expr {$stub_x - 0.2}] [expr {$stub_y - 0.2}] [expr {$stub_x + 0.2}] [expr {$base_mid + 0.2}] \
        [dict get $current base]

    # Output resistor's far pin down across the VSS rail to the bottom edge
    lassign [middle [pin_box $ro R2 $series_x $series_y v]] out_x out_y
    stack $out_x $out_y 1 3 [dict get $current base]
    set bottom_edge [expr {$tia::bottom_y - $tia::rail_height}]
    wire metal3 [expr {$out_x - 0.25}] $bottom_edge [expr {$out_x + 0.25}] [expr {$out_y + 0.2}] \
        [dict get $current base]
    dict set tia::ports $output [list metal3 [box [expr {$out_x - 0.25}] $bottom_edge \
        [expr {$out_x + 0.25}] [expr {$bottom_edge + 0.5}]]]

    # Emitter return from the pair's spine down to the VSS rail on Metal2, 1.2 um wide whatever
    # the size of the spine's pin
    set spine [lindex [lsort -real -index 0 [dict get $tia::pair_view pins VSS]] [expr {$sign > 0 ? 0 : "end"}]]
    set spine [box {*}$spine]
    lassign $spine sx1 sy1 sx2 sy2
    set spine_y [expr {($sy1 + $sy2) / 2.0}]
    set return_top [expr {$spine_y + 0.6}]
    set drop_x2 [expr {$edge + 1.2}]
    set emitter [expr {2 * [dict get $current collector]}]
    wire metal2 $edge [expr {$spine_y - 0.6}] $sx2 $return_top $emitter
    wire metal2 $edge $bottom_edge $drop_x2 $return_top $emitter

    # Pair's ring tied to the return along its outer side, because inside the cell it reaches
    # the emitter spine through one cut at the centre
    lassign $tia::pair_ring ring_x1 ring_y1 ring_x2 ring_y2
    set ring_x [expr {$ring_x1 + 0.15}]
    wire metal2 $edge $ring_y1 [expr {$ring_x + 0.15}] $return_top $emitter
    for {set y [expr {$ring_y1 + 0.3}]} {$y < $return_top - 0.15} {set y [expr {$y + 0.42}]} {
        finrx::cut via1 [x $ring_x] $y
    }

    # Rings of the feedback and output resistors tied to the return
    foreach {view x y orientation} [list $rf $feedback_x $feedback_y 0 $ro $series_x $series_y v] {
        set ring [lindex [lsort -real -index 0 [dict get $view pins VSS]] 0]
        lassign [pin_box [dict create pins [dict create VSS [list $ring]]] VSS $x $y $orientation] gx1 gy1 gx2 gy2
        set tie_y [expr {($gy1 + $gy2) / 2.0}]
        wire metal2 $drop_x2 [expr {$tie_y - 0.2}] $gx2 [expr {$tie_y + 0.2}] [dict get $current base]
        stack [expr {($gx1 + $gx2) / 2.0}] $tie_y 1 2 [dict get $current base]
    }

    # Load resistor's ring tied to the top side of the pair's ring
    set ring [lindex [lsort -real -index 1 [dict get $rc pins VSS]] 0]
    lassign [pin_box [dict create pins [dict create VSS [list $ring]]] VSS $load_x $load_y] lx1 ly1 lx2 ly2
    set tie_x [expr {$load_x + 0.3}]
    set pair_ring_y [expr {[lindex $tia::pair_ring 3] - 0.15}]
    wire metal2 [expr {$tie_x - 0.2}] [expr {$pair_ring_y - 0.2}] [expr {$tie_x + 0.2}] [expr {($ly1 + $ly2) / 2.0 + 0.2}] \
        [dict get $current base]
    stack $tie_x $pair_ring_y 1 2 [dict get $current base]
    stack $tie_x [expr {($ly1 + $ly2) / 2.0}] 1 2 [dict get $current base]

    # Supply from the rail down the edge, along under the load resistor to its pin and to the
    # assist mirror's source track
    set rail_y $tia::top_y
    set side_current [expr {[dict get $current load] + [dict get $current assist] + [dict get $current reference]}]
    set feed_x1 [expr {$edge + 0.3}]
    set feed_x2 [expr {$edge + 1.3}]
    set feed_y1 $tia::supply_y
    set feed_y2 [expr {$feed_y1 + 0.5}]
    wire metal3 $feed_x1 $feed_y1 $feed_x2 $rail_y $side_current
    wire metal3 $feed_x1 $feed_y1 [expr {$tia::supply_end + 0.6}] $feed_y2 $side_current
    lassign [pin_box $rc R1 $load_x $load_y] px1 py1 px2 py2
    wire metal3 $px1 $feed_y1 $px2 [expr {($py1 + $py2) / 2.0 + 0.2}] [dict get $current load]
    stack [expr {($px1 + $px2) / 2.0}] [expr {($py1 + $py2) / 2.0}] 1 3 [dict get $current load]
    stack [expr {$tia::supply_end + 0.2}] [expr {$feed_y1 + 0.15}] 2 3 [dict get $current assist] 0.4 {2}
}

# The block: place every cell, draw both sides, then the bias, the dummy input and the rails
proc tia::draw {} {
    set names {pair hbt_pair_tia rf rppd_array_tia_rf rc rppd_array_tia_rc ro rppd_array_tia_ro
        rref rppd_array_tia_rref assist hv_mirror_tia_assist bias hv_mirror_tia_bias cd cmim_array_tia_cd}
    set views {}
    foreach {key cell} $names {
        dict set views $key [finrx::built_view $cell]
    }
    set pair [dict get $views pair]
    variable pair_view $pair

    # Outer edge of the pair's ring, the bounds of its Metal1, whose sides are 0.3 um wide
    set window [cellname list window]
    variable pair_ring [finrx::mirror::bounds [finrx::drawn::boxes hbt_pair_tia MET1]]
    load $window -silent
    variable stubs {}
    lassign [dict get $pair outline] qx1 qy1 qx2 qy2
    variable centre [expr {($qx1 + $qx2) / 2.0}]
    variable ports {}
    finrx::place_built hbt_pair_tia 0 0 XQ

    # Assist mirror centred over the pair, its source track at a fixed height
    set assist [dict get $views assist]
    lassign [dict get $assist outline] ax1 ay1 ax2 ay2
    set gap 0.6
    set assist_x [expr {$centre - ($ax1 + $ax2) / 2.0}]
    set assist_y [expr {$qy2 + $gap - $ay1}]
    finrx::place_built hv_mirror_tia_assist $assist_x $assist_y XMA
    set assist_pins {}
    foreach pin {OUT1 OUT2 VDD IREF} {
        lassign [lindex [dict get $assist pins $pin] 0] x1 y1 x2 y2
        dict set assist_pins $pin [list [expr {$assist_x + $x1}] [expr {$assist_y + $y1}] \
            [expr {$assist_x + $x2}] [expr {$assist_y + $y2}]]
    }
    variable supply_y [lindex [dict get $assist_pins VDD] 1]
    variable supply_end [lindex [dict get $assist_pins VDD] 0]

    # Rails, the top one level with the upper side of the assist mirror's ring
    set ring_top [lindex [lsort -real -index 3 [dict get $assist pins B]] end]
    variable top_y [expr {$assist_y + [lindex $ring_top 1]}]
    set band_top [expr {$qy1 - 1.4}]
    set cd [dict get $views cd]
    lassign [dict get $cd outline] dx1 dy1 dx2 dy2
    set band_bottom [expr {$band_top - ($dy2 - $dy1)}]
    variable bottom_y [expr {$band_bottom - 0.5}]

    # Both sides' columns
    set rf [dict get $views rf]
    set ro [dict get $views ro]
    set rc [dict get $views rc]
    set feedback_y [expr {$band_top - [lindex [dict get $rf outline] 3]}]
    set series_y [expr {$feedback_y + [lindex [dict get $rf outline] 1] - 0.5 - [lindex [dict get $ro outline] 3]}]
    set load_y [expr {$assist_y - 1.2}]
    set bands [list $load_y $feedback_y $series_y]
    set q [dict get $pair pins]
    side $views 1 {OUTP XRCA XRFA XROA} \
        [list [lindex [dict get $q CA] 0] [lindex [dict get $q BA] 0] [dict get $assist_pins OUT1]] $bands
    side $views -1 {OUTN XRCD XRFD XROD} \
        [list [box {*}[lindex [dict get $q CB] 0]] [box {*}[lindex [dict get $q BB] 0]] \
            [box {*}[dict get $assist_pins OUT2]]] $bands
    set tia::sign 1

    return [list $views $assist_x $assist_y $band_top $band_bottom]
}

proc tia::finish {views assist_x assist_y band_top band_bottom} {
    variable current
    variable rail_height
    variable edge
    variable centre
    variable top_y
    variable bottom_y
    variable ports
    set right [expr {2 * $centre - $edge}]
    set labels {}
    set rails {}

    # Rails across the whole block, labelled at both ends
    set top_rail [list $edge $top_y $right [expr {$top_y + $rail_height}]]
    set bottom_rail [list $edge [expr {$bottom_y - $rail_height}] $right $bottom_y]
    finrx::wire metal3 {*}$top_rail [dict get $current supply]
    finrx::wire metal2 {*}$bottom_rail [dict get $current supply]

    # Assist mirror's ring tied to the top rail along its upper side
    set assist [dict get $views assist]
    set ring_top [lindex [lsort -real -index 3 [dict get $assist pins B]] end]
    lassign $ring_top rx1 ry1 rx2 ry2
    set ring_y [expr {$assist_y + ($ry1 + $ry2) / 2.0}]
    for {set x [expr {$assist_x + $rx1 + 2.0}]} {$x < $assist_x + $rx2 - 1.0} {set x [expr {$x + 6.0}]} {
        stack $x $ring_y 1 3 [dict get $current base]
    }

    # Inputs to the edges along their base tracks, IN to the left and DIN to the right, so that
    # a pad at either edge meets the same lead
    set pair [dict get $views pair]
    lassign [lindex [dict get $pair pins BA] 0] bx1 by1 bx2 by2
    finrx::wire metal3 $edge $by1 $bx2 $by2 [dict get $current base]
    dict set ports IN [list metal3 [list $edge $by1 [expr {$edge + 0.4}] $by2]]
    lassign [lindex [dict get $pair pins BB] 0] bx1 by1 bx2 by2
    finrx::wire metal3 [expr {2 * $centre - $bx2}] $by1 $right $by2 [dict get $current base]
    dict set ports DIN [list metal3 [list [expr {$right - 0.4}] $by1 $right $by2]]

    # Reference resistor and bias mirror in the bottom band, between the columns
    set rref [dict get $views rref]
    set bias [dict get $views bias]
    set rf [dict get $views rf]
    set column_inner [expr {$tia::feedback_x + [lindex [dict get $rf outline] 2]}]
    lassign [dict get $rref outline] rx1 ry1 rx2 ry2
    set rref_x [expr {$column_inner + 0.5 - $rx1}]
    set rref_y [expr {$band_top - $ry2}]
    finrx::place_built rppd_array_tia_rref $rref_x $rref_y XRR
    lassign [dict get $bias outline] mx1 my1 mx2 my2
    set bias_x [expr {$rref_x + $rx2 + 0.5 - $mx1}]
    set bias_y [expr {$band_top - $my2}]
    finrx::place_built hv_mirror_tia_bias $bias_x $bias_y XMB
    set cd [dict get $views cd]
    lassign [dict get $cd outline] dx1 dy1 dx2 dy2
    set cd_x [expr {$bias_x + $mx2 + 0.5 - $dx1}]
    set cd_y [expr {$band_top - $dy2}]
    finrx::place_built cmim_array_tia_cd $cd_x $cd_y XCD

    # Reference current from the resistor's lower pin into the bias mirror's gate strap. NREF and
    # PREF carry the reference current, so each is labelled where it meets the bias mirror, for
    # the op bench's headroom.
    set reference [dict get $current reference]
    lassign [middle [pin_box $rref R2 $rref_x $rref_y]] nx ny
    lassign [lindex [dict get $bias pins IREF] 0] ix1 iy1 ix2 iy2
    set gate_x [expr {$bias_x + $ix1 + 0.7}]
    set gate_y [expr {$bias_y + ($iy1 + $iy2) / 2.0}]
    finrx::wire metal2 [expr {$nx - 0.2}] [expr {min($ny, $gate_y) - 0.2}] [expr {$gate_x + 0.2}] \
        [expr {max($ny, $gate_y) + 0.2}] $reference
    finrx::cuts via1 $nx $ny $reference
    finrx::cuts via1 $gate_x $gate_y $reference
    dict set labels NREF [list metal2 [list [expr {$gate_x - 0.2}] [expr {$gate_y - 0.2}] [expr {$gate_x + 0.2}] [expr {$gate_y + 0.2}]]]

    # Bias mirror's output up across the pair to the assist mirror's gate strap
    lassign [lindex [dict get $bias pins OUT1] 0] ox1 oy1 ox2 oy2
    set out_y [expr {$bias_y + ($oy1 + $oy2) / 2.0}]
    set pref_x [expr {$centre - 0.6}]
    set assist [dict get $views assist]
    lassign [lindex [dict get $assist pins IREF] 0] gx1 gy1 gx2 gy2
    set strap_y [expr {$assist_y + ($gy1 + $gy2) / 2.0}]
    stack $pref_x $out_y 2 4 $reference 0.4 {2}
    stack $pref_x $strap_y 1 4 $reference
    finrx::wire metal4 [expr {$pref_x - 0.2}] [expr {$out_y - 0.2}] [expr {$pref_x + 0.2}] [expr {$strap_y + 0.2}] $reference
    dict set labels PREF [list metal2 [list [expr {$pref_x - 0.2}] [expr {$out_y - 0.1}] [expr {$pref_x + 0.2}] [expr {$out_y + 0.1}]]]

    # Reference resistor's supply down from the assist mirror's source feed
    lassign [middle [pin_box $rref R1 $rref_x $rref_y]] vx vy
    set feed_y [expr {$tia::supply_y + 0.25}]
    stack $vx $vy 1 4 $reference
    stack $vx $feed_y 3 4 $reference
    finrx::wire metal4 [expr {$vx - 0.2}] [expr {$vy - 0.2}] [expr {$vx + 0.2}] [expr {$feed_y + 0.2}] $reference

    # Bias mirror's source track and ring, and the reference resistor's ring, down to the VSS
    # rail on Metal3. The track's extension is its own pad, because a 0.4 um pad would come
    # within 0.17 um of the output track below it.
    lassign [lindex [dict get $bias pins VSS] 0] sx1 sy1 sx2 sy2
    lassign [lindex [lsort -real -index 0 [dict get $bias pins B]] 0] bx1 by1 bx2 by2
    set drop_x [expr {$bias_x + ($bx1 + $bx2) / 2.0}]
    set source_y [expr {$bias_y + ($sy1 + $sy2) / 2.0}]
    set bias_return [expr {2 * $reference}]
    finrx::wire metal2 [expr {$drop_x - 0.2}] [expr {$bias_y + $sy1}] [expr {$bias_x + $sx1 + 0.3}] [expr {$bias_y + $sy2}] $bias_return
    finrx::cuts via1 $drop_x $source_y $bias_return
    finrx::cuts via2 $drop_x $source_y $bias_return
    lassign [lindex [lsort -real -index 0 [dict get $rref pins VSS]] end] tx1 ty1 tx2 ty2
    set tie_y [expr {$rref_y + 2.0}]
    set rail_y [expr {$bottom_y - $rail_height / 2.0}]
    finrx::wire metal3 [expr {$drop_x - 0.2}] [expr {$rail_y - 0.2}] [expr {$drop_x + 0.2}] [expr {$tie_y + 0.2}] $bias_return
    finrx::wire metal2 [expr {$rref_x + $tx1}] [expr {$tie_y - 0.2}] [expr {$drop_x + 0.2}] [expr {$tie_y + 0.2}] [dict get $current base]
    finrx::cuts via1 [expr {$rref_x + ($tx1 + $tx2) / 2.0}] $tie_y [dict get $current base]
    finrx::cuts via1 $drop_x $tie_y [dict get $current base]
    finrx::cuts via2 $drop_x $tie_y [dict get $current base]
    stack $drop_x $rail_y 2 3 $bias_return

    # Capacitor's Metal5 plate down to the VSS rail
    finrx::rect metal5 [expr {$cd_x + $dx1 + 1.0}] [expr {$rail_y - 0.3}] [expr {$cd_x + $dx2 - 1.0}] [expr {$cd_y + $dy1 + 0.3}]
    foreach x [list [expr {$cd_x + $dx1 + 2.0}] [expr {$cd_x + ($dx1 + $dx2) / 2.0}] [expr {$cd_x + $dx2 - 2.0}]] {
        stack $x $rail_y 2 5 [dict get $current base]
    }

    # Dummy input from side D's feedback stub to the capacitor's top plate on TopMetal1
    set stub_x [dict get $tia::stubs -1]
    set din_y [expr {$band_top + 0.7}]
    set via_x [expr {$cd_x + $dx2 - 2.0}]
    finrx::wire metal4 [expr {$via_x - 0.41}] [expr {$din_y - 0.2}] [expr {$stub_x + 0.2}] [expr {$din_y + 0.2}] [dict get $current base]
    finrx::cuts via4 $via_x $din_y [dict get $current base]
    finrx::rect metal4 [expr {$via_x - 0.41}] [expr {$din_y - 0.41}] [expr {$via_x + 0.41}] [expr {$din_y + 0.41}]
    finrx::rect metal5 [expr {$via_x - 0.41}] [expr {$din_y - 0.41}] [expr {$via_x + 0.41}] [expr {$din_y + 0.41}]
    finrx::rect via5 [expr {$via_x - 0.31}] [expr {$din_y - 0.31}] [expr {$via_x + 0.31}] [expr {$din_y + 0.31}]
    finrx::rect metal6 [expr {$via_x - 0.82}] [expr {$cd_y + $dy2 - 1.5}] [expr {$via_x + 0.82}] [expr {$din_y + 0.84}]

    # Rails' labels at both ends
    foreach x [list $edge [expr {$right - 0.5}]] {
        dict lappend rails VDD [list metal3 [list $x $top_y [expr {$x + 0.5}] [expr {$top_y + $rail_height}]]]
        dict lappend rails VSS [list metal2 [list $x [expr {$bottom_y - $rail_height}] [expr {$x + 0.5}] $bottom_y]]
    }
    return [list $labels $rails]
}

finrx::parent tia {
    lassign [tia::draw] views assist_x assist_y band_top band_bottom
    lassign [tia::finish $views $assist_x $assist_y $band_top $band_bottom] labels rails

    # Ports, then the inner nets that the benches probe
    set index 0
    set ports {}
    foreach pin {IN DIN OUTP OUTN} {
        lassign [dict get $tia::ports $pin] layer rect
        finrx::pin $pin $layer {*}$rect [incr index]
        lappend ports $pin
    }
    dict for {pin places} $rails {
        incr index
        foreach where $places {
            lassign $where layer rect
            finrx::pin $pin $layer {*}$rect $index
        }
        lappend ports $pin
    }
    foreach net {CA CD} x [list $tia::riser_x [expr {2 * $tia::centre - $tia::riser_x}]] {
        dict set labels $net [list metal4 [list [expr {$x - 0.2}] -1.0 [expr {$x + 0.2}] -0.6]]
    }
    dict for {net where} $labels {
        lassign $where layer rect
        box {*}[lmap value $rect {finrx::fmt $value}]
        label $net c $layer
    }

    list $ports {
        "XQ CA CD IN DIN VSS hbt_pair_tia"
        "XRFA CA IN VSS rppd_array_tia_rf"
        "XRFD CD DIN VSS rppd_array_tia_rf"
        "XRCA VDD CA VSS rppd_array_tia_rc"
        "XRCD VDD CD VSS rppd_array_tia_rc"
        "XROA CA OUTP VSS rppd_array_tia_ro"
        "XROD CD OUTN VSS rppd_array_tia_ro"
        "XRR VDD NREF VSS rppd_array_tia_rref"
        "XMB NREF VSS PREF VSS hv_mirror_tia_bias"
        "XMA PREF VDD CA CD VDD hv_mirror_tia_assist"
        "XCD DIN VSS cmim_array_tia_cd"
    }
}
