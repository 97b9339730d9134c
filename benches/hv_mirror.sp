hv_mirror current ratio

* Each mirror takes its drawn current at IREF. Every output is held at the voltage of its
* reference's drain through a 0 V source, so that the output and reference units see the
* same drain-source voltage and the output current over the reference is the unit ratio.
* The nmos bulk is VSS and the pmos bulk VDD. A copy of each output held at half the supply
* shows the error that a different drain-source voltage brings.

VSUP sup 0 {vdd}

XN1 rn1 0 on1 0 hv_mirror_n1
IN1 sup rn1 50u
EN1 hn1 0 rn1 0 1
VN1 hn1 on1 0

XN4 rn4 0 on4 0 hv_mirror_n4
IN4 sup rn4 20u
EN4 hn4 0 rn4 0 1
VN4 hn4 on4 0

XN22 rn22 0 on22a on22b 0 hv_mirror_n22
IN22 sup rn22 100u
EN22 hn22 0 rn22 0 1
VN22A hn22 on22a 0
VN22B hn22 on22b 0

XP1 rp1 sup op1 sup hv_mirror_p1
IP1 rp1 0 10u
EP1 hp1 0 rp1 0 1
VP1 op1 hp1 0

XP33 rp33 sup op33a op33b sup hv_mirror_p33
IP33 rp33 0 50u
EP33 hp33 0 rp33 0 1
VP33A op33a hp33 0
VP33B op33b hp33 0

XP22 rp22 sup op22a op22b sup hv_mirror_p22
IP22 rp22 0 100u
EP22 hp22 0 rp22 0 1
VP22A op22a hp22 0
VP22B op22b hp22 0

XTA rta sup ota1 ota2 sup hv_mirror_tia_assist
ITA rta 0 50u
ETA hta 0 rta 0 1
VTA1 ota1 hta 0
VTA2 ota2 hta 0

XTB rtb 0 otb 0 hv_mirror_tia_bias
ITB sup rtb 50u
ETB htb 0 rtb 0 1
VTB htb otb 0

.control
op
let half = v(sup) / 2
let ratio_n1 = i(vn1) / 50u
let ratio_n4 = i(vn4) / 20u
let ratio_n22a = i(vn22a) / 100u
let ratio_n22b = i(vn22b) / 100u
let ratio_p1 = i(vp1) / 10u
let ratio_p33a = i(vp33a) / 50u
let ratio_p33b = i(vp33b) / 50u
let ratio_p22a = i(vp22a) / 100u
let ratio_p22b = i(vp22b) / 100u
let vgs_n1 = v(rn1)
let vgs_p33 = v(sup) - v(rp33)
let gain_n1 = half / v(rn1)
let gain_n4 = half / v(rn4)
let gain_n22 = half / v(rn22)
let gain_p1 = half / v(rp1)
let gain_p33 = half / v(rp33)
let gain_p22 = half / v(rp22)
let ratio_ta1 = i(vta1) / 50u
let ratio_ta2 = i(vta2) / 50u
let ratio_tb = i(vtb) / 50u
echo "ratio_tia_assist_out1 = $&ratio_ta1"
echo "ratio_tia_assist_out2 = $&ratio_ta2"
echo "ratio_tia_bias_out1 = $&ratio_tb"
echo "ratio_n1_out1 = $&ratio_n1"
echo "ratio_n4_out1 = $&ratio_n4"
echo "ratio_n22_out1 = $&ratio_n22a"
echo "ratio_n22_out2 = $&ratio_n22b"
echo "ratio_p1_out1 = $&ratio_p1"
echo "ratio_p33_out1 = $&ratio_p33a"
echo "ratio_p33_out2 = $&ratio_p33b"
echo "ratio_p22_out1 = $&ratio_p22a"
echo "ratio_p22_out2 = $&ratio_p22b"
echo "vgs_n1_v = $&vgs_n1"
echo "vgs_p33_v = $&vgs_p33"

* Outputs at half the supply
alter en1 gain = $&gain_n1
alter en4 gain = $&gain_n4
alter en22 gain = $&gain_n22
alter ep1 gain = $&gain_p1
alter ep33 gain = $&gain_p33
alter ep22 gain = $&gain_p22
op
let ratio_n1 = i(vn1) / 50u
let ratio_n4 = i(vn4) / 20u
let ratio_n22a = i(vn22a) / 100u
let ratio_p1 = i(vp1) / 10u
let ratio_p33a = i(vp33a) / 50u
let ratio_p22a = i(vp22a) / 100u
let out_n1 = v(on1)
let out_p33 = v(op33a)
echo "ratio_n1_half_out1 = $&ratio_n1"
echo "ratio_n4_half_out1 = $&ratio_n4"
echo "ratio_n22_half_out1 = $&ratio_n22a"
echo "ratio_p1_half_out1 = $&ratio_p1"
echo "ratio_p33_half_out1 = $&ratio_p33a"
echo "ratio_p22_half_out1 = $&ratio_p22a"
echo "out_n1_half_v = $&out_n1"
echo "out_p33_half_v = $&out_p33"
.endc
.end
