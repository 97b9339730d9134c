cmim_array capacitance

* Each array is driven at 1 MHz on one plate, with the other plate held at ground through
* a zero-volt source. The current in that source gives the capacitance between the plates,
* and the rest of the drive current the driven plate's capacitance to the substrate. Each
* array is driven twice, once on each plate.

X50FP p50fp m50fp cmim_array_50f
VD50FP p50fp 0 dc 0 ac 1
VG50FP m50fp 0 0
X50FM p50fm m50fm cmim_array_50f
VG50FM p50fm 0 0
VD50FM m50fm 0 dc 0 ac 1

X150FP p150fp m150fp cmim_array_150f
VD150FP p150fp 0 dc 0 ac 1
VG150FP m150fp 0 0
X150FM p150fm m150fm cmim_array_150f
VG150FM p150fm 0 0
VD150FM m150fm 0 dc 0 ac 1

X150F_RINGP p150f_ringp m150f_ringp cmim_array_150f_ring
VD150F_RINGP p150f_ringp 0 dc 0 ac 1
VG150F_RINGP m150f_ringp 0 0
X150F_RINGM p150f_ringm m150f_ringm cmim_array_150f_ring
VG150F_RINGM p150f_ringm 0 0
VD150F_RINGM m150f_ringm 0 dc 0 ac 1

X400FP p400fp m400fp cmim_array_400f
VD400FP p400fp 0 dc 0 ac 1
VG400FP m400fp 0 0
X400FM p400fm m400fm cmim_array_400f
VG400FM p400fm 0 0
VD400FM m400fm 0 dc 0 ac 1

XLEASTP pleastp mleastp cmim_array_least
VDLEASTP pleastp 0 dc 0 ac 1
VGLEASTP mleastp 0 0
XLEASTM pleastm mleastm cmim_array_least
VGLEASTM pleastm 0 0
VDLEASTM mleastm 0 dc 0 ac 1

XTIA_CDP ptia_cdp mtia_cdp cmim_array_tia_cd
VDTIA_CDP ptia_cdp 0 dc 0 ac 1
VGTIA_CDP mtia_cdp 0 0
XTIA_CDM ptia_cdm mtia_cdm cmim_array_tia_cd
VGTIA_CDM ptia_cdm 0 0
VDTIA_CDM mtia_cdm 0 dc 0 ac 1

.control
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
foreach size 50f 150f 150f_ring 400f least tia_cd
    let plates = 1e15 * abs(imag(i(vg{$size}p))) / omega
    let plus = 1e15 * abs(imag(i(vd{$size}p))) / omega - plates
    let minus = 1e15 * abs(imag(i(vd{$size}m))) / omega - 1e15 * abs(imag(i(vg{$size}m))) / omega
    echo "c_{$size}_ff = $&plates"
    echo "c_plus_sub_{$size}_ff = $&plus"
    echo "c_minus_sub_{$size}_ff = $&minus"
end
.endc
.end
