TIA
===

The TIA is a pseudo-differential shunt-feedback transimpedance amplifier for a 150 fF photodiode
on a 1.5 V supply, after circuit f of the integrated CMOS optical receivers thesis (section 4.5,
Study of simple receivers). Each side is one common-emitter stage of four npn13G2 units with an
rppd load from VDD and an rppd feedback resistor from collector to base, and an rppd resistor of
150 Ohm leads from the collector to the output. The active side faces the
photodiode at IN. The dummy side has its input, DIN, loaded with a MIM capacitor instead, sized so
that DIN carries with its wiring what IN carries with the 150 fF photodiode. A disturbance on the
supply then reaches both outputs alike and cancels in v(OUTP) - v(OUTN).

A pmos mirror adds a fixed current to each collector, so the load resistor carries less than the
collector current and can be larger for the same headroom. Its reference comes from an nmos
mirror whose own reference is an rppd resistor from VDD. The reference's noise and drift reach
both sides alike and cancel at the outputs. The pmos mirror's two outputs are separate devices,
so their noise does not cancel, but it is small (see Noise in a transient).

The schematic ``blocks/tia/tia.spice`` is also the LVS schematic of the layout, which
``blocks/tia/tia.tcl`` places from the built cells. Every row of the specification is held on the
layout's extracted netlist, with the R and C of its wiring.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - IN
     - input
     - Active input, to the photodiode cathode
   * - DIN
     - input
     - Dummy input, which carries the dummy capacitor inside. It must be loaded exactly like IN
       outside: the same pad, ESD devices and wiring, or nothing where IN has nothing but the
       photodiode.
   * - OUTP
     - output
     - Output of the active side
   * - OUTN
     - output
     - Output of the dummy side
   * - VDD
     - supply
     - 1.425 V to 1.575 V
   * - VSS
     - supply
     - Ground and substrate

Both outputs sit near one VBE, 0.80 V at typical, because the feedback resistor carries only base
current at DC and the output resistor none. The benches load each output with 20 fF, which stands
for the input of the next stage, and leave DIN open. They keep the photodiode dark, so every row
holds for a dark photodiode. A steady photocurrent lowers the bandwidth and the supply rejection,
because it raises CA by its product with the feedback resistor while CD stays where it is. The
active side's units then carry less current and their gm falls, and the two sides no longer
match. At the worst corner the bandwidth falls below the specification's 2.0 GHz at a steady
photocurrent well within the 0.3 mA that the feedback wiring is drawn for. IN leaves the block at
its left edge and DIN at its right edge, each on Metal3 level with its side's base track, so that
a pad at either edge meets the same lead.

Circuit
-------

Every device comes from a primitive cell that ``make`` draws from ``blocks/tia/cells.tcl`` at the
sizes of ``blocks/tia/sizes.tcl``. ``tia.spice`` includes the cells' netlists from
``build/netlist`` and holds no other element. The test ``tia-cells`` checks this, and ``tia-sizes``
checks that every built cell carries the sizes file's options.

.. include:: tia_cells.rst

The table is generated from the sizes file by ``make tia-cells``, which ``make sizes`` runs after
writing the sizes, and the test ``tia_cells-committed`` holds it equal to the generator's output.
The last column is each cell's ``-current`` option, the current that its straps and vias are sized
for against the ratings of the process specification. For a mirror, the outputs are drawn for
their ratio times the reference current.

At typical the cells have the values below.

.. list-table::
   :header-rows: 1

   * - Instance
     - Value at typical
   * - XRFA, XRFD
     - 3062 Ohm
   * - XRCA, XRCD
     - 1543 Ohm
   * - XROA, XROD
     - 150.0 Ohm
   * - XRR
     - 14417 Ohm
   * - XMB
     - 48.5 uA
   * - XMA
     - 145.5 uA each output
   * - XCD
     - 147.3 fF

The resistances are the extracted values of ``make characterise`` of 2026-12-21 on commit eab4bfa,
and the capacitance that of the same target on commit bb7ba62, with the plates' fringe that the
cell's own extraction adds to the 145.5 fF of its nine MIM units. The bias current is the op bench's
on the schematic at typical in ``make tia-schematic`` of the same commit, and each assist output is
three times it, the ratio that ``make characterise`` measured on the extracted mirror. The same
cells are part of ``signoff/primitives.toml``, so each one is held to DRC, LVS and extraction on its
own, and the pair to the ring check and the wire check of ``make check``.

Each input unit is its own instance, because units written with ``m`` share one mismatch draw, and
the dummy units have their collector, base and emitter on VSS.

Sizing
------

``scripts/size_tia.tcl`` (tclsh) chooses the sizes from the targets in the Makefile's
``TIA_TARGETS``, and ``make sizes`` writes ``blocks/tia/sizes.tcl`` from them. The targets are the
transimpedance at typical, the collector current and assist current of a side, the bias reference
current, the supply, the photodiode's capacitance, the load, the output resistor, and the wiring
capacitance to VSS that DIN carries above IN after extraction.

.. code-block:: text

   -zt 69.3 -ic 0.6 -assist 0.15 -reference 0.05 -vdd 1.5 -cin 150 -cload 20 -rout 150 -cwiring 4.42

The script works from hand values of one npn13G2 unit at 0.15 mA (VBE 0.798 V, beta 797, cbe
3.86 fF, cbc with cbep 1.27 fF, cbcp 1.19 fF, from ngspice's operating point of the kit's VBIC
model) and of the mirrors at 50 uA. In order, it:

#. sets the collector at VBE plus the base current through RF, and RC to carry the collector
   current less the assist current from the rest of the supply,
#. solves RF for the target transimpedance from the nodal solution of one side with gm, rpi, RF
   and RC,
#. sets the reference resistor to carry the reference current at the bias nmos's VGS,
#. turns each resistance into the rppd segments of its width that come nearest, on the 0.01 um
   grid, the output resistor into one segment 2 um wide,
#. sizes the dummy capacitor's 3 by 3 cap_cmim units for the photodiode's capacitance less the
   wiring difference, from the kit model's 1.5 fF/um2 and 0.04 fF/um at typical, on the same grid
   (see Dummy input below),
#. predicts the bandwidth from the two-node model of a side (input and output capacitance with
   Cmu across RF), the noise from the current noise of RF and the base and the voltage noise of
   the collector, base resistance, load and assist, and the supply current.

Every ``-current`` option of a cell is the typical current times 1.5. The feedback resistor
carries the base current instead, which is largest where beta is least, so its option is the
collector current over the least beta of a unit, 317 at the worst corner, times 1.5. The output
resistor carries no DC current into the benches' 20 fF, and it is drawn for the same current, the
input current of a next stage like the TIA's own input. ``make
crossings`` holds the current simulated in every device against these options at every corner and
crossing (see Crossings below).

The script refuses a target whose RF would still meet 66 dBOhm at half its value, because the
planted fault that halves the feedback resistor must then fail the transimpedance row. With the
targets above, RF halved gives 63.14 dBOhm, and the bound lies at about 72.1 dBOhm (RF of about
4.2 kOhm). It also refuses a target below 66 dBOhm, a unit current that the pair is not rated for
with the margin, an assist current that is not below the collector current or not a whole multiple
of the reference current, a collector with no headroom, a resistor that would need segments
under 0.5 um, which sets the least output resistor at about 100 Ohm, and a dummy capacitor whose
units would fall outside the 2 to 30 um that cmim_array draws. The tests ``size_tia-*`` hold
one set of sizes against a hand calculation written in the test, and try each refusal just past
its bound.

The predictions for these targets stand beside the simulated schematic at typical below. The
simulated figures are those of ``make tia-schematic`` of 2026-12-21 on commit eab4bfa. The
two-node model leaves out the output resistor, whose pole with the 20 fF load lies near 50 GHz.

.. list-table::
   :header-rows: 1

   * - Figure
     - Predicted
     - Simulated
   * - Transimpedance (dBOhm)
     - 69.31
     - 69.22
   * - Bandwidth (GHz)
     - 4.82
     - 4.33
   * - Noise (nA rms)
     - 171
     - 179.4
   * - Supply current (mA)
     - 1.301
     - 1.289
   * - Bias headroom (V)
     - 0.415
     - 0.422

The two-node model gives 11 % more bandwidth than the simulation. Its lumped capacitances were
taken at the operating point, and where the difference comes from was not studied.

The target was 69.5 dBOhm until commit 1d8524d, with feedback segments 3.79 um long (3131 Ohm).
It was lowered to win back bandwidth after extraction (see Collector capacitance below). The
figures that this guide gives from runs on earlier commits are of that sizing, whose least
transimpedance stood 0.19 dB higher and whose bandwidth at the worst corner 2 % lower (68.87
against 68.68 dBOhm and 2.96 against 3.01 GHz, the second and third rows of the table under
Collector capacitance).

Floorplan
---------

