TIA currents

* The current in every device of the TIA's cells at the operating point, photodiode dark, which
* scripts/drawn_currents.tcl holds against the currents that the cells were drawn for. The
* control block reads the devices by their names in the schematic. On the extracted netlist,
* scripts/extracted_currents.tcl keeps the circuit above .control and writes a probe for every
* device that it finds among the cells' devices by model and geometry.
.include $ROOT/models/photodiode.sp

VSUP vdd 0 {vdd}
XDUT in din outp outn vdd 0 tia
XPD in 0 ctrl photodiode
VCTRL ctrl 0 0
COP outp 0 20f
CON outn 0 20f

.control
op

* Collector current of each input unit
foreach unit xqa1 xqa2 xqa3 xqa4 xqb1 xqb2 xqb3 xqb4
  let current = @q.xdut.xq.{$unit}.qnpn13g2[ic]
  echo "current xq.$unit = $&current"
end

* Body current of each resistor segment
foreach segment xrfa.xr1 xrfa.xr2 xrfa.xr3 xrfd.xr1 xrfd.xr2 xrfd.xr3 xrca.xr1 xrca.xr2 xrcd.xr1 xrcd.xr2 xroa.xr1 xrod.xr1 xrr.xr1 xrr.xr2 xrr.xr3 xrr.xr4 xrr.xr5 xrr.xr6 xrr.xr7
  let current = @n.xdut.{$segment}.nr1[ibody]
  echo "current $segment = $&current"
end

* Drain current of each mirror device
foreach device xma.xmr xma.xm1 xma.xm2
  let current = @n.xdut.{$device}.nsg13_hv_pmos[ids]
  echo "current $device = $&current"
end
foreach device xmb.xmr xmb.xm1
  let current = @n.xdut.{$device}.nsg13_hv_nmos[ids]
  echo "current $device = $&current"
end
.endc
.end
