# hv_mirror sweep of release 0.1

# The TIA's bias reference, one to one
finrx::hv_mirror hv_mirror_n1 -type nmos -w 4.0 -l 0.5 -fingers 2 -ratios 1 -current 0.05

# One into four at the least nmos gate
finrx::hv_mirror hv_mirror_n4 -type nmos -w 1.0 -l 0.45 -fingers 1 -ratios 4 -current 0.02

# Two outputs on a common centroid, from a reference of two units
finrx::hv_mirror hv_mirror_n22 -type nmos -w 2.0 -l 0.9 -fingers 2 -ratios {1 1} -reference 2 -current 0.1

# The TIA's current assist, three to each side
finrx::hv_mirror hv_mirror_p33 -type pmos -w 4.0 -l 0.5 -fingers 4 -ratios {3 3} -current 0.05

# One to one at the least pmos gate
finrx::hv_mirror hv_mirror_p1 -type pmos -w 1.0 -l 0.4 -fingers 1 -ratios 1 -current 0.01

# Two outputs of two on a common centroid, from a reference of two units
finrx::hv_mirror hv_mirror_p22 -type pmos -w 4.0 -l 1.0 -fingers 2 -ratios {2 2} -reference 2 -current 0.1
