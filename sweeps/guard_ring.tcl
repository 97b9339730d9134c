# guard_ring sweep of release 0.1

# Around one kit npn13G2 cell, at the narrowest width and closest pitch
finrx::guard_ring ring_7x7 -inner {0 0 7.0 7.4}

# Around a row of the size of four units a side, wider, with fewer contacts
finrx::guard_ring ring_60x8 -inner {0 0 60.0 8.0} -width 0.5 -pitch 0.5

# Around sixteen units a side, one um wide
finrx::guard_ring ring_200x8 -inner {0 0 200.0 8.0} -width 1.0 -pitch 0.68