The layout is placed from the built GDS of the cells above and draws no device of its own. It has
three bands between a VDD rail along the top and a VSS rail along the bottom, and side D is the
mirror image of side A about the pair's centre line.

.. list-table::
   :header-rows: 1

   * - Band
     - Cells, left to right
   * - Top
     - XRCA, the assist mirror XMA centred on the pair, XRCD
   * - Middle
     - The pair XQ with its own ring
   * - Bottom
     - XRFA above XROA, the reference resistor XRR, the bias mirror XMB, the dummy input's
       capacitor XCD, XRFD above XROD

Each side's loop stands in one column at its end of the pair. A Metal4 riser carries the collector
(CA, CD) from the end of the pair's collector track up to the load resistor's pin and the assist
mirror's output track, and down to the feedback and output resistors. The feedback resistor's other
pin meets the pair's base track through a short Metal4 stub. IN leaves on Metal3 at the left edge,
level with side A's base track, and DIN at the right edge, level with side D's, so that each input's
lead is the mirror image of the other's. DIN also runs on Metal4 from side D's stub to the capacitor
and reaches its top plate through TopMetal1. The outputs leave the output resistors downward on
Metal3 and cross the VSS rail, which is Metal2, to the bottom edge, at least 8 um from either input.

The bias mirror's output (PREF) rises on Metal4 across the middle of the pair to the gate strap of
the assist mirror, and the reference resistor takes its supply on Metal4 from the assist mirror's
source feed the same way. Both cross the tracks of sides A and D alike. The pair's emitter return
leaves both ends of its Metal2 spine and drops on Metal2 to the VSS rail. The pair's ring is tied
to it along both outer sides, because inside the cell the ring reaches the spine through one cut.
The feedback and output resistors' rings are tied to the same drop, and the load resistors' rings
to the top side of the pair's ring. The bias mirror's source track and ring and the reference
resistor's ring drop to the VSS rail on Metal3 between the two cells, and the capacitor's Metal5
bottom plate is tied to the rail through a stack of vias at three points. The assist mirror's ring
is its NWell and is tied to the VDD rail along its upper side, and its source track is fed from
both ends.

Every wire is sized for the current that it carries at the highest-current crossing of ``make
crossings`` (ff, bcs, 1.575 V, 85 C), where the schematic draws 1.70 mA. There a unit of the pair
carries 0.196 mA, each load resistor 0.586 mA, each assist output 0.197 mA and the reference 0.066
mA (``signoff sim`` of the op and currents benches of ``benches/crossings.toml`` at that crossing,
2026-12-21, on the schematic of commit bf39a54). The VDD rail is Metal3 and the VSS rail Metal2,
each 1.5 um wide and rated 3 mA by section 2.15 of the process specification. Each rail is labelled
at both ends, so that it can be reached from the left and the right. ``blocks/tia/tia.tcl`` draws
every wire with ``finrx::wire``, which stops the build where a wire is narrower than its current
needs, and every via row with ``finrx::cuts``, which draws as many cuts as the current needs.

Layout
------

.. figure:: pictures/tia.png

   The TIA as built by ``make``, 61.80 by 35.49 um, drawn by ``make pictures``. Side A with IN is
   on the left and side D with DIN on the right, the VDD rail along the top and the VSS rail along
   the bottom.

``make`` draws the layout in the second Magic session, with the parents, so that every cell is
read from its built GDS. The script writes ``build/netlist/tia.spice`` from the instances that it
places, and the test ``tia-layout-netlist`` holds its instances and ports equal to those of
``blocks/tia/tia.spice``. The tests ``tia_layout-*`` draw the block with a collector current at
the rating of the pair's 0.46 um track and just past it, and a supply current just past the
rails' 3 mA, and the last two stop the drawing. ``signoff/tia.toml`` extracts the layout with
``parasitics = "rc"``, and every bench of the specification runs on the extracted netlist at the
three corners. Magic extracts no resistance in the wires to an npn13G2, so the pair's own tracks
carry their capacitance only.

``make check`` reads the TIA as a parent. It finds 33 rppd resistors, and each lies under pSD and
EXTBlock. The pair is placed unturned, and its drawn order is checked on the built cell itself.
``make ring-check`` reads the whole block and finds the ring on VSS closed around all ten npn13G2
cells, on a raster of 193 by 83 (16019 cells).

.. list-table:: Area of each part against the plan's budget, from the GDS of commit bb7ba62
   :header-rows: 1

   * - Part
     - Cells
     - Area (um2)
     - Budget (um2)
   * - Pair with its ring
     - hbt_pair_tia
     - 477.8
     - 1150
   * - Resistors
     - two each of rppd_array_tia_rf, _rc and _ro, and rppd_array_tia_rref
     - 271.3
     - 600
   * - Capacitor
     - cmim_array_tia_cd
     - 146.2
     - 410
   * - Mirrors
     - hv_mirror_tia_assist (416.2) and hv_mirror_tia_bias (130.8)
     - 547.1
     - 500
   * - Wiring and spacing
     -
     - 751.0
     - 1000
   * - Block
     -
     - 2193.3
     - 3660

Each area is the cell's bounding box. The mirrors exceed their share by 47 um2 because the assist
mirror's buses are drawn 1 um apart (see below), and the block stays within the 2500 um2 that the
project aims at.

Collector capacitance
~~~~~~~~~~~~~~~~~~~~~

The first layout placed the assist mirror as the primitive draws it by default, its buses 0.22 um
apart. Its output buses then ran 36 um side by side with each other and with the VDD bus, and in
the first ``signoff run signoff/tia.toml`` on the layout, on the working tree of 2026-12-21
before commit 784b34e, the bandwidth was 3.54, 2.75 and 4.70 GHz and the peaking 1.11, 0.82 and
1.41 dB at typical, worst and best. Four changes followed, each built on the one before and each
run with ``signoff run signoff/tia.toml`` on 2026-12-21. The middle two were run on their
changes applied to commit 85dad26, which lacks only the emitter return's fixed width of commit
5dd7656.

.. list-table:: The changes, at the worst corner after extraction
   :header-rows: 1

   * - Change
     - Bandwidth (GHz)
     - Noise (nA)
     - Least transimpedance (dBOhm)
     - Area (um2)
   * - Assist mirror's buses 1 um apart (``-bus_space 1.0``), commit 5dd7656
     - 2.87
     - 207.3
     - 68.87
     - 2198.2
   * - Assist mirror's sources on the outer strips of each unit (``-outer source``)
     - 2.96
     - 207.7
     - 68.87
     - 2198.2
   * - Target of 69.3 dBOhm instead of 69.5 dBOhm
     - 3.01
     - 209.3
     - 68.68
     - 2198.2
   * - Pair's tracks 1.6 um apart (``-track_gap 1.6``), commit eab4bfa
     - 3.03
     - 208.7
     - 68.68
     - 2206.3

With the buses 1 um apart each collector still carried about 27 fF of extracted wiring, summed
from the extracted netlist of the run of commit 4207e93. In one-off C-only extractions of the
block with one cell deleted at a time (2026-12-21, not committed), 14.6 fF of CA's came from the
assist mirror (8.1 fF of it to VDD and its ring, 4.6 fF to CD), 7.9 fF from the pair (3.3 fF to
CD along the side-by-side collector tracks), 1.7 fF from the resistor arrays and 3.4 fF from the
block's own wiring. With drains on the outer strips, each unit of the mirror put a drain of one
output against a drain of the other across the 0.21 um gap between units. Turned round, the
units face each other with sources, and in the same one-off extractions CA falls to 22.3 fF with
5.1 fF to CD. The wider track gap brings CA to CD down to 4.1 fF and IN to DIN from 3.2 fF to
2.6 fF. The buses 2 um apart, extracted in the mirror alone, moved CA by 0.25 fF only, because
the longer drain drops add capacitance to the ring. With the collectors' whole wiring capacitance
taken out of the extracted netlist of commit 5dd7656, a one-off run gave 3.09 GHz at the worst
corner, so the lower target was needed as well. It costs 0.19 dB of the least transimpedance,
68.87 against 68.68 dBOhm in the table above.

Faults of the layout
~~~~~~~~~~~~~~~~~~~~

