# finrx common helpers tests

# Kit cells

test kit-no-root "no PDK_ROOT stops the kit's cells from being read" -body {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    set code [catch finrx::kit_gds message]
    set ::env(PDK_ROOT) $saved
    list $code $message
} -result {1 {finrx: PDK_ROOT is not set}}

test kit-wrong-root "a PDK_ROOT without the kit stops with the path" -body {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $finrx::build_dir nokit]
    set code [catch finrx::kit_gds message]
    set ::env(PDK_ROOT) $saved
    list $code [string match "finrx: cannot read the kit's cells at *nokit*sg13g2_pr.gds" $message]
} -result {1 1}

# Number parameters

foreach {case value pattern} {
    just_above_low  0.001  {0.001}
    at_high         0.4    {0.4}
    at_low          0      {*must be above 0 and at most 0.4, got 0}
    just_past_high  0.4001 {*must be above 0 and at most 0.4, got 0.4001}
    word            lots   {*must be a number, got 'lots'}
    empty           {}     {*must be a number, got ''}
} {
    test real-$case "a number from 0 to 0.4, $case" -body {
        catch {finrx::real current $value 0 0.4} message
        string match $pattern $message
    } -result 1
}

# Current ratings of the process specification, section 2.15

test rating-wires "narrow lines have a fixed rating, wider ones a density" -body {
    lmap {layer width} {metal1 0.2 metal1 0.36 metal1 0.5 metal2 0.2 metal2 0.3 metal3 0.4
                        metal4 0.2 metal4 0.5 metal5 0.5 metal6 1.64 metal6 2.0 metal7 2.0} {
        format %.2f [finrx::rating::wire $layer $width]
    }
} -result {0.36 0.36 0.50 0.60 0.60 0.80 0.60 1.00 1.00 24.60 30.00 32.00}

test rating-cuts "cuts have a fixed rating" -body {
    lmap layer {contact via1 via2 via3 via4 via5 via6} {finrx::rating::cut $layer}
} -result {0.3 0.4 0.4 0.4 0.4 1.4 10.0}

test rating-unknown "a layer without a rating stops" -body {
    catch {finrx::rating::wire poly 1.0}
} -result 1

# Magic's CIF entries: PSD disagreements inside the kit units are explained, others are not

set unit_outlines {{-3.28 -3.26 3.28 3.71} {2.52 -3.26 9.08 3.71}}
set psd "CIF error in cell t_cif, layer PSD: parent and child disagree on CIF"
foreach {case entries count} [list \
    inside      [list [list $psd {2.62 3.44 2.65 3.58}]]                         0 \
    spanning    [list [list $psd {-2.93 3.22 9.00 3.44}]]                        0 \
    outside     [list [list $psd {9.00 3.22 9.10 3.44}]]                         1 \
    above       [list [list $psd {2.62 3.44 2.65 3.72}]]                         1 \
    other_layer [list [list [string map {PSD NSD} $psd] {2.62 3.44 2.65 3.58}]] 1 \
    other_cell  [list [list [string map {t_cif t_other} $psd] {2.62 3.44 2.65 3.58}]] 1 \
    both_orders [list [list $psd {9.00 3.22 9.10 3.44}] [list $psd {2.62 3.44 2.65 3.58}]] 1 \
] {
    test cif-$case "CIF entries, $case" -body {
        llength [finrx::unexplained_cif t_cif $entries $unit_outlines]
    } -result $count
}

test cif-gap "outlines with a gap between them do not explain an entry across it" -body {
    llength [finrx::unexplained_cif t_cif [list [list $psd {-2.93 3.22 9.00 3.44}]] \
        {{-3.28 -3.26 3.28 3.71} {3.285 -3.26 9.08 3.71}}]
} -result 1

# Magic's saved feedback

foreach {case text result} {
    entries  "box 10 20 30 40\nfeedback add \"CIF error\" pale\nbox -2 0 2 4\nfeedback add \"x\" pale" {{{CIF error} {0.05 0.1 0.15 0.2}} {x {-0.01 0.0 0.01 0.02}}}
    empty    "" {}
} {
    test feedback-$case "saved feedback is read, $case" -body {
        finrx::parse_feedback $text 0.005
    } -result $result
}

foreach {case text} {
    garbled     "box 10 20 30\nfeedback add \"x\" pale"
    unpaired    "box 10 20 30 40\nbox 10 20 30 40\nfeedback add \"x\" pale"
    no_box      "feedback add \"x\" pale"
    last_box    "box 10 20 30 40\nfeedback add \"x\" pale\nbox 1 2 3 4"
} {
    test feedback-$case "saved feedback that cannot be read stops, $case" -body {
        catch {finrx::parse_feedback $text 0.005}
    } -result 1
}
