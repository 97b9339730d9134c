* A TIA with a line that is no element
.subckt tia IN OUTP OUTN VDD VSS
X3 ca IN VSS VSS npn13g2 nx=1
%%% ca IN
.ends tia