Two faults of ``signoff/tia.toml`` are planted in the layout. ``shorted_input`` adds one Via2 cut
where IN crosses the emitter return at the left edge, and lvs fails ("the ports IN and VSS are
shorted"). ``half_feedback`` draws both feedback arrays with segments 1.71 um long instead of
3.70 um, in the layout and, through the built cell's netlist, in the reference netlist alike.
LVS still matches, and the transimpedance row fails on the extracted netlist.

.. list-table:: Transimpedance under half_feedback, ``signoff run signoff/tia.toml`` of 2026-12-21 on commit eab4bfa
   :header-rows: 1

   * - Corner
     - Transimpedance (dBOhm)
     - Bandwidth (GHz)
   * - typical
     - 63.43
     - 5.89
   * - worst
     - 63.96
     - 4.62
   * - best
     - 62.85
     - 7.75

Benches
-------

Each bench places the photodiode model ``models/photodiode.sp`` at IN with its anode on VSS and
20 fF on each output. The model follows the macro model of the integrated CMOS optical receivers
thesis (section 3.3, Modelling of p+/n- photodiodes).

.. list-table::
   :header-rows: 1

   * - Pin or parameter
     - Meaning
     - Default
   * - K
     - Cathode, to IN
     -
   * - A
     - Anode, to VSS
     -
   * - CTRL
     - Optical power, 1 V for each mW
     -
   * - resp
     - Responsivity
     - 0.5 A/W
   * - cj
     - Junction capacitance
     - 150 fF

In the operating point and in transients the photocurrent flows through a diode with no
capacitance, and a current-controlled source copies it from K to A. In AC and noise analyses a
resistor whose ac value is 10 uOhm shorts that diode, so its shot noise, 2qI at the operating
point's photocurrent, reaches K, and a second path carries the AC photocurrent. A transient carries
no noise from the model, so a bench that needs the shot noise in a transient adds a white noise
source, ``noise_source`` of ``models/noise_source.sp``, across the photodiode. Its density is
2qI at the operating point's photocurrent, set from the control script with ``alterparam``, and
its trnoise samples, NT apart, have the rms amplitude sqrt(density / (2 NT)), sqrt(q I / NT) for
shot noise.

.. list-table::
   :header-rows: 1

   * - Bench
     - Deck
     - Figures
   * - op
     - benches/tia_op.sp
     - idd_ma, headroom_v, vce_max_v
   * - ac
     - benches/tia_ac.sp
     - zt_dbohm, bw_ghz, peaking_db, vce_max_v
   * - noise
     - benches/tia_noise.sp
     - in_rms_na, in_rms_zt1_na, vce_max_v
   * - step
     - benches/tia_step.sp
     - zt_step_dbohm, rise_ps, bw_rise_ghz and their differences from the AC response, vce_max_v
   * - trnoise
     - benches/tia_trnoise.sp, the template of ``scripts/trnoise_bench.tcl``
     - tran_in_na, noise_in_na, noise_same_in_na and their difference, omitted_hbt_pct,
       omitted_wire_pct, vce_max_v
   * - offset
     - benches/tia_offset.sp
     - vos_mv, vce_max_v
   * - psrr
     - benches/tia_psrr.sp
     - psrr_db, psrr_single_db, vce_max_v
   * - sparam
     - benches/tia_sparam.sp
     - rollett_k_min, rollett_k_min_ghz, bias_shift_mv, vce_max_v
   * - currents
     - benches/tia_currents.sp
     - drawn_share_max and one share a cell, through scripts/extracted_currents.tcl, which writes
       the probes; run by ``make crossings`` only

The transimpedance is v(OUTP) - v(OUTN) over the photocurrent at 1 MHz, with an AC of 1 V on CTRL.
The bandwidth is the first frequency above 1 MHz at which the response falls 3 dB below its 1 MHz
value, interpolated in log frequency between the points of a sweep at 50 points a decade. The
band ends there even if a later resonance rises above the line again, so a late peak cannot hide
a hole in the band. The peaking is the largest rise above the 1 MHz value over the whole sweep.
The ac bench writes the transimpedance in dBOhm to ``zt.dat``, and ``scripts/response.tcl`` reads
the three figures from it, so that the step bench reads its own AC response with the same code.
It also prints the transimpedance at 100 MHz as ``zt_100mhz_dbohm``. The tests ``response-*``
hold the figures against a one-pole response by hand, take the higher of two unequal peaks in
both orders, and fail on a response that does not start at 1 MHz, never falls 3 dB, or cannot be
read. The test ``response-hole`` reads ``tests/cases/response_hole.dat``, a response that falls
3 dB below its 1 MHz value at 17.3 GHz, rises to 2.8 dB above it near 40 GHz and falls again past
46 GHz. Its band ends at 17.30 GHz. The rule used before, which searched from the peak on, gave
46.5 GHz for it.

The kit's npn13G2 model includes self-heating. For one unit its thermal resistance is 11.4 kK/W
and its thermal capacitance 0.43 pJ/K (``sg13g2_hbt_mod.lib``, Nx = 1), which puts the thermal
corner near 33 MHz. Below that corner the junction temperature follows the signal, so a stage at
a high current density can rise by a fraction of a dB between 1 MHz and 300 MHz. Each unit of the
TIA dissipates about 0.12 mW, and the rise is small. In the ``signoff run signoff/tia.toml`` of
the ``.ci/run`` of commit a53947b (2026-12-21), the transimpedance was as below. With the
100 MHz value as the reference instead of the 1 MHz one, the bandwidth read from the same
``zt.dat`` falls by 0.002 to 0.003 GHz, so the 1 MHz reference does not move it by more than
0.1 %. That reading was a one-off tclsh run of the same first-crossing rule on those files, and no
bench prints it.

.. list-table:: Transimpedance at 1 MHz and 100 MHz on the schematic
   :header-rows: 1

   * - Corner
     - 1 MHz (dBOhm)
     - 100 MHz (dBOhm)
     - Bandwidth (GHz)
     - Bandwidth from the 100 MHz value (GHz)
   * - typical
     - 69.420
     - 69.424
     - 4.259
     - 4.257
   * - worst
     - 70.095
     - 70.098
     - 3.270
     - 3.268
   * - best
     - 68.667
     - 68.673
     - 5.720
     - 5.717

The bandwidths by the first crossing are the ones that the earlier script, run once from commit
2e8882f on the same ``zt.dat`` files, gives, because the schematic's response falls without a
hole.

The noise row's figure, ``in_rms_na``, is the input-referred noise current with the photodiode
dark. It is the square root of the integral from 10 kHz to 2 GHz of the density of v(OUTP) -
v(OUTN) over the squared magnitude of the transimpedance at each frequency, at 100 points a
decade. ngspice refers the output noise to the AC source on CTRL through the gain at each
frequency, and the bench turns volts on CTRL into amperes of photocurrent with the responsivity.
The bench also prints ``in_rms_zt1_na``, the integrated output noise over the 1 MHz
transimpedance, which was the noise row's figure before. It reads low once the response falls
before 2 GHz. The stretch row ``noise_over_zt1`` of ``signoff/tia.toml`` records it and gates
nothing. The test ``tia_noise-hand`` runs the bench at the worst corner and integrates the
written output density over the written transimpedance by the trapezoid rule. The two methods
agreed within 0.1 % (201.33 nA from the bench, 201.18 nA by hand, in ``make own-tests`` of
2026-12-21 on the tree of commit d30e134), and the older figure, 197.91 nA, lies 1.7 % below.

The op bench's ``headroom_v`` is the drain-source voltage of the bias nmos that feeds the pmos
mirror's reference, less its saturation voltage (PSP's vdss). It is read from the nets NREF and
PREF, which the layout's top cell labels, so it runs on the extracted TIA as well.

Step response
~~~~~~~~~~~~~

The step bench raises the photocurrent by 2 uA at 100 ps with a 1 ps edge, and runs the transient
for 1.1 ns at steps of 0.5 ps with no noise source. In the same run it writes the AC response at
the ac bench's points. ``scripts/response.tcl`` takes the level before the step as the mean before
100 ps and the level after it as the mean of the last fifth of the record, and finds the 10 % and
90 % crossings by linear interpolation. It prints the step's height over its current as
``zt_step_dbohm``, the rise time as ``rise_ps`` and 0.35 over the rise time as ``bw_rise_ghz``.
The row ``crosscheck_zt`` of ``signoff/tia.toml`` holds the height within 0.5 dB of the AC
transimpedance at 1 MHz, and ``crosscheck_bw`` holds 0.35 over the rise time within 15 % of the
bandwidth, at every corner. Like ``bias_headroom`` they are stretch rows held by goals.

.. list-table:: Step against AC response, ``signoff run signoff/tia.toml --release`` (extracted) and ``make tia-schematic`` (schematic) of 2026-12-21 on commit d5e5a49
   :header-rows: 1

   * - Corner
     - Netlist
     - Step height (dBOhm)
     - Difference (dB)
     - Rise time (ps)
     - 0.35 / rise time (GHz)
     - Bandwidth (GHz)
     - Difference
   * - typical
     - schematic
     - 69.226
     - +0.003
     - 79.0
     - 4.431
     - 4.330
     - +2.3 %
   * - typical
     - extracted
     - 69.421
     - +0.003
     - 86.4
     - 4.049
     - 3.920
     - +3.3 %
   * - worst
     - schematic
     - 69.896
     - +0.001
     - 103.0
     - 3.399
     - 3.326
     - +2.2 %
   * - worst
     - extracted
     - 70.079
     - +0.002
     - 112.1
     - 3.121
     - 3.033
     - +2.9 %
   * - best
     - schematic
     - 68.478
     - +0.005
     - 58.7
     - 5.958
     - 5.811
     - +2.5 %
   * - best
     - extracted
     - 68.688
     - +0.005
     - 64.6
     - 5.420
     - 5.227
     - +3.7 %

