* The arrays of currents_tia.spice in the other order
.subckt tia IN OUTP OUTN VDD VSS
XRB VDD OUTN VSS rppd_array_two
XRA VDD OUTP VSS rppd_array_one
XM IN VSS OUTP OUTN VSS hv_mirror_two
XC IN VSS cmim_array_two
.ends tia
