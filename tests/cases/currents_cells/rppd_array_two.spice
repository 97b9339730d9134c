* rppd_array_two, reference netlist written by finrx 0.1
* drawn with finrx::rppd_array rppd_array_two -w 1.0 -l 3.70 -segments 2 -connection series -dummies 1 -current 0.002
.subckt rppd_array_two R1 R2 VSS
XR1 R1 N1 VSS rppd w=1.0u l=3.70u
XR2 N1 R2 VSS rppd w=1.0u l=3.70u
XRD1 VSS VSS VSS rppd w=1.0u l=3.70u
.ends rppd_array_two
