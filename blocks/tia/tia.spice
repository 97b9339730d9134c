* finrx pseudo-differential shunt-feedback TIA
.include ../../build/netlist/hbt_pair_tia.spice
.include ../../build/netlist/rppd_array_tia_rf.spice
.include ../../build/netlist/rppd_array_tia_rc.spice
.include ../../build/netlist/rppd_array_tia_rref.spice
.include ../../build/netlist/hv_mirror_tia_assist.spice
.include ../../build/netlist/hv_mirror_tia_bias.spice
.include ../../build/netlist/cmim_array_tia_cd.spice

.subckt tia IN OUTP OUTN VDD VSS

* Input pair, active side A on IN, dummy side B on DIN
XQ OUTP OUTN IN DIN VSS hbt_pair_tia

* Feedback and load resistors
XRFA OUTP IN VSS rppd_array_tia_rf
XRFD OUTN DIN VSS rppd_array_tia_rf
XRCA VDD OUTP VSS rppd_array_tia_rc
XRCD VDD OUTN VSS rppd_array_tia_rc

* Bias reference and current assist
XRR VDD NREF VSS rppd_array_tia_rref
XMB NREF VSS PREF VSS hv_mirror_tia_bias
XMA PREF VDD OUTP OUTN VDD hv_mirror_tia_assist

* Dummy input capacitor
XCD DIN VSS cmim_array_tia_cd
.ends tia
