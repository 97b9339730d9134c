* A TIA without a capacitor on DIN
.subckt tia IN DIN OUTP OUTN VDD VSS
X0 OUTP VSS cap_cmim l=3.0u w=3.0u
Cw0 IN VSS 2.5f
.ends tia
