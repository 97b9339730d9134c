* A subcircuit that places itself through another
.subckt stage A B VSS
XQ A B VSS VSS npn13g2
XL A B VSS load
.ends stage

.subckt load A B VSS
XR A B VSS rppd w=1u l=3.7u
XS A B VSS stage
.ends load

.subckt tia IN OUTP OUTN VDD VSS
XS OUTP IN VSS stage
.ends tia
