# hbt_pair sweep of release 0.1

foreach units {1 2 4} {
    finrx::hbt_pair hbt_pair_u$units -units $units
}

# The TIA's variant, with the common emitter tied to VSS inside the cell
finrx::hbt_pair hbt_pair_u4_vss -units 4 -emitter VSS

# The largest pairs that the emitter return allows, with widened collector tracks
finrx::hbt_pair hbt_pair_u10 -units 10
finrx::hbt_pair hbt_pair_u16 -units 16 -unit_current 0.096
