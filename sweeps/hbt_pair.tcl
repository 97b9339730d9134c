# hbt_pair sweep of release 0.1

foreach units {1 2 4} {
    finrx::hbt_pair hbt_pair_u$units -units $units
}

# The TIA's variant, with the common emitter tied to VSS inside the cell
finrx::hbt_pair hbt_pair_u4_vss -units 4 -emitter VSS

# The largest pairs that the emitter return allows, with widened collector tracks
finrx::hbt_pair hbt_pair_u10 -units 10
finrx::hbt_pair hbt_pair_u16 -units 16 -unit_current 0.096

# Each size again inside its guard ring
foreach {name arguments} {
    hbt_pair_u1_ring        {-units 1}
    hbt_pair_u2_ring        {-units 2}
    hbt_pair_u2_vss_ring    {-units 2 -emitter VSS}
    hbt_pair_u4_ring        {-units 4}
    hbt_pair_u4_vss_ring    {-units 4 -emitter VSS}
    hbt_pair_u10_ring       {-units 10}
    hbt_pair_u16_ring       {-units 16 -unit_current 0.096}
} {
    finrx::hbt_pair $name {*}$arguments -ring 1
}
