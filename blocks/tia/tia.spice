* finrx pseudo-differential shunt-feedback TIA
.include ../../build/netlist/hbt_pair_tia.spice
.include ../../build/netlist/rppd_array_tia_rf.spice
.include ../../build/netlist/rppd_array_tia_rc.spice
.include ../../build/netlist/rppd_array_tia_ro.spice
.include ../../build/netlist/rppd_array_tia_rref.spice
.include ../../build/netlist/hv_mirror_tia_assist.spice
.include ../../build/netlist/hv_mirror_tia_bias.spice
.include ../../build/netlist/cmim_array_tia_cd.spice

.subckt tia IN DIN OUTP OUTN VDD VSS

* Input pair, active side A on IN, dummy side B on DIN, with the collectors on CA and CD
XQ CA CD IN DIN VSS hbt_pair_tia

* Feedback and load resistors
XRFA CA IN VSS rppd_array_tia_rf
XRFD CD DIN VSS rppd_array_tia_rf
XRCA VDD CA VSS rppd_array_tia_rc
XRCD VDD CD VSS rppd_array_tia_rc

* Output resistors, which keep the outputs stable into any passive load
XROA CA OUTP VSS rppd_array_tia_ro
XROD CD OUTN VSS rppd_array_tia_ro

* Bias reference and current assist
XRR VDD NREF VSS rppd_array_tia_rref
XMB NREF VSS PREF VSS hv_mirror_tia_bias
XMA PREF VDD CA CD VDD hv_mirror_tia_assist

* Dummy input capacitor
XCD DIN VSS cmim_array_tia_cd
.ends tia
