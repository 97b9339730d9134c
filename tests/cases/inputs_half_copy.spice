* A TIA whose dummy capacitor is placed half a time
.subckt tia IN DIN OUTP OUTN VDD VSS
X0 DIN VSS cap_cmim l=3.0u w=3.0u m=0.5
.ends tia