The height agrees with the AC transimpedance within 0.006 dB, so a step of 2 uA keeps the stage
linear. On the schematic the step overshoots by 5.7 % at typical although the AC response peaks
by only 0.04 dB, and 0.35 over the rise time reads 2.2 % to 2.5 % above the bandwidth, as a
response with two poles does. After extraction the AC response peaks by 0.26 to 0.65 dB, the step
overshoots by 10.2 % at typical, and 0.35 over the rise time reads 2.9 % to 3.7 % above the
bandwidth. The overshoots were read from ``step.dat`` of the two runs, against the levels that
``scripts/response.tcl`` takes.

The tests ``response-step-first-order`` and ``response-crosscheck-*`` hold the measurement
against a first-order step by hand, and against each row's limit just inside and just past it on
both sides. A step that falls or has no settled part before or after it fails.

Noise in a transient
~~~~~~~~~~~~~~~~~~~~

The trnoise bench holds the noise row's method against a time-domain one, on the schematic and on
the extracted netlist alike. With the photodiode dark, a ``noise_source`` stands for each device
that carries current: 4kT/R across each rppd segment, with R the kit model's ``r_dc`` of that
segment, and 2qIc from collector to emitter and 2qIb from base to emitter of each active HBT. Each
density is read at the operating point by the device's path, such as
``@n.xdut.xrfa.xr1.nr1[r_dc]`` on the schematic and ``@q.xdut.x96.qnpn13g2[ic]`` after
extraction.

The extraction renumbers the devices and splits each net into pieces, so no fixed deck can name
them. The bench is therefore a command, ``tclsh scripts/trnoise_bench.tcl``, which reads the
netlist that signoff passes in ``$SIGNOFF_NETLIST`` and writes its decks from the template
``benches/tia_trnoise.sp``. It expands the subcircuit ``tia`` down to the kit's devices, through
the hierarchy of the schematic or in the flat extracted netlist, and names each terminal's node as
the top level sees it. A device whose terminals all lie on one net is a dummy and gets no
generator. With the ``rc`` extraction the pieces of a net are named NET__suffix, and every piece
counts as NET. The bench fails on a netlist that it cannot read, that lacks the subcircuit ``tia``
or an active HBT, or that places a cell which is neither one of its subcircuits nor a kit device
that the script knows. It prints what it placed, as below.

.. list-table:: Devices of the trnoise bench
   :header-rows: 1

   * - Devices
     - Schematic
     - Extracted
   * - rppd segments, one generator each
     - 19
     - 19
   * - Active HBTs, two generators each
     - 8
     - 8
   * - Dummy rppd segments and HBTs, skipped
     - 14 and 2
     - 14 and 2
   * - MOS devices, no source
     - 7
     - 52
   * - MIM capacitors, no source
     - 1
     - 9
   * - Wire resistors, no source
     - 0
     - 1013

The bench runs ngspice twice on the same circuit. The first run takes the operating point and a
.noise from 0.5 MHz to 2 GHz at 4000 points, which gives the integrals and ngspice's listing of
each generator's part in them, and an AC sweep at the same frequencies. The second sets the
generators' densities and runs a transient of 2.01 us at NT = 50 ps, written from 10 ns on at
steps of 2 us / 65536, which gives the record of v(OUTP) - v(OUTN). The first run uses ngspice's
Sparse solver, because ngspice 45 does no .noise with KLU. The second uses KLU, which solved the
extracted transient at the worst corner in 210 s where Sparse took 460 s (``signoff sim`` runs of
2026-12-21 on the layout of commit 3617f66). On the step bench's deck of the extracted TIA at the
worst corner, from the signoff run of commit eab4bfa, the two solvers agreed within 1.6 nV on a
step of 6.86 mV and within 1e-9 dB in the AC response.

``scripts/trnoise.tcl`` takes the record's one-sided periodogram (``scripts/noise_record.tcl``,
mean removed, rectangular window), whose bins lie 0.5 MHz apart, divides each bin by the squared
transimpedance of the AC sweep at the same frequencies, and integrates from 0.5 MHz to 2 GHz. Two
groups of .noise generators have no source in the transient. The HBTs' base, emitter and
collector resistances lie inside the kit's npn13G2 model, where a deck cannot place a source, and
the extraction's wire resistors are plain R elements, which the bench lists in ``wires.txt`` of
its run folder. The script reads each group's share of the input-referred power of .noise from
the listing, prints it as ``omitted_hbt_pct`` and ``omitted_wire_pct``, and takes both out of the
.noise integral. A wire resistor that the listing lacks fails the bench. The mirrors' MOS devices
have no source either, because their noise is small. The bias reference's noise reaches both
sides alike and cancels in the differential output, but the assist mirror's two outputs
(``xma.xm1`` and ``xma.xm2`` on the schematic) are separate devices, and their part stays in the
.noise figure. Note that ngspice 45 mislabels the parts of the OSDI devices (rppd and the PSP
mirrors) in that listing, so the script reads the parts of the VBIC generators, which add up to
their device's total, and the totals of the plain resistors. The devices' own totals do add up:
their squares sum to the square of ``inoise_total`` within 0.002 % at each corner in the
``.ci/run`` of commit a53947b.

The row ``crosscheck_noise`` of ``signoff/tia.toml`` holds the transient within 5 % of the rest
of .noise at every corner on the extracted TIA. Like ``crosscheck_zt``, it is a stretch row held
by a goal. ``make tia-schematic`` runs the same bench on the schematic.

.. list-table:: Input-referred noise from 0.5 MHz to 2 GHz, ``signoff run signoff/tia.toml -j 3`` (extracted) and ``signoff sim -j 3 signoff/tia.toml trnoise --schematic`` (schematic) of 2026-12-21 on commit cd8a21a
   :header-rows: 1

   * - Corner
     - Netlist
     - Transient (nA)
     - .noise (nA)
     - HBT resistances
     - Wire resistors
     - .noise of the same sources (nA)
     - Difference
     - Difference from all of .noise
   * - typical
     - schematic
     - 169.3
     - 179.7
     - 12.0 %
     - 0
     - 168.5
     - +0.4 %
     - -5.8 %
   * - typical
     - extracted
     - 163.1
     - 184.0
     - 13.0 %
     - 5.9 %
     - 165.6
     - -1.5 %
     - -11.3 %
   * - worst
     - schematic
     - 186.9
     - 203.3
     - 15.1 %
     - 0
     - 187.3
     - -0.3 %
     - -8.1 %
   * - worst
     - extracted
     - 184.1
     - 209.0
     - 16.0 %
     - 5.5 %
     - 185.2
     - -0.6 %
     - -11.9 %
   * - best
     - schematic
     - 149.4
     - 156.0
     - 8.9 %
     - 0
     - 148.9
     - +0.3 %
     - -4.2 %
   * - best
     - extracted
     - 146.6
     - 158.7
     - 9.8 %
     - 6.3 %
     - 145.4
     - +0.9 %
     - -7.6 %

In those runs each corner's bench took about 70 s on the schematic. After extraction it took
about 270 s, of which .noise took 9 to 11 s and the record 257 to 266 s, with the three corners
running at once on three cores. The whole ``signoff run signoff/tia.toml`` took 7.5 minutes on
three cores (``-j 3``). ngspice 45 seeds trnoise from its process id whatever seed the deck sets,
so the records and this row's figure change from run to run. With one generator for each group
of devices, before the bench was written for any netlist, runs on the schematic scattered from
-2.0 % to +2.0 % (``.ci/run`` of commits 72717cf, a53947b and 820d040). The test
``trnoise-sine`` runs the script on a made-up record of a sine at 500 MHz, whose power A^2 / 2 it
must find, and ``trnoise-crosscheck-*`` hold the row's limit just inside and just past it on both
sides. ``trnoise-omitted-*`` take the shares out with and without wire resistors. A record that
is not 2 us on a power of two, a bin file off the record's frequencies, and a missing or garbled
figure, listing or list of wire resistors fail (``trnoise-bad-*``). The tests
``trnoise_bench-hierarchical`` and ``trnoise_bench-extracted`` read the small netlists
``tests/cases/netlist_hierarchical.spice`` and ``netlist_extracted.spice``, with dummies, a
continued line, pieces of nets and wire resistors, and ``trnoise_bench-no-hbt`` fails on a netlist
without an HBT. Both command benches read their netlists with ``scripts/netlist.tcl``, whose
tests in ``tests/netlist.test`` fail on a missing netlist, a garbled line, a netlist without
``tia`` and the reader's other faults.

