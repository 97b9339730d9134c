* A parameter before a node
.subckt tia IN OUTP OUTN VDD VSS
X1 OUTP IN nx=1 VSS VSS npn13g2
.ends tia
