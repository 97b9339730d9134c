TIA with the kit's ESD diodes at its inputs

* Two copies of the TIA on one supply, each with the photodiode at IN. XONE has the kit's ESD
* pair, diodevdd_2kv and diodevss_2kv, at IN alone, as a pad there would load it. XBOTH has the
* same pair at IN and at DIN, as the ports table asks. The supply rejection of each is read at
* 100 MHz as in the psrr bench. XBOTH's transimpedance goes to zt.dat, from which
* scripts/response.tcl reads zt_dbohm, bw_ghz and peaking_db, and its noise is integrated as in
* the noise bench.
.include $ROOT/models/photodiode.sp
.param resp = 0.5
.csparam iph = {resp * 1m}

VSUP vdd 0 dc {vdd} ac 1
VCTRL ctrl 0 dc 0 ac 0

XONE in1 din1 outp1 outn1 vdd 0 tia
XPD1 in1 0 ctrl photodiode resp={resp}
XUP1 vdd in1 0 diodevdd_2kv
XDOWN1 vdd in1 0 diodevss_2kv
COP1 outp1 0 20f
CON1 outn1 0 20f

XBOTH in2 din2 outp2 outn2 vdd 0 tia
XPD2 in2 0 ctrl photodiode resp={resp}
XUP2 vdd in2 0 diodevdd_2kv
XDOWN2 vdd in2 0 diodevss_2kv
XUP3 vdd din2 0 diodevdd_2kv
XDOWN3 vdd din2 0 diodevss_2kv
COP2 outp2 0 20f
CON2 outn2 0 20f

.control

* Operating point and netlist for the collector-emitter check
op
set filetype=ascii
write op.raw
listing expand

* Ripple at 100 MHz
ac lin 1 100meg 100meg
let psrr_in = -db(v(outp1) - v(outn1))
let psrr_both = -db(v(outp2) - v(outn2))
echo "psrr_in_db = $&psrr_in"
echo "psrr_both_db = $&psrr_both"

* Photocurrent in place of the ripple
alter @vsup[acmag] = 0
alter @vctrl[acmag] = 1
ac dec 50 1meg 100g
let zt = db((v(outp2) - v(outn2)) / iph)
wrdata zt.dat zt

* Input-referred noise from 10 kHz to 2 GHz, read from the integrated plot that the analysis
* leaves current
noise v(outp2, outn2) vctrl dec 100 10k 2g
let in_rms = 1e9 * inoise_total * iph
echo "in_rms_na = $&in_rms"
.endc
.end
