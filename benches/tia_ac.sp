TIA AC response

* 1 V on CTRL stands for 1 mW, so the AC photocurrent is resp times 1 mA. scripts/response.tcl
* reads the transimpedance in dBOhm from zt.dat and prints zt_dbohm, peaking_db and bw_ghz.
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

* Transimpedance in dBOhm
ac dec 50 1meg 100g
let zt = db((v(outp) - v(outn)) / iph)
wrdata zt.dat zt
.endc
.end