The densities can be checked by hand in ``record.log`` of the bench at typical on the schematic,
from the ``signoff sim`` run of commit cd8a21a in the table above. The generator of
``xdut.xrfa.xr1``, one of the feedback resistor's three segments, has 1.62416e-23 A2/Hz. The cell's
3062 Ohm at typical (see Circuit) gives 1020.7 Ohm a segment, and 4kT/R at 27 C is 1.62404e-23
A2/Hz, 0.007 % lower. After extraction a feedback segment (``xdut.x80`` in the signoff run of that
commit) has 1.63861e-23 A2/Hz, 0.9 % more, because the kit's rppd model with ``postsim=1`` leaves 9
Ohm of the contacts to the extracted wiring. The collector generator of ``xdut.xq.xqa1`` has
4.75928e-23 A2/Hz, which is 2qIc for Ic = 148.5 uA. By hand, from the node voltages in ``op.raw`` of
the same run, side A's collectors carry the load resistor's (1.5 V - 0.8044 V) / 1543 Ohm = 450.8 uA
and the assist output's 145.5 uA, less the 0.75 uA of base current that RF carries from CA to IN.
That is 595.5 uA, or 148.9 uA a unit, and the generator's current lies 0.24 % below it.

The table below gives each group of generators' share of the input noise power at the worst
corner, the square of its devices' totals in the listing over the square of ``inoise_total``, and
how far the transient would move from the compared .noise figure if the group had no source.
The figures are from ``generators.txt`` of the trnoise bench on the schematic at the worst corner
in the ``.ci/run`` of commit a53947b, and an earlier run of the same schematic gave equal shares.
The .noise part of the bench has no random source, so every run of the same netlist gives the
same shares. After extraction the wire resistors add 5.5 % of the power at the worst corner, as
in the table above.

.. list-table:: Input noise power by generator at the worst corner
   :header-rows: 1

   * - Generators
     - Share of the power
     - Source in the transient
     - Transient without that source
   * - Feedback resistors, XRFA and XRFD
     - 59.57 %
     - yes
     - -45.5 %
   * - HBT base, emitter and collector resistances
     - 15.25 %
     - no, taken out of .noise
     -
   * - Collector shot noise, both sides
     - 13.92 %
     - yes
     - -8.6 %
   * - Base shot noise, both sides
     - 5.12 %
     - yes
     - -3.1 %
   * - Output resistors, XROA and XROD
     - 3.34 %
     - yes
     - -2.0 %
   * - Assist mirror outputs, ``xma.xm1`` and ``xma.xm2``
     - 1.52 %
     - no, left in .noise
     - -0.9 %
   * - Load resistors, XRCA and XRCD
     - 1.27 %
     - yes
     - -0.8 %
   * - Every other device
     - 0.01 %
     - no
     -

The bound of 5 % sees a missing feedback resistor or a missing collector shot noise. It cannot see a
missing base shot noise, output resistor or load resistor, because each moves the transient by 3 %
or less, and the unchanged bench has scattered from -2.0 % to +2.0 % over the recorded runs. Three
``.ci/run`` of commit 820d040 (empty HOME, PATH cut with PYTHON_EXE unset, and two cores) gave -1.9
% to +2.0 % at the three corners, and -9.8 % to -10.1 % under the fault at the worst corner. The
output resistors' 3.3 % of the power, for example, is 1.7 % of the whole .noise figure in rms and
2.0 % of the compared one. The assist mirror's outputs carry 1.0 % of the power at typical and 0.56
% at best in the same run, and the transient reads about 0.9 % low at the worst corner on their
account. The bound was 15 % until a review of the benches at commit 2e8882f ran a copy of the bench
without the collectors' shot noise, which read 11.5 % low at the worst corner and still passed. The
fault ``no_collector_shot_noise`` of ``signoff/tia.toml``
(``tests/faults/no_collector_shot_noise.patch``) makes ``scripts/trnoise_bench.tcl`` place no
collector generator on any HBT, and ``signoff run signoff/tia.toml`` catches it. signoff's faults
check takes no goal as a fault's target, and ``signoff sim`` exits 0 on a missed stretch row. In a
patched scratch copy of the working tree that became commit cd8a21a, ``signoff sim signoff/tia.toml
trnoise --schematic --corner worst`` read -8.4 % and exited 0. The fault therefore runs the trnoise
bench at the worst corner on the schematic with ``signoff sim`` on
``benches/noise_crosscheck.toml``, which holds the same bound on the same bench as a binding row.
The test ``trnoise-row-bound`` holds both files to one bound and one command. In the faults check of
the run of commit cd8a21a, the transient read -9.8 % at the worst corner under the fault, and -2.3 %
without it.

The photodiode's shot noise is checked the same way on its own by ``make photodiode-noise``
(``scripts/photodiode_noise.tcl``). At 20 uA into a noiseless 1 Ohm load, the .noise density at
1 MHz must lie within 5 % of 2qI (6.409e-24 A2/Hz, 2.532 pA/rtHz), and the mean density of a 2 us
trnoise record from 0.5 MHz to 2 GHz within 15 %. The record reads about 2 % low, because trnoise
interpolates linearly between its samples, which shapes its density as sinc^4(f NT), 6 % down at
2 GHz. The ``.ci/run`` of commit 8525029 gave +0.0 % and -3.6 %, and eight runs of the record
on the tree of commit 568171a gave -4.8 % to +0.4 %. The fault ``trnoise_double`` of
``signoff/tia.toml`` doubles the trnoise amplitude in ``models/noise_source.sp``, and the check
must then fail (+291 % in a run of 2026-12-21 on a patched copy of that tree).

Offset and supply rejection
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The offset bench prints v(OUTP) - v(OUTN) in mV with the photodiode dark. The locked row runs it
over 30 fixed-seed mismatch samples at typical, and judges abs(mean) + 3 sigma: 6.0 mV in
``signoff run signoff/tia.toml`` of 2026-12-21 on commit d30e134, on the schematic, 6.48 mV on
the extracted netlist in the run of commit d5e5a49, and 6.72 mV in the run of commit bb7ba62.
Magic numbers the extracted devices anew when the layout changes, so the same seeds fall on other
devices, and the figure moves within the spread of 30 samples. On the schematic, without
mismatch the offset is below 1e-7 mV.

The supply-rejection bench puts an AC ripple of 1 V on VDD with the photodiode dark, and prints
-20 log10 of the differential output at 100 MHz as ``psrr_db``, and of v(OUTP) alone as
``psrr_single_db``. On the schematic of commit d30e134, whose dummy capacitor was then 151.8 fF,
they were 76.8, 55.1 and 62.4 dB differentially and 26.1, 23.9 and 28.7 dB single-sided at
typical, worst and best, so the dummy side buys about 30 dB. The test ``tia_benches-psrr`` puts a
sine of 10 mV at 100 MHz on VDD in a transient at the worst corner, and read 55.107 dB against the
bench's 55.100 dB in ``make own-tests`` of 2026-12-21 on the tree of commit d30e134.

The rejection depends on how well DIN's capacitance matches IN's, so the bench also prints
``trim_null_ff``, the capacitance from IN to VSS that would null the differential ripple, negative
where DIN needs it. The ripple is linear in that capacitance, so the bench runs the AC analysis a
second time with 1 fF on IN and solves for the null from the two results. The test
``inputs-null`` holds it against the count of the inputs bench below on the schematic at typical,
where the count gives -4.5047 fF and the bench -4.5046 fF (``make own-tests`` of 2026-12-21 on the
tree of commit bb7ba62).

Dummy input
~~~~~~~~~~~

A supply ripple enters each side through its load resistor and its assist output, and the feedback
carries it to the side's input, whose capacitance to VSS sets how much of it reaches the output at
100 MHz. The two outputs therefore cancel only where DIN carries, with the dummy capacitor and its
wiring, what IN carries with the photodiode. A capacitance from an input to VDD adds ripple of its
own, so it must be matched as well. The inputs bench, ``scripts/input_capacitance.tcl``, counts both
in the netlist that signoff gives: the capacitors that the extraction places from any piece of IN or
DIN to VSS, and the dummy capacitor's cap_cmim units at typical from the kit model's 1.5 fF/um2 and
0.04 fF/um. It prints ``in_ff``, ``din_ff``, their difference ``wiring_ff``, ``dummy_ff`` and
``imbalance_ff``, which is DIN's total less IN's with the photodiode model's 150 fF. The tests
``inputs-*`` hold the count against a hand count of a small netlist, and refuse a netlist without
the port DIN, without a capacitor on DIN, with a capacitor from DIN to another net, or with a value
it cannot read.

