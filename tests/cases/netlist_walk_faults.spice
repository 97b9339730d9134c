* Subcircuits that the walk refuses, each for one fault, and two that it reads
.subckt unit A B VSS
XQ A B VSS VSS npn13g2
.ends unit

.subckt one_copy A B VSS
XU A B VSS unit m=1
.ends one_copy

.subckt copies A B VSS
XU A B VSS unit m=2
.ends copies

.subckt copies_garbled A B VSS
XU A B VSS unit m=two
.ends copies_garbled

.subckt unknown A B VSS
XR A B VSS rhigh w=1u l=3.7u
.ends unknown

.subckt terminals A B VSS
XR A B rppd w=1u l=3.7u
.ends terminals

.subckt ports A B VSS
XU A B unit
.ends ports

.subckt resistor A B VSS
R1 A B
.ends resistor

.subckt capacitor A B VSS
C1 A B
.ends capacitor

.subckt parameter A B VSS
XR A B VSS rppd w= l=3.7u
.ends parameter

.subckt short A B VSS
XR rppd
.ends short

.subckt itself A B VSS
XI A B VSS itself
.ends itself
