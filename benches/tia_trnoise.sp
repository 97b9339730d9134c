TIA noise in a transient

* The dark TIA's noise from .noise against a transient, both over 0.5 MHz to 2 GHz, on the
* schematic or on the extracted netlist. This is the template of scripts/trnoise_bench.tcl, which
* fills in each word in capitals after a dollar sign: the corner's header, the netlist, the solver,
* and one trnoise generator with its parameter and its density for each current-carrying device
* of the netlist. Each rppd segment has 4kT/R across its ends and each active HBT 2qIc from
* collector to emitter and 2qIb from base to emitter, at the densities of the operating point.
*
* The HBTs' base, emitter and collector resistances lie inside the kit's model and the
* extraction's wire resistors are plain R elements, so neither has a source, and
* scripts/trnoise.tcl takes their part out of the .noise integral before the two are compared.
* The mirrors' MOS devices have no source either, because their noise is small. The bias
* reference's noise reaches both sides alike and cancels, but the assist mirror's two outputs are
* separate devices, and their small part stays in the .noise integral.
.include $HEADER
.include $NETLIST
.include $ROOT/models/photodiode.sp
.include $ROOT/models/noise_source.sp
$SOLVER
.param resp = 0.5
.csparam iph = {resp * 1m}
.param nt = 50p
$PARAMETERS

VSUP vdd 0 {vdd}
XDUT in din outp outn vdd 0 tia
XPD in 0 ctrl photodiode resp={resp}
VCTRL ctrl 0 dc 0 ac 1
COP outp 0 20f
CON outn 0 20f

* Noise generators
$GENERATORS

* The script runs each control block below in an ngspice of its own. The first runs with the
* Sparse solver, because ngspice 45 does no .noise with KLU. The second runs with KLU, which
* solves the extracted TIA's transient about twice as fast.
.control

* Operating point and netlist for the collector-emitter check
op
set filetype=ascii
write op.raw
listing expand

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
.endc

.control

* Densities of the generators at the operating point
op
let fourkt = 4 * 1.380649e-23 * ($temp + 273.15)
let twoq = 2 * 1.602176634e-19
$DENSITIES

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
