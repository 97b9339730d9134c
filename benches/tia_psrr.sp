TIA supply rejection

* 1 V of ripple on VDD with the photodiode dark. Supply rejection is -20 log10 of the
* differential output at 100 MHz, and the single-sided figure reads v(OUTP) alone.
.include $ROOT/models/photodiode.sp

VSUP vdd 0 dc {vdd} ac 1
XDUT in outp outn vdd 0 tia
XPD in 0 ctrl photodiode
VCTRL ctrl 0 0
COP outp 0 20f
CON outn 0 20f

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
echo "psrr_db = $&psrr"
echo "psrr_single_db = $&psrr_single"
.endc
.end