Before DIN was a port, its wiring to VSS was 9.05 fF against IN's 5.27 fF, and nine units of 3.30 um
gave 151.77 fF, so DIN carried 5.55 fF more than IN with the photodiode. Those sums were taken by a
one-off awk command from the extracted netlist of ``signoff run signoff/tia.toml`` on commit
a9c0963, the last before DIN was brought out, because the inputs bench refuses a netlist without the
port DIN. In the same run the rejection after extraction was 67.0, 53.4 and 65.4 dB at typical,
worst and best, and a scratch copy of the psrr bench's null search on its extracted netlist at
typical (ngspice 45, 2026-12-21) put the null at +5.4 fF. With its lead to the right edge, DIN's
wiring is now 9.69 fF against IN's 5.27 fF (inputs bench, ``signoff run signoff/tia.toml --release``
on commit bb7ba62). The sizing script takes that difference as ``-cwiring 4.42`` and sizes the units
for 150 - 4.42 = 145.58 fF, which the 0.01 um grid draws as 3.23 um, 145.50 fF. In the same run the
count leaves -0.08 fF, and the bench's null lies at -0.13 fF at typical.

.. list-table:: Supply rejection at 100 MHz after extraction (dB)
   :header-rows: 1

   * - Inputs
     - typical
     - worst
     - best
   * - Dummy capacitor of 3.30 um, DIN internal, commit a9c0963
     - 67.0
     - 53.4
     - 65.4
   * - Dummy capacitor of 3.23 um, DIN a port, commit bb7ba62
     - 84.4
     - 56.6
     - 61.7
   * - The kit's ESD pair at IN alone, commit a9c0963
     - 27.7
     - 26.6
     - 28.9
   * - The kit's ESD pair at IN and at the inner net DIN, commit a9c0963
     - 64.7
     - 52.9
     - 68.0
   * - The kit's ESD pair at IN alone, commit bb7ba62
     - 27.8
     - 26.7
     - 29.0
   * - The kit's ESD pair at IN and at DIN, commit bb7ba62
     - 80.8
     - 56.6
     - 61.6

The figures of commit bb7ba62 are those of ``signoff run signoff/tia.toml --release`` of 2026-12-21
on that commit, the ESD cases from its esd bench. Those of commit a9c0963 with the ESD pair come
from a copy of the esd bench run with ``signoff sim`` on a scratch clone of that commit
(2026-12-21), with the second pair on the inner net ``xboth.din``, which no user could reach. At the
worst and best corners the rejection is held by the kit's MIM corners, which make the dummy
capacitor 10 % larger at wcs and 10 % smaller at bcs while the photodiode model stays at 150 fF: the
bench's null lies at +13.9 fF and -14.1 fF there. A real photodiode's capacitance moves with its own
process, so no layout can match it at every corner, and the worst corner keeps 36 dB above the
stretch row's 20 dB.

The esd bench places two copies of the TIA on one supply, with the kit's ESD pair (``diodevdd_2kv``
from the input to VDD and ``diodevss_2kv`` from VSS to the input, 24 and 26 fF at the input's 0.8 V
by a hand calculation from the kit's diode models) at IN alone on one and at IN and DIN on the
other. The pair at IN alone takes the rejection to 27 to 29 dB, because half of its capacitance ties
IN to VDD. The same pair at DIN restores it, so a pad at IN must have its twin at DIN. The bench
also reads the second copy's transimpedance and noise: with the pair at both inputs the bandwidth is
3.44, 2.64 and 4.64 GHz and the noise 197.9, 229.8 and 167.1 nA at typical, worst and best, against
3.92, 3.03 and 5.23 GHz and 184.5, 209.7 and 159.2 nA without it. A user can rerun it with ``signoff
sim signoff/tia.toml esd``.

The stretch row ``psrr_typical`` holds the rejection at typical to at least 60 dB, and
``input_balance`` holds the count's imbalance within 1 fF, each with a goal of
``signoff/tia.toml``, so that a layout change that unbalances the inputs fails ``signoff run``.
The row ``trim_null`` prints the bench's null beside the count, and the ESD figures are stretch
rows that gate nothing, but for ``vce_esd``, which holds the collector-emitter bound in the esd
bench as in every other. One step of 0.01 um in the units' side moves the dummy capacitor by
0.9 fF, so the count can always be brought within 0.5 fF. After a change of the layout, run the
inputs bench on the extracted netlist (``signoff sim signoff/tia.toml inputs``), set its
``wiring_ff`` as ``-cwiring`` in ``TIA_TARGETS``, and run ``make sizes``.

Bringing DIN to the edge raised the extracted noise by 0.9 nA at every corner (209.7 against 208.7
nA at the worst corner, in the signoff runs of commits bb7ba62 and a9c0963). Magic extracts no
resistance in the wires to an npn13G2 and places the pair's bases at the net's label, which is now
the port at the edge. The extraction therefore routes the dummy capacitor's current to the bases
through DIN's lead, 23.8 Ohm in place of 12.2 Ohm before (the wire resistors of DIN in the extracted
netlists of the same two runs), though the lead carries no current in the block. Scratch copies of
the noise bench's deck at typical on the extracted netlist of commit bb7ba62, run with ngspice 45 on
2026-12-21, read 184.5 nA as extracted, 182.7 nA with DIN's old resistances put back, and 185.4 nA
with the old capacitor of 3.30 um. The extracted noise is therefore about 1.8 nA pessimistic at
typical, and the smaller capacitor alone lowers it by 1.0 nA.

Stability
~~~~~~~~~

The S-parameter bench places port 1 at IN, with the photodiode still connected, and port 2 at
OUTP, both 50 Ohm. The port sources are DC sources in every analysis, so each reaches its node
through an ideal 1 mF capacitor. The bench holds a copy of the op bench's circuit that shares
only VDD and ground, and prints the larger shift of v(IN) and v(OUTP) from the copy's as
``bias_shift_mv``, which the row ``sparam_bias`` holds to 1 mV. Without the capacitors, IN sat at
0.8 mV, the shift read 801 mV and K a false 1.67 (a scratch run of ``signoff sim`` of 2026-12-21
on the schematic of commit 568171a). The tests ``tia_benches-bias-*`` hold v(IN) and
v(OUTP) against the op bench's own run within 1 mV at the three corners. The bench prints the
least Rollett K from 10 kHz to 50 GHz, K = (1 - abs(S11)^2 - abs(S22)^2 + abs(D)^2) / (2
abs(S12 S21)), taken with ``vecmin``, because ngspice 45 crashes on ``meas sp`` with ``when
k=kmin``. A rebuild of the S-parameters from plain AC runs, in scratch runs of 2026-12-21 at
typical, gave the same K within 1e-4.

Without the output resistors the least K was 0.529, 0.584 and 0.469 at typical, worst and best,
at 27.5, 20.9 and 38.0 GHz, near the HBTs' fT (``signoff sim`` of the sparam bench of 2026-12-21
on the schematic of commit 568171a). There both ports were nearly lossless (abs(S11)
0.96 and abs(S22) 0.84 at typical) while abs(S21) was still 0.84. The photodiode's capacitance and
the loads did not move K, because a lossless element at a port does not change it, and 5 fF
across RF lowered it, so the HBTs' own collector-base capacitance sets it. Three attempts at the
input, each drawn from the primitives in a scratch copy of that schematic and run with ``signoff
sim`` on 2026-12-21, lifted K above 1 at every corner but cost bandwidth or noise.

.. list-table:: Attempts at K, at typical, worst and best (schematic without output resistors)
   :header-rows: 1

   * - Change on each side
     - Least K
     - Bandwidth (GHz)
     - Noise (nA)
   * - rppd of 149 Ohm in series with the base
     - 1.034, 1.071, 1.003
     - 4.26, 3.31, 5.61
     - 210, 241, 178
   * - rppd of 67 Ohm with 102 fF of cmim from the input to VSS
     - 1.116, 1.156, 1.066
     - 3.22, 2.37, 4.53
     - 210, 252, 172
   * - rppd of 100 Ohm from IN to the base, RF on the base side
     - 1.057, 1.088, 1.034
     - 3.44, 2.73, 4.40
     - 198, 226, 170

The plan's probe had found K of 1.06 with 100 Ohm in series with each base. That did not
reproduce here (0.93 to 0.99), and about 150 Ohm was needed. The TIA takes the loss at the
output instead. A resistor from the collector to the output lies outside the feedback loop, so it
leaves the transimpedance as it was, and with the 20 fF load it adds a pole near 50 GHz only. With
ideal resistors of 50, 100 and 150 Ohm in a scratch copy the least K was 0.92, 1.18 and 1.36
(``signoff sim`` of 2026-12-21). The drawn 150 Ohm gives
1.377, 1.398 and 1.368 at 6.6, 5.8 and 7.6 GHz, and costs 0.07 GHz of bandwidth and 3.4 nA of
noise at the worst corner (``signoff run signoff/tia.toml`` of 2026-12-21 on commits 568171a and
d30e134).

