* A TIA whose dummy capacitor has no width
.subckt tia IN DIN OUTP OUTN VDD VSS
X0 DIN VSS cap_cmim l=3.0u
.ends tia
