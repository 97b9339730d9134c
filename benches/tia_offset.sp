TIA output offset

* scripts/vce_max.tcl reads op.raw and the expanded listing after the run
.include $ROOT/models/photodiode.sp

VSUP vdd 0 {vdd}
XDUT in din outp outn vdd 0 tia
XPD in 0 ctrl photodiode
VCTRL ctrl 0 0
COP outp 0 20f
CON outn 0 20f

.control
op

* Differential output with the photodiode dark
let vos = 1000 * (v(outp) - v(outn))
echo "vos_mv = $&vos"
print v(in) v(outp) v(outn)

* Operating point and netlist for the collector-emitter check
set filetype=ascii
write op.raw
listing expand
.endc
.end