After extraction the dip near 6 GHz is gone. K rises with frequency from a floor that it reaches
below 1 MHz, so the least K lay at the bench's lowest frequency, then 10 MHz. The bench now sweeps
from 10 kHz, with blocking capacitors of 1 mF, which is lower than the 10 MHz of the plan and can
only lower the figure. The extracted wiring adds series resistance at the bases and collectors,
and the loss that it brings near fT is the likely cause, which was not studied further. No remedy
is needed, because K stays above 1.47 at every corner.

.. list-table:: Least Rollett K from 10 kHz to 50 GHz, with the frequency where it lies
   :header-rows: 1

   * - Corner
     - Schematic
     - Extracted
     - Extracted, at 10 MHz
   * - typical
     - 1.387 at 6.3 GHz
     - 1.507 at 10 kHz
     - 1.510
   * - worst
     - 1.408 at 5.6 GHz
     - 1.542 at 10 kHz
     - 1.545
   * - best
     - 1.376 at 7.1 GHz
     - 1.480 at 10 kHz
     - 1.484

The figures are from ``signoff sim`` of the sparam bench of 2026-12-21 on the tree of commit
9121333, with ``--schematic`` for the schematic's, and the least K of both equals the figures of
the runs of commit d5e5a49 in the table under Figures.

Collector-emitter voltage
~~~~~~~~~~~~~~~~~~~~~~~~~

Every bench writes its operating point to ``op.raw``, or the step bench its whole transient to
``tran.raw``, and prints ngspice's expanded listing, and ``scripts/vce_max.tcl`` runs after it. The
script takes every bipolar device of the listing, dummies included, with its collector and emitter
nodes, and prints the largest v(C) - v(E) over all of them and over every point of the raw file as
``vce_max_v``. It fails on a listing with no HBT, a device line it cannot read, a node that the raw
file lacks or a raw file it cannot read. The tests ``vce_max-tia-*`` run the TIA's schematic in
ngspice with one more npn13G2 held at 1.6 V, which gives 1.6 V, and at 1.49 V, which gives 1.49 V,
among 11 HBTs. The tests ``vce_max-largest-*`` find the larger of two unequal voltages in both
orders, in an operating point and in a transient, also with the blank line that ngspice 45 writes
after each point of a transient.

The kit's VBIC model prints "temperature limiting function received NaN" and ngspice falls back to
gmin stepping for the dummy units, whose terminals are all on VSS. The op, ac and noise benches were
run once at typical (``signoff sim`` with ``--schematic``, 2026-12-20, commit 6c7d956) on a copy
of the schematic with the two dummies removed. At 27 C the message and the gmin stepping went away,
and the figures did not move: v(IN) and v(OUTP) changed by 2e-10 V, and the transimpedance
(69.4199 dBOhm), bandwidth (4.37402 GHz), peaking and noise (174.659 nA) were equal in every
printed digit. At 85 C the message appears with or without the dummies, with equal figures.

Figures
-------

The TIA's configuration is ``signoff/tia.toml``, with the layout ``build/gds/tia.gds`` and
``parasitics = "rc"``. Every bench runs on the extracted netlist at the three corners, and the
offset bench over 30 samples. ``make tia-schematic`` runs the same benches on the schematic with
``signoff sim``, and ``make tia-figures`` writes both side by side into the tables below. The
trnoise bench of the noise cross-check is among them. Every binding row passes after extraction,
and ``signoff run signoff/tia.toml --release`` of 2026-12-21 on commit bb7ba62 ended ``SIGNOFF
PASS tia``, with no open row of release 0.2 in ``signoff/pending``. At the worst corner the
extraction costs 0.29 GHz of bandwidth, and the noise rises by 7.6 nA. The schematic has no
wiring, so its inputs' imbalance is the dummy capacitor's -4.50 fF and its rejection at typical
68.9 dB. The rows ``input_balance`` and ``trim_null`` therefore miss on the schematic and hold on
the extracted netlist, which is the one that signoff judges.

.. list-table:: The project's aims after extraction, at the worst of the three corners
   :header-rows: 1

   * - Figure
     - Aim
     - Schematic
     - Extracted
   * - Area (um2)
     - at most 2500
     -
     - 2193.3
   * - Transimpedance (dBOhm)
     - at least 68
     - 68.47
     - 68.68
   * - Bandwidth (GHz)
     - at least 3.0
     - 3.33
     - 3.03
   * - Noise (nA)
     - at most 210
     - 202.1
     - 209.7
   * - Supply current (mA)
     - at most the schematic's
     - 1.520
     - 1.492
   * - Peaking (dB)
     - at most 0.5
     - 0.12
     - 0.65

The peaking misses its aim at the best corner, 0.65 dB against 0.5 dB, and at two crossings
(0.52 and 0.56 dB in the review of commit a9c0963). It lies within the stretch row's 1 dB, and
the collector capacitance that raised it is described under Collector capacitance. Every other aim
is met, the bandwidth by 0.03 GHz and the noise by 0.3 nA. The aims gate nothing. The figures are
those of ``doc/tia_figures.rst``, from the runs of commit bb7ba62.

.. include:: tia_figures.rst

.. figure:: pictures/tia_response.png

   Transimpedance and noise density of the extracted TIA at the three corners, drawn by ``make
   tia-plots`` from the bench output of a ``signoff run signoff/tia.toml``. ``make test`` draws it
   again from its own run and fails unless its pixels equal this picture's. The solid noise
   density is input-referred at each frequency, and its integral gives the noise row. The dashed
   one is the output noise over the 1 MHz transimpedance.

.. figure:: pictures/tia_step.png

   Response of the extracted TIA to a step of 2 uA at the three corners, drawn by ``make tia-plots``
   from the step bench's output of a ``signoff run signoff/tia.toml``. ``make test`` holds it
   equal in pixels to the picture that it draws from its own run.

.. figure:: pictures/tia_noise_methods.png

   Input-referred noise density of the trnoise bench on the extracted TIA at the three corners, from
   .noise (solid) and from the transient record (dashed), drawn by ``make tia-plots`` from the
   ``signoff run signoff/tia.toml --release`` of 2026-12-21 on commit bb7ba62. The record changes
   from run to run, so ``make test`` draws this picture under ``build/pictures`` and does not
   compare it with this one. The record has no source for the HBTs' base, emitter and collector
   resistances or for the wire resistors, whose noise rises with frequency through the input
   capacitance, so it lies below .noise at the top of the band.

Bias reference headroom
~~~~~~~~~~~~~~~~~~~~~~~

At ss, -40 C and 1.425 V the pmos reference needs its largest VSG, which leaves the least
drain-source voltage to the nmos that feeds it. The row ``bias_headroom`` of ``signoff/tia.toml``
runs the op bench at -40 C, 27 C and 85 C at every corner, so that ss with the resistors at wcs,
-40 C and 1.425 V is among them. A row of the project's own cannot stand open in the pending list,
so the row is a stretch row and a goal of the same file holds its least value to 0.1 V or more.
The bias nmos is 16 um wide, so that its saturation voltage stays low at that point.

The op bench takes VDS as v(xdut.pref) and the saturation voltage from a replica of the bias
nmos outside the TIA, whose gate and drain are driven from v(xdut.nref) and v(xdut.pref) through
unity-gain VCVSs. If you lay out the TIA without the labels NREF and PREF in its top cell, the
operating point does not converge and the run fails. At typical the bench gives 0.4223 V, the same
as the bias nmos's own probes on the schematic, against 0.4575 V for VDS - (VGS - VTH) and
0.4123 V for VDS - 2 ID / gm (test ``tia_headroom-typical``).

The layout labels NREF on the bias mirror's gate strap and PREF on its output track, where the
reference current enters them, because that current drops about 3 mV along the PREF riser. On the
extracted netlist at typical (``signoff sim signoff/tia.toml op --corner typical`` of 2026-12-21
on commit eab4bfa) the bench reads 0.4163 V, 6.0 mV below the schematic. VDS falls
from 0.5880 V to 0.5823 V and VGS rises from 0.7685 V to 0.7693 V, so VDS - (VGS - VTH), with
the schematic's VTH of 0.6380 V, falls by 6.5 mV, from 0.4575 V to 0.4510 V. The extracted
reference current is 48.85 uA against 48.49 uA.

Crossings
~~~~~~~~~

``make crossings`` runs the op, ac, noise and currents benches on the extracted TIA, with the R and
C of its wiring, at the corners of ``benches/crossings.toml`` as well as the three locked ones: ss
with -40 C and 1.575 V, ff with 85 C at 1.425 V and at 1.575 V, resistors at bcs against
transistors at ss and at wcs against ff (1.5 V, 27 C), and ss at -40 C and 1.425 V with the
resistors at wcs. The configuration gives the layout and ``parasitics = "rc"`` as
``signoff/tia.toml`` does, so each ``signoff sim`` extracts the TIA afresh. It holds every locked
row that these benches print, the row ``bias_headroom`` (at least 0.1 V, as in
``signoff/tia.toml``) and the row ``drawn_current`` (see Drawn currents). ``make test`` runs it.
It fails where a row is missed at any point, and also where ``signoff sim`` reports that it ran
on the schematic, because signoff takes the schematic without an error when the configuration
names no layout. It took 35 to 40 s on two cores.

