* An .ends that names another subcircuit
.subckt tia IN OUTP OUTN VDD VSS
X1 OUTP IN VSS VSS npn13g2
.ends load
