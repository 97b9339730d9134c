Photodiode shot noise, .noise and trnoise

.include $ROOT/models/photodiode.sp
.include $ROOT/models/noise_source.sp
.param shot_density = 0

* Fix the seed. trnoise's samples still change from run to run in ngspice 45, which seeds their
* Gaussian pool from the process id.
.option seed=1

* The photodiode at 40 uW, 20 uA, into a noiseless 1 Ohm load, and the shot noise for the transient
XPD k 0 ctrl photodiode resp=0.5
VCTRL ctrl 0 dc 0.04 ac 1
RL k 0 1 noisy=0
XSHOT k 0 noise_source density={shot_density}

.control

* Print 15 digits. At wrdata's default of 9 the steps of the record are off by up to 3e-4.
set numdgt=15

* Read the photocurrent and set the trnoise density to 2 q I
op
let iph = -v(k)
echo "iph = $&iph"
let shot = 2 * 1.602176634e-19 * iph
alterparam shot_density = $&shot
reset

* Density of the model alone at 1 MHz, as trnoise gives no .noise
noise v(k) vctrl lin 1 1meg 1meg
setplot noise1
let density = onoise_spectrum^2
echo "noise_density = $&density"

* Write a record of 2 us at 2 us / 65536, from the first step, so that it holds 65536 points
tran 30.517578125p 2u 30.517578125p
linearize v(k)
wrdata record.dat v(k)
.endc
.end
