TIA noise

* The output noise of v(OUTP) - v(OUTN) with the photodiode dark, over the transimpedance at 1 MHz
.include $ROOT/models/photodiode.sp
.param resp = 0.5
.csparam iph = {resp * 1m}

VSUP vdd 0 {vdd}
XDUT in outp outn vdd 0 tia
XPD in 0 ctrl photodiode resp={resp}
VCTRL ctrl 0 dc 0 ac 1
COP outp 0 20f
CON outn 0 20f

.control

* Operating point and netlist for the collector-emitter check
op
set filetype=ascii
write op.raw
listing expand

* Transimpedance at 1 MHz
ac lin 1 1meg 1meg
let zt1 = mag(v(outp) - v(outn)) / iph

* Integrate from 10 kHz to 2 GHz
noise v(outp, outn) vctrl dec 20 10k 2g
setplot noise2
let in_rms = 1e9 * onoise_total / ac1.zt1
echo "in_rms_na = $&in_rms"

* Output density over the 1 MHz transimpedance for the user guide's plot
setplot noise1
let density = onoise_spectrum / ac1.zt1
wrdata noise.dat density
.endc
.end
