# cmim_array sweep of release 0.1

# About 50 fF: two by two units
finrx::cmim_array cmim_array_50f -side 2.85 -rows 2 -columns 2

# About 150 fF, the TIA's dummy-input capacitor: three by three units, with no partner to match
finrx::cmim_array cmim_array_150f -side 3.3 -rows 3 -columns 3

# The same units inside a ring of dummies, open below where PLUS leaves
finrx::cmim_array cmim_array_150f_ring -side 3.3 -rows 3 -columns 3 -dummies 1

# About 400 fF: three rows of four units
finrx::cmim_array cmim_array_400f -side 4.66 -rows 3 -columns 4

# The least unit inside its open ring of dummies
finrx::cmim_array cmim_array_least -side 2.0 -dummies 1
