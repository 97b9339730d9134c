TIA operating point

* scripts/vce_max.tcl reads op.raw and the expanded listing after the run
.include $ROOT/models/photodiode.sp

VSUP vdd 0 {vdd}
XDUT in din outp outn vdd 0 tia
XPD in 0 ctrl photodiode
VCTRL ctrl 0 0
COP outp 0 20f
CON outn 0 20f

* Copy the bias mirror's output device
* An extracted netlist renumbers the devices inside XDUT, so the saturation voltage is read from
* this copy of XM1 of hv_mirror_tia_bias instead. Its gate and drain follow the labelled nets NREF
* and PREF through VCVSs, which load nothing, and an unlabelled net leaves the op unsolved.
EGATE replica_gate 0 xdut.nref 0 1
EDRAIN replica_drain 0 xdut.pref 0 1
XREPLICA replica_drain replica_gate 0 0 sg13_hv_nmos w=16u l=0.5u ng=4 m=1

.control
op

* Supply current, and the bias nmos's drain-source voltage above saturation
let idd = -1000 * i(vsup)
let headroom = v(xdut.pref) - @n.xreplica.nsg13_hv_nmos[vdss]
echo "idd_ma = $&idd"
echo "headroom_v = $&headroom"

* Read the bias mirror's output current from the replica
let reference = 1e6 * @n.xreplica.nsg13_hv_nmos[ids]
echo "reference_ua = $&reference"
print v(in) v(outp) v(outn)

* Operating point and netlist for the collector-emitter check
set filetype=ascii
write op.raw
listing expand
.endc
.end
