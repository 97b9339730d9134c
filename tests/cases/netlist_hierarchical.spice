* A small hierarchical TIA for the netlist reader
.subckt pair C B VSS
XQA C B VSS VSS npn13G2 nx=1 le=0.9u we=0.07u
XQD VSS VSS VSS VSS npn13G2 nx=1 le=0.9u we=0.07u
.ends pair

.subckt load R1 R2 VSS w=1.0u
XR1 R1 N1 VSS rppd w=1.0u l=3.70u
XR2 N1 R2 VSS rppd w=1.0u
+ l=3.70u
XRD1 VSS VSS VSS rppd w=1.0u l=3.70u
.ends load

.subckt tia IN DIN OUTP OUTN VDD VSS
XQ CA IN VSS pair
XRF CA IN VSS load
XRC VDD CA VSS load
XM CA VDD VDD VDD sg13_hv_pmos w=4u l=0.5u ng=4
XC OUTN VSS cap_cmim w=3.3u l=3.3u
.ends tia
