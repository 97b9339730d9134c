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
