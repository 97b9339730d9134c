* An element outside every subcircuit
.subckt tia IN OUTP OUTN VDD VSS
X1 OUTP IN VSS VSS npn13g2
.ends tia
X2 OUTN IN VSS VSS npn13g2
