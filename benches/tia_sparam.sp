TIA S-parameters

* Port 1 at IN with the photodiode connected and port 2 at OUTP, both 50 Ohm. The port sources
* are DC sources in every analysis, so each reaches its node through an ideal 1 mF blocking
* capacitor (16 mOhm at 10 kHz). Without them IN sits near 0 V and the amplifier is off.
.include $ROOT/models/photodiode.sp

VSUP vdd 0 {vdd}
XDUT in din outp outn vdd 0 tia
XPD in 0 ctrl photodiode
VCTRL ctrl 0 0
COP outp 0 20f
CON outn 0 20f

* Ports
VP1 port1 0 dc 0 ac 1 portnum 1 z0 50
VP2 port2 0 dc 0 ac 1 portnum 2 z0 50
CB1 port1 in 1m
CB2 port2 outp 1m

* Reference copy of the op bench's circuit, which shares only VDD and ground
XREF ref_in ref_din ref_outp ref_outn vdd 0 tia
XREFPD ref_in 0 ref_ctrl photodiode
VREFCTRL ref_ctrl 0 0
CREFOP ref_outp 0 20f
CREFON ref_outn 0 20f

.control
op

* Bias of the ported copy against the reference copy
print v(in) v(outp) v(ref_in) v(ref_outp)
let shift = 1000 * max(abs(v(in) - v(ref_in)), abs(v(outp) - v(ref_outp)))
echo "bias_shift_mv = $&shift"

* Operating point and netlist for the collector-emitter check. Note that the check also reads the
* reference copy's HBTs, which carry the same voltages.
set filetype=ascii
write op.raw
listing expand

* Rollett K from 10 kHz to 50 GHz. After extraction K is least at the low end, where it levels
* off, so the sweep starts well below the band.
sp dec 50 10k 50g
let delta = s_1_1 * s_2_2 - s_1_2 * s_2_1
let k = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(delta)^2) / (2 * mag(s_1_2 * s_2_1))
let f = real(frequency)

* Take the least K with vecmin, because ngspice 45 crashes on 'meas sp NAME when k=kmin'
let kmin = vecmin(k)

* Find the frequency of the least K
let n = length(k)
let least = 0
let index = 1
while index < n
  if k[index] < k[least]
    let least = index
  end
  let index = index + 1
end
let fmin = 1e-9 * f[least]
echo "rollett_k_min = $&kmin"
echo "rollett_k_min_ghz = $&fmin"

* K over frequency for the reader
wrdata rollett.dat k
.endc
.end
