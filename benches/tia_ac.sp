TIA AC response

* 1 V on CTRL stands for 1 mW, so the AC photocurrent is resp times 1 mA. The bandwidth is the
* first frequency past the peak where the transimpedance falls 3 dB below its 1 MHz value,
* interpolated in log frequency.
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

ac dec 50 1meg 100g
let zt = db((v(outp) - v(outn)) / iph)
let f = real(frequency)
let n = length(zt)
let zt1 = zt[0]

* Find the peak
let peak = 0
let k = 1
while k < n
  if zt[k] > zt[peak]
    let peak = k
  end
  let k = k + 1
end
let peaking = zt[peak] - zt1

* Find the first point past the peak 3 dB below the 1 MHz value
let target = zt1 - 3
let k = peak
let found = 0
while k < n
  if zt[k] < target
    let found = k
    break
  end
  let k = k + 1
end
if found > 0
  let below = found - 1
  let ratio = (target - zt[below]) / (zt[found] - zt[below])
  let bw = 1e-9 * f[below] * (f[found] / f[below]) ^ ratio
  echo "bw_ghz = $&bw"
else
  echo "tia_ac: the transimpedance stays within 3 dB of its 1 MHz value up to 100 GHz"
end
echo "zt_dbohm = $&zt1"
echo "peaking_db = $&peaking"

* Transimpedance in dBOhm for the user guide's plot
wrdata zt.dat zt
.endc
.end
