* A subcircuit defined twice
.subckt tia IN OUTP OUTN VDD VSS
X1 OUTP IN VSS VSS npn13g2
.ends tia
.subckt tia IN OUTP OUTN VDD VSS
X1 OUTN IN VSS VSS npn13g2
.ends tia
