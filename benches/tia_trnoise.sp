TIA noise in a transient

* The dark TIA's noise from .noise against a transient, both over 0.5 MHz to 2 GHz. In the
* transient a trnoise source stands for each larger noise generator of .noise, at its density at
* the operating point: the thermal noise 4kT/R of each feedback, load and output resistor, and
* the shot noise 2qI of each side's collector and base currents. The HBTs' base, emitter and
* collector resistances have no source, so scripts/trnoise.tcl takes their part out of the
* .noise integral before the two are compared. The mirrors have no source either. The bias
* reference's noise reaches both sides alike and cancels, but the assist mirror's two outputs are
* separate devices, and their small part stays in the .noise integral.
.include $ROOT/models/photodiode.sp
.include $ROOT/models/noise_source.sp
.param resp = 0.5
.csparam iph = {resp * 1m}
.param nt = 50p
.param rfa = 0
.param rfd = 0
.param rca = 0
.param rcd = 0
.param roa = 0
.param rod = 0
.param ica = 0
.param icd = 0
.param iba = 0
.param ibd = 0

VSUP vdd 0 {vdd}
XDUT in outp outn vdd 0 tia
XPD in 0 ctrl photodiode resp={resp}
VCTRL ctrl 0 dc 0 ac 1
COP outp 0 20f
CON outn 0 20f

* Noise generators, on the active side, whose collector is CA, and on the dummy side, whose
* collector is CD and input DIN
XNRFA xdut.ca in noise_source density={rfa} nt={nt}
XNRFD xdut.cd xdut.din noise_source density={rfd} nt={nt}
XNRCA vdd xdut.ca noise_source density={rca} nt={nt}
XNRCD vdd xdut.cd noise_source density={rcd} nt={nt}
XNROA xdut.ca outp noise_source density={roa} nt={nt}
XNROD xdut.cd outn noise_source density={rod} nt={nt}
XNICA xdut.ca 0 noise_source density={ica} nt={nt}
XNICD xdut.cd 0 noise_source density={icd} nt={nt}
XNIBA in 0 noise_source density={iba} nt={nt}
XNIBD xdut.din 0 noise_source density={ibd} nt={nt}

.control

* Operating point and netlist for the collector-emitter check
op
set filetype=ascii
write op.raw
listing expand

* Densities of the generators at the operating point
let fourkt = 4 * 1.380649e-23 * ($temp + 273.15)
let twoq = 2 * 1.602176634e-19
let rfa = fourkt / (@n.xdut.xrfa.xr1.nr1[r_dc] + @n.xdut.xrfa.xr2.nr1[r_dc] + @n.xdut.xrfa.xr3.nr1[r_dc])
let rfd = fourkt / (@n.xdut.xrfd.xr1.nr1[r_dc] + @n.xdut.xrfd.xr2.nr1[r_dc] + @n.xdut.xrfd.xr3.nr1[r_dc])
let rca = fourkt / (@n.xdut.xrca.xr1.nr1[r_dc] + @n.xdut.xrca.xr2.nr1[r_dc])
let rcd = fourkt / (@n.xdut.xrcd.xr1.nr1[r_dc] + @n.xdut.xrcd.xr2.nr1[r_dc])
let roa = fourkt / @n.xdut.xroa.xr1.nr1[r_dc]
let rod = fourkt / @n.xdut.xrod.xr1.nr1[r_dc]
let ica = twoq * (@q.xdut.xq.xqa1.qnpn13g2[ic] + @q.xdut.xq.xqa2.qnpn13g2[ic] + @q.xdut.xq.xqa3.qnpn13g2[ic] + @q.xdut.xq.xqa4.qnpn13g2[ic])
let icd = twoq * (@q.xdut.xq.xqb1.qnpn13g2[ic] + @q.xdut.xq.xqb2.qnpn13g2[ic] + @q.xdut.xq.xqb3.qnpn13g2[ic] + @q.xdut.xq.xqb4.qnpn13g2[ic])
let iba = twoq * (@q.xdut.xq.xqa1.qnpn13g2[ib] + @q.xdut.xq.xqa2.qnpn13g2[ib] + @q.xdut.xq.xqa3.qnpn13g2[ib] + @q.xdut.xq.xqa4.qnpn13g2[ib])
let ibd = twoq * (@q.xdut.xq.xqb1.qnpn13g2[ib] + @q.xdut.xq.xqb2.qnpn13g2[ib] + @q.xdut.xq.xqb3.qnpn13g2[ib] + @q.xdut.xq.xqb4.qnpn13g2[ib])
foreach name rfa rfd rca rcd roa rod ica icd iba ibd
  let density = $name
  set density = "$&density"
  echo "trnoise: generator $name, $density A2/Hz"
  alterparam $name = $density
end

* Integrals of .noise over the record's band, and each generator's part of them
noise v(outp, outn) vctrl lin 4000 0.5meg 2g 1
setplot noise2
let noise_in = inoise_total * iph
let noise_out = onoise_total
echo "noise_in_a = $&noise_in"
echo "noise_out_v = $&noise_out"
print all > generators.txt
setplot noise1
let density = inoise_spectrum * iph
wrdata noise_bins.dat density

* Transimpedance at the record's frequencies
ac lin 4000 0.5meg 2g
let zt = mag(v(outp) - v(outn)) / iph
wrdata zt_bins.dat zt

* A record of 2 us after 10 ns of settling, on 65536 points and one more. wrdata writes the
* times with enough digits for the record's even steps.
reset
tran 30.517578125p 2.01u 10n 25p
linearize
let vdiff = v(outp) - v(outn)
set numdgt=15
wrdata record.dat vdiff
.endc
.end
