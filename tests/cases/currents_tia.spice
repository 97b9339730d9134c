* Two resistor arrays of one geometry drawn for different currents, a mirror and a capacitor
.subckt tia IN OUTP OUTN VDD VSS
XRA VDD OUTP VSS rppd_array_one
XRB VDD OUTN VSS rppd_array_two
XM IN VSS OUTP OUTN VSS hv_mirror_two
XC IN VSS cmim_array_two
.ends tia
