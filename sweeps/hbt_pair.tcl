# hbt_pair sweep of release 0.1

foreach units {1 2 4} {
    finrx::hbt_pair hbt_pair_u$units -units $units
}

# The TIA's variant, with the common emitter tied to VSS inside the cell
finrx::hbt_pair hbt_pair_u4_vss -units 4 -emitter VSS
