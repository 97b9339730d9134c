* A netlist without the subcircuit tia
.subckt amplifier IN OUTP OUTN VDD VSS
X3 ca IN VSS VSS npn13g2 nx=1
.ends amplifier
