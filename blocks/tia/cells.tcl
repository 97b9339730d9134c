# The TIA's primitive cells

# Draw each cell at the size that scripts/size_tia.tcl chose
source [file join [file dirname [info script]] sizes.tcl]
foreach {key procedure cell} {
    pair    hbt_pair    hbt_pair_tia
    rf      rppd_array  rppd_array_tia_rf
    rc      rppd_array  rppd_array_tia_rc
    ro      rppd_array  rppd_array_tia_ro
    rref    rppd_array  rppd_array_tia_rref
    assist  hv_mirror   hv_mirror_tia_assist
    bias    hv_mirror   hv_mirror_tia_bias
    cd      cmim_array  cmim_array_tia_cd
} {
    finrx::$procedure $cell {*}[dict get $tia_sizes $key]
}
