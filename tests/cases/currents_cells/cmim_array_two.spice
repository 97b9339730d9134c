* cmim_array_two, reference netlist written by finrx 0.1
* drawn with finrx::cmim_array cmim_array_two -side 3.3 -rows 1 -columns 2 -dummies 0
.subckt cmim_array_two PLUS MINUS
XC1 PLUS MINUS cap_cmim w=3.3u l=3.3u m=2
.ends cmim_array_two
