TIA operating point

* scripts/vce_max.tcl reads op.raw and the expanded listing after the run
.include $ROOT/models/photodiode.sp

VSUP vdd 0 {vdd}
XDUT in outp outn vdd 0 tia
XPD in 0 ctrl photodiode
VCTRL ctrl 0 0
COP outp 0 20f
CON outn 0 20f

.control
op

* Supply current, and the bias nmos's drain-source voltage above saturation
let idd = -1000 * i(vsup)
let headroom = @n.xdut.xmb.xm1.nsg13_hv_nmos[vds] - @n.xdut.xmb.xm1.nsg13_hv_nmos[vdss]
let reference = 1e6 * @n.xdut.xmb.xm1.nsg13_hv_nmos[ids]
echo "idd_ma = $&idd"
echo "headroom_v = $&headroom"
echo "reference_ua = $&reference"
print v(in) v(outp) v(outn)

* Operating point and netlist for the collector-emitter check
set filetype=ascii
write op.raw
listing expand
.endc
.end
