TIA supply rejection

* 1 V of ripple on VDD with the photodiode dark. Supply rejection is -20 log10 of the
* differential output at 100 MHz, and the single-sided figure reads v(OUTP) alone. DIN is left
* open, because IN carries nothing but the photodiode.
.include $ROOT/models/photodiode.sp

VSUP vdd 0 dc {vdd} ac 1
XDUT in din outp outn vdd 0 tia
XPD in 0 ctrl photodiode
VCTRL ctrl 0 0
COP outp 0 20f
CON outn 0 20f

* Trim capacitor on IN, which only the null search below gives a value
CTRIM in 0 0

.control

* Operating point and netlist for the collector-emitter check
op
set filetype=ascii
write op.raw
listing expand

* Ripple at 100 MHz
ac lin 1 100meg 100meg
let psrr = -db(v(outp) - v(outn))
let psrr_single = -db(v(outp))
let ripple = v(outp) - v(outn)
echo "psrr_db = $&psrr"
echo "psrr_single_db = $&psrr_single"

* The trim on IN that nulls the differential ripple, negative where DIN needs it. The ripple is
* linear in the trim, so a second run with 1 fF gives its slope in volts a femtofarad.
alter ctrim 1f
ac lin 1 100meg 100meg
let slope = (v(outp) - v(outn)) - ac1.ripple
let trim = -real(ac1.ripple * conj(slope)) / (real(slope)^2 + imag(slope)^2)
echo "trim_null_ff = $&trim"
.endc
.end
