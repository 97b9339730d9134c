* tia of currents_tia.spice, flat as signoff extracts it, with wiring pieces
.subckt tia IN OUTP OUTN VDD VSS
X0 VDD__a n1 VSS__a rppd l=3.7u w=1u postsim=1
X1 n1 OUTP__a VSS__b rppd l=3.7u w=1u postsim=1
X2 VSS__c VSS__d VSS__e rppd l=3.7u w=1u postsim=1
X3 VDD__b n2 VSS__f rppd l=3.7u w=1u postsim=1
X4 n2 OUTN__a VSS__g rppd l=3.7u w=1u postsim=1
X5 VSS__h VSS__i VSS__j rppd l=3.7u w=1u postsim=1
X6 IN__a IN__b VSS__k VSS__l sg13_hv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.5u pre_layout=0
X7 IN__c IN__d VSS__k VSS__l sg13_hv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X8 OUTP__b IN__e VSS__k VSS__l sg13_hv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X9 OUTP__c IN__f VSS__k VSS__l sg13_hv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X10 OUTN__b IN__g VSS__k VSS__l sg13_hv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X11 OUTN__c IN__h VSS__k VSS__l sg13_hv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X12 OUTN__d IN__i VSS__k VSS__l sg13_hv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X13 OUTN__e IN__j VSS__k VSS__l
+ sg13_hv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X14 VSS__k VSS__k VSS__k VSS__l sg13_hv_nmos ad=0.76p pd=4.38u as=0 ps=0 w=4u l=0.5u pre_layout=0
X15 VSS__k VSS__k VSS__k VSS__l sg13_hv_nmos ad=0.76p pd=4.38u as=0 ps=0 w=4u l=0.5u pre_layout=0
X16 VSS__k VSS__k VSS__k VSS__l sg13_hv_nmos ad=0.76p pd=4.38u as=0 ps=0 w=4u l=0.5u pre_layout=0
X17 VSS__k VSS__k VSS__k VSS__l sg13_hv_nmos ad=0.76p pd=4.38u as=0 ps=0 w=4u l=0.5u pre_layout=0
X18 IN__k VSS__m cap_cmim l=3.3u w=3.3u
X19 IN__l VSS__m cap_cmim l=3.3u w=3.3u
Rw0 VDD VDD__a 0.5
Rw1 VDD VDD__b 0.5
Rw2 OUTP OUTP__a 1.2
C0 IN VSS 2.1f
C1 OUTP OUTN 0.3f ; coupling
.ends tia
