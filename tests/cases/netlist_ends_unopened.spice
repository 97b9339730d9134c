* An .ends without its .subckt
.subckt tia IN OUTP OUTN VDD VSS
X1 OUTP IN VSS VSS npn13g2
.ends tia
.ends tia
