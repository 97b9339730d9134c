TIA noise

* Input-referred noise current with the photodiode dark: the density of v(OUTP) - v(OUTN) over
* the transimpedance at each frequency, integrated from 10 kHz to 2 GHz
.include $ROOT/models/photodiode.sp
.param resp = 0.5
.csparam iph = {resp * 1m}

VSUP vdd 0 {vdd}
XDUT in din outp outn vdd 0 tia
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

* Integrate from 10 kHz to 2 GHz. ngspice refers the noise to VCTRL through the gain at each
* frequency, and iph turns volts on VCTRL into amperes of photocurrent.
noise v(outp, outn) vctrl dec 100 10k 2g
setplot noise2
let in_rms = 1e9 * inoise_total * iph
echo "in_rms_na = $&in_rms"

* The output noise over the transimpedance at 1 MHz
ac lin 1 1meg 1meg
let zt1 = mag(v(outp) - v(outn)) / iph
set zt1 = "$&zt1"
setplot noise2
let in_rms_zt1 = 1e9 * onoise_total / $zt1
echo "in_rms_zt1_na = $&in_rms_zt1"

* Output density and transimpedance for the hand integration, and both input densities for the
* user guide's plot
ac dec 100 10k 2g
let zt = mag(v(outp) - v(outn)) / iph
wrdata zt_noise.dat zt
setplot noise1
let density = inoise_spectrum * iph
let density_zt1 = onoise_spectrum / $zt1
wrdata noise.dat density density_zt1
wrdata onoise.dat onoise_spectrum
.endc
.end
