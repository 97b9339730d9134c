rppd_array resistance

* Each array is driven with 10 mV from R1 to R2, with R2 and VSS on ground, so that its
* current stays far below every rating. The resistance is the drive over the current.
.param vtest = 10m

X500 a500 0 0 rppd_array_500
V500 a500 0 {vtest}

X3K a3k 0 0 rppd_array_3k
V3K a3k 0 {vtest}

X10K a10k 0 0 rppd_array_10k
V10K a10k 0 {vtest}

XLEAST aleast 0 0 rppd_array_least
VLEAST aleast 0 {vtest}

XTIA_RF atia_rf 0 0 rppd_array_tia_rf
VTIA_RF atia_rf 0 {vtest}

XTIA_RC atia_rc 0 0 rppd_array_tia_rc
VTIA_RC atia_rc 0 {vtest}

XTIA_RO atia_ro 0 0 rppd_array_tia_ro
VTIA_RO atia_ro 0 {vtest}

XTIA_RREF atia_rref 0 0 rppd_array_tia_rref
VTIA_RREF atia_rref 0 {vtest}

.control
op
let r500 = 10m / -i(v500)
let r3k = 10m / -i(v3k)
let r10k = 10m / -i(v10k)
let rleast = 10m / -i(vleast)
echo "r_500_ohm = $&r500"
echo "r_3k_ohm = $&r3k"
echo "r_10k_ohm = $&r10k"
echo "r_least_ohm = $&rleast"
foreach name tia_rf tia_rc tia_ro tia_rref
    let resistance = 10m / -i(v{$name})
    echo "r_{$name}_ohm = $&resistance"
end
.endc
.end
