* Behavioural photodiode after the macro model of the integrated CMOS optical receivers thesis
* (section 3.3, Modelling of p+/n- photodiodes)
*
* CTRL sets the optical power, 1 V for each mW, and resp turns it into photocurrent, which flows
* from K to A inside the diode as in a lit junction. cj stands for the junction. The control
* resistors take their first value in operating-point and transient analyses and their ac value
* in AC and noise analyses, as the resistors R0, R3 and R6 of the thesis do:
* - In operating-point and transient analyses the photocurrent flows through the diode D1 and V1,
*   and F1 copies it from K to A.
* - In AC and noise analyses R0 shorts D1 through V1, so the shot noise of D1, 2 q I at the
*   photocurrent of the operating point, reaches K through F1, and the AC photocurrent reaches K
*   through V0 and F0 instead.
* D1 has no capacitance, so that the whole photocurrent flows through it. The control resistors
* are noiseless, so that the shot noise of D1 is the model's only noise.
* A transient has no noise from this model: a bench adds a trnoise current source for the shot
* noise.

.subckt photodiode K A CTRL resp=0.5 cj=150f
CJ K A {cj}

* Operating-point and transient photocurrent, and the shot noise
GDC A nd CTRL A {resp * 1m}
R0 nd A 1T ac=10u noisy=0
D1 nd ns dshot
V1 ns A 0
F1 K A V1 1

* AC photocurrent
GAC A na CTRL A {resp * 1m}
R3 na A 10u ac=1T noisy=0
R6 na nb 1T ac=10u noisy=0
V0 nb A 0
F0 K A V0 1

.model dshot d is=1e-16 n=1 cjo=0 rs=0
.ends photodiode
