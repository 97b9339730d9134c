TIA step response

* A 2 uA photocurrent step, small enough to keep the amplifier linear, with no noise source. The
* AC response is written beside it, so that scripts/step.tcl compares the step's height with the
* transimpedance at 1 MHz and its 10-90 % rise time with the bandwidth in the same run.
.include $ROOT/models/photodiode.sp
.param resp = 0.5
.param step = 2u
.param step_at = 100p
.csparam iph = {resp * 1m}
.csparam step_ua = {step * 1e6}
.csparam step_at_ps = {step_at * 1e12}

VSUP vdd 0 {vdd}
XDUT in din outp outn vdd 0 tia
XPD in 0 ctrl photodiode resp={resp}
VCTRL ctrl 0 dc 0 ac 1 pulse(0 {step / (resp * 1m)} {step_at} 1p 1p 10n 20n)
COP outp 0 20f
CON outn 0 20f

.control
echo "step_ua = $&step_ua"
echo "step_at_ps = $&step_at_ps"

* AC response at the ac bench's points
ac dec 50 1meg 100g
let zt = db((v(outp) - v(outn)) / iph)
wrdata zt.dat zt

* Step, with every node kept for the collector-emitter check
tran 0.5p 1.1n 0 0.5p
set filetype=ascii
write tran.raw
listing expand

* Differential output on an even grid
linearize
let vdiff = v(outp) - v(outn)
wrdata step.dat vdiff
.endc
.end
