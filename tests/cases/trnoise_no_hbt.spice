* A TIA without an HBT
.subckt tia IN DIN OUTP OUTN VDD VSS
X0 OUTP IN VSS rppd l=3.7u w=1u
.ends tia
