* A subcircuit opened inside another
.subckt tia IN OUTP OUTN VDD VSS
X1 OUTP IN VSS VSS npn13g2
.subckt load R1 R2 VSS
XR1 R1 R2 VSS rppd w=1u l=3.7u
.ends load
.ends tia
