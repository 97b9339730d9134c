* The TIA with one more npn13G2, its collector held at vextra above its emitter
.param vextra = 1.6

VSUP vdd 0 1.5
XDUT in din outp outn vdd 0 tia
XPD in 0 ctrl photodiode
VCTRL ctrl 0 0
COP outp 0 20f
CON outn 0 20f

VX cx 0 {vextra}
IX 0 bx 0.2u
XQX cx bx 0 0 npn13G2 Nx=1 le=0.9u we=0.07u