The run of ``make crossings`` of 2026-12-21 on commit 2655356 gave the figures below. The
schematic's figures, in parentheses, come from ``signoff sim benches/crossings.toml op ac noise
currents --schematic`` on the same commit. Every figure meets its row. Extraction lowers the
bandwidth by 8.8 to 10.0 % at every point, raises the peaking by 0.26 to 0.53 dB, the noise by 1.7
to 2.9 % and the transimpedance by 0.18 to 0.22 dB, and lowers the supply current by 1.5 to 1.9 %.
The least bandwidth of the crossings, 3.52 GHz at ss, -40 C and 1.425 V with the resistors at wcs,
lies above the worst corner's 3.03 GHz, and the most noise of the crossings, 203.2 nA at ff, 85 C
and 1.425 V, lies below the worst corner's 208.7 nA. The transimpedance is least with the resistors
at bcs and the transistors at ss. The collector-emitter voltage is that of the operating point, the
same in the three benches.

.. list-table::
   :header-rows: 1

   * - Point
     - Zt (dBOhm)
     - BW (GHz)
     - Peaking (dB)
     - Noise (nA)
     - IDD (mA)
     - VCE (V)
     - Headroom (V)
     - Drawn share
   * - Limit
     - at least 66
     - at least 2
     - at most 1 (stretch)
     - at most 300
     - at most 3
     - at most 1.5
     - at least 0.1
     - at most 1
   * - typical (tt, 1.5 V, 27 C)
     - 69.42 (69.22)
     - 3.92 (4.33)
     - 0.44 (0.04)
     - 183.6 (179.4)
     - 1.267 (1.289)
     - 0.804 (0.804)
     - 0.416 (0.422)
     - 0.667 (0.677)
   * - worst (ss, wcs, 1.425 V, 85 C)
     - 70.08 (69.89)
     - 3.03 (3.33)
     - 0.26 (0.00)
     - 208.7 (203.0)
     - 1.075 (1.092)
     - 0.755 (0.756)
     - 0.343 (0.347)
     - 0.575 (0.585)
   * - best (ff, bcs, 1.575 V, -40 C)
     - 68.68 (68.47)
     - 5.23 (5.81)
     - 0.65 (0.12)
     - 158.4 (155.8)
     - 1.492 (1.520)
     - 0.861 (0.862)
     - 0.501 (0.509)
     - 0.843 (0.856)
   * - ss, -40 C, 1.575 V
     - 70.21 (70.03)
     - 3.85 (4.22)
     - 0.41 (0.03)
     - 161.1 (156.5)
     - 1.167 (1.185)
     - 0.870 (0.870)
     - 0.434 (0.440)
     - 0.614 (0.622)
   * - ff, 85 C, 1.425 V
     - 68.58 (68.36)
     - 4.08 (4.53)
     - 0.45 (0.05)
     - 203.2 (199.7)
     - 1.378 (1.404)
     - 0.741 (0.742)
     - 0.398 (0.405)
     - 0.731 (0.743)
   * - ff, 85 C, 1.575 V
     - 68.66 (68.45)
     - 4.45 (4.94)
     - 0.52 (0.07)
     - 200.8 (197.5)
     - 1.665 (1.698)
     - 0.749 (0.749)
     - 0.502 (0.510)
     - 0.867 (0.877)
   * - resistors bcs, transistors ss
     - 68.52 (68.30)
     - 3.97 (4.37)
     - 0.34 (0.02)
     - 198.3 (193.9)
     - 1.327 (1.352)
     - 0.816 (0.817)
     - 0.353 (0.358)
     - 0.707 (0.721)
   * - resistors wcs, transistors ff
     - 70.23 (70.05)
     - 3.90 (4.32)
     - 0.56 (0.09)
     - 171.3 (167.5)
     - 1.216 (1.236)
     - 0.794 (0.795)
     - 0.480 (0.486)
     - 0.665 (0.674)
   * - ss, resistors wcs, -40 C, 1.425 V
     - 70.13 (69.95)
     - 3.52 (3.87)
     - 0.38 (0.03)
     - 163.0 (158.4)
     - 0.924 (0.939)
     - 0.864 (0.864)
     - 0.326 (0.330)
     - 0.500 (0.507)

Drawn currents
~~~~~~~~~~~~~~

Each cell's straps and vias were sized for its ``-current`` option, and nothing in signoff judges
the current that the circuit then puts through them. The currents bench of
``benches/crossings.toml`` is a command, ``scripts/extracted_currents.tcl``, which signoff runs
once at each point with the extracted netlist in ``$SIGNOFF_NETLIST``. It runs the circuit of
``benches/tia_currents.sp`` at the operating point, with the photodiode dark, and holds the
current of every kit device of the TIA against what its cell was drawn for.

The extracted netlist is flat and its devices are renumbered (X0 to X103), and each gate finger of
a mirror unit comes out as a transistor of its own, so no device can be read by its name in the
schematic. The script therefore takes these steps:

#. Read each cell's call from the ``drawn with`` line of its built netlist, as
   ``scripts/drawn_currents.tcl`` does, and work out the current that one finger of each device
   was drawn for. That is the pair's unit current for an npn13G2 and the array's current for a
   series segment. For a mirror device it is the reference current, or its ratio times it, over
   the device's units (m) and fingers (ng). A cell's dummies take the least current of its
   devices, and the capacitor array has none.
#. Give each device a kind, its model and the geometry of one finger: nx for the npn13G2, whose
   kit model reads nothing else, w and l for a resistor segment or a capacitor, and w over ng and
   l for a transistor. Every extracted device is looked up among the kinds of the cells. Where two
   cells draw one kind, the cell drawn for the lesser current holds it. In the TIA every kind
   belongs to one cell.
#. Fail on a device that matches no kind, on any element other than a subcircuit instance or the
   extraction's wiring R and C, and on a kind whose count of fingers differs from the count that
   the schematic's cells draw. The TIA has 104 in all.
#. Write a copy of the bench with a probe of the current of every device but the capacitors (ic
   of an npn13G2, ibody of a segment, ids of a transistor), run it in ngspice, and fail unless
   ngspice ends without an error and prints a positive supply current and a number for every
   device.
#. Divide each current by the device's fingers and by the current that its kind was drawn for,
   and print the largest share of each cell and ``drawn_share_max``, which the row
   ``drawn_current`` holds to 1 at every point.

Run on the schematic (``signoff sim benches/crossings.toml currents --schematic``), the same
script reads the hierarchy down to the kit devices and gives the shares that
``scripts/drawn_currents.tcl`` gives by the schematic's names, within 1e-5 at typical (test
``extracted_currents-schematic``). The other tests ``extracted_currents-*`` hold a segment, a
mirror finger and an input unit of the extracted TIA just past and just inside their drawn
currents. They take the stricter of two arrays of one geometry and the larger of two currents, in
both orders, give the dummies the least current of their cell, and refuse a device that maps to no
cell, a wrong count of fingers, and missing or garbled inputs.

In the run of ``make crossings`` on commit 2655356, the highest currents lie at ff with the
resistors, capacitors and HBT at bcs, 1.575 V and 85 C, where the extracted TIA draws 1.665 mA.
There the most loaded finger of the assist mirror carries 86.7 % of its 0.01875 mA, that of the
bias mirror 86.4 %, the reference resistor 86.3 % of 0.075 mA, the load 85.0 % of 0.676 mA and
each input unit of the dummy side 85.3 % of 0.225 mA. The feedback resistor carries the base
current, which peaks at the worst corner, where beta is least (317). It was drawn for 0.001 mA at
first, and a run of ``make crossings`` of 2026-12-21 with the sizes of commit 552c4e1 found it
carrying 1.59 uA there on the schematic, 159 %. It is now drawn for 0.003 mA, and its largest
share on the extracted TIA is 52.3 % at the worst corner. The output resistors carry no DC
current into the benches' capacitive loads. Their largest share, 2.1e-6, is that of a dummy
segment whose ends lie on two pieces of the extracted VSS wiring. A DC photocurrent also flows
through the feedback resistor, and the currents bench runs dark, so the feedback resistor's share
holds for the dark TIA only. Its straps are 0.3 um wide, the least, for any current up to 0.3 mA
(``finrx::rppd::strap``).

The check reads devices, not wires. The currents in the wiring are held against the kit's ratings
by ``make check``, at the currents that the cells were drawn for. Note also that signoff's
extraction gives the npn13G2 terminals no wiring resistance, so the four units of a side carry
equal currents in the extracted netlist, and an uneven share of the emitter wiring would not show.
