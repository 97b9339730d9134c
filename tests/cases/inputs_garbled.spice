* A TIA whose wiring capacitor has no readable value
.subckt tia IN DIN OUTP OUTN VDD VSS
X0 DIN VSS cap_cmim l=3.0u w=3.0u
Cw0 IN VSS 2.5x
.ends tia
