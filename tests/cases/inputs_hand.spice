* A small extracted TIA for the count of the inputs' capacitance to VSS
.subckt tia IN DIN OUTP OUTN VDD VSS
X0 DIN__label1xt0 VSS__label2xt0 cap_cmim l=3.0u w=3.0u
X1 DIN__label1xt1 VSS cap_cmim l=3.0u w=3.0u m=2
X2 VSS VSS__label2xt1 cap_cmim l=3.0u w=3.0u
X3 CA IN VSS VSS npn13g2 nx=1
Rw0 DIN DIN__label1xt0 5
Cw0 IN__label3xt0 VSS 2.5f
Cw1 IN VSS__label2xt4 1.0e-15
Cw2 VSS IN 0.5f
Cw3 DIN__label1xt0 VSS 4.0e-15
Cw4 DIN 0 3f
Cw5 IN DIN 2f
Cw6 DIN VDD__label4xt0 1f
Cw7 CA VSS 9f
.ends tia
