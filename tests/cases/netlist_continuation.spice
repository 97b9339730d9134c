* A continuation before any statement
+ .subckt tia IN OUTP OUTN VDD VSS
X1 OUTP IN VSS VSS npn13g2
.ends tia
