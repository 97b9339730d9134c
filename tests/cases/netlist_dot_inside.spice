* A control line inside a subcircuit
.subckt tia IN OUTP OUTN VDD VSS
.param unit=1
X1 OUTP IN VSS VSS npn13g2
.ends tia
