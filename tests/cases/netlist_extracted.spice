* A small extracted TIA for the netlist reader
.subckt tia IN DIN OUTP OUTN VDD VSS
X0 ca__label1xt0 net_1_2 VSS__label2xt0 rppd l=3.7u w=1u postsim=1
X1 net_1_2__a_5_6t0 IN__label3xt0 VSS__label2xt1 rppd l=3.7u w=1u postsim=1
X2 VSS__label2xt2 VSS__label2xt3 VSS__label2xt4 rppd l=3.7u w=1u postsim=1
X3 ca IN VSS VSS npn13g2 nx=1
X4 VSS VSS VSS VSS npn13g2 nx=1
X5 ca__label1xt1 OUTP VSS__label2xt5 rppd l=0.89u w=2u postsim=1
Rw0 ca ca__label1xt0 12.5
Rw1 ca ca__label1xt1 8.25
Rw2 net_1_2 net_1_2__a_5_6t0 3.1
Cw0 ca VSS 1.5e-15
Rfloat0 net_9_9 0 1e15
.ends tia
