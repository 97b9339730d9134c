* A photodiode model without its junction capacitance
.subckt photodiode K A CTRL resp=0.5
CJ K A 150f
.ends photodiode
