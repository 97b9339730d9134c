* A TIA whose dummy capacitor joins DIN to VDD
.subckt tia IN DIN OUTP OUTN VDD VSS
X0 DIN__label1xt0 VSS cap_cmim l=3.0u w=3.0u
X1 VDD__label2xt0 DIN cap_cmim l=3.0u w=3.0u
.ends tia
