hbt_pair input offset

* Each side is diode-connected and fed the same collector current, 0.15 mA a unit as in the TIA.
* The base voltage difference is then the pair's input offset voltage.
.param iunit = 0.15m

X1 a1 b1 a1 b1 0 0 hbt_pair_u1
I1A 0 a1 {1 * iunit}
I1B 0 b1 {1 * iunit}

X2 a2 b2 a2 b2 0 0 hbt_pair_u2
I2A 0 a2 {2 * iunit}
I2B 0 b2 {2 * iunit}

X4 a4 b4 a4 b4 0 0 hbt_pair_u4
I4A 0 a4 {4 * iunit}
I4B 0 b4 {4 * iunit}

X4V a4v b4v a4v b4v 0 hbt_pair_u4_vss
I4VA 0 a4v {4 * iunit}
I4VB 0 b4v {4 * iunit}

.control
op
let vos_u1 = 1000 * (v(a1) - v(b1))
let vos_u2 = 1000 * (v(a2) - v(b2))
let vos_u4 = 1000 * (v(a4) - v(b4))
let vos_u4_vss = 1000 * (v(a4v) - v(b4v))
let vbe_u4 = v(a4)
echo "vos_u1_mv = $&vos_u1"
echo "vos_u2_mv = $&vos_u2"
echo "vos_u4_mv = $&vos_u4"
echo "vos_u4_vss_mv = $&vos_u4_vss"
echo "vbe_u4_v = $&vbe_u4"
.endc
.end
