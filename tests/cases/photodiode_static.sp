* The photodiode at 40 uW, 20 uA with the default responsivity, into a noiseless 1 Ohm load
XPD k 0 ctrl photodiode
VCTRL ctrl 0 dc 0.04 ac 1
RL k 0 1 noisy=0
