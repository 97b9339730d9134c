* A TIA without the port DIN
.subckt tia IN OUTP OUTN VDD VSS
X0 DIN VSS cap_cmim l=3.0u w=3.0u
Cw0 IN VSS 2.5f
.ends tia
