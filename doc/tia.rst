TIA
===

The TIA is a pseudo-differential shunt-feedback transimpedance amplifier for a 150 fF photodiode
on a 1.5 V supply, after circuit f of the integrated CMOS optical receivers thesis (section 4.5,
Study of simple receivers). Each side is one common-emitter stage of four npn13G2 units with an
rppd load from VDD and an rppd feedback resistor from collector to base. The active side faces the
photodiode at IN. The dummy side has its input loaded with a 150 fF MIM capacitor instead, so a
disturbance on the supply reaches both outputs alike and cancels in v(OUTP) - v(OUTN).

A pmos mirror adds a fixed current to each collector, so the load resistor carries less than the
collector current and can be larger for the same headroom. Its reference comes from an nmos
mirror whose own reference is an rppd resistor from VDD. The pmos mirror's noise and the
reference's drift are common to both sides and cancel at the outputs.

The TIA has no layout yet. This guide covers its schematic, ``blocks/tia/tia.spice``, which is
also the LVS schematic of the layout to come.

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
current at DC. The benches load each output with 20 fF, which stands for the input of the next
stage.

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
     - 3131 Ohm
   * - XRCA, XRCD
     - 1543 Ohm
   * - XRR
     - 14417 Ohm
   * - XMB
     - 48.5 uA
   * - XMA
     - 145.5 uA each output
   * - XCD
     - 153.6 fF

The resistances and the capacitance are the extracted values of ``make characterise`` in
``.ci/run`` of 2026-12-21 on commit f12e0f7. The bias current is the op bench's at typical in
``signoff run signoff/tia.toml`` of the same run, and each assist output is three times it, the
ratio that ``make characterise`` measured on the extracted mirror. The same cells are part of
``signoff/primitives.toml``, so each one is held to DRC, LVS and extraction on its own, and the
pair to the ring check and the wire check of ``make check``.

Each input unit is its own instance, because units written with ``m`` share one mismatch draw, and
the dummy units have their collector, base and emitter on VSS.

Sizing
------

``scripts/size_tia.tcl`` (tclsh) chooses the sizes from the targets in the Makefile's
``TIA_TARGETS``, and ``make sizes`` writes ``blocks/tia/sizes.tcl`` from them. The targets are the
transimpedance at typical, the collector current and assist current of a side, the bias reference
current, the supply, the photodiode's capacitance and the load.

.. code-block:: text

   -zt 69.5 -ic 0.6 -assist 0.15 -reference 0.05 -vdd 1.5 -cin 150 -cload 20

The script works from hand values of one npn13G2 unit at 0.15 mA (VBE 0.798 V, beta 797, cbe
3.86 fF, cbc with cbep 1.27 fF, cbcp 1.19 fF, from ngspice's operating point of the kit's VBIC
model) and of the mirrors at 50 uA. In order, it:

#. sets the collector at VBE plus the base current through RF, and RC to carry the collector
   current less the assist current from the rest of the supply,
#. solves RF for the target transimpedance from the nodal solution of one side with gm, rpi, RF
   and RC,
#. sets the reference resistor to carry the reference current at the bias nmos's VGS,
#. turns each resistance into the rppd segments of its width that come nearest, on the 0.01 um
   grid,
#. predicts the bandwidth from the two-node model of a side (input and output capacitance with
   Cmu across RF), the noise from the current noise of RF and the base and the voltage noise of
   the collector, base resistance, load and assist, and the supply current.

Every ``-current`` option of a cell is the typical current times 1.5. The feedback resistor
carries the base current instead, which is largest where beta is least, so its option is the
collector current over the least beta of a unit, 317 at the worst corner, times 1.5. ``make
crossings`` holds the current simulated in every device against these options at every corner and
crossing (see Crossings below).

The script refuses a target whose RF would still meet 66 dBOhm at half its value, because the
planted fault that halves the feedback resistor must then fail the transimpedance row. With the
targets above, RF halved gives 63.35 dBOhm, and the bound lies at about 72.1 dBOhm (RF of about
4.2 kOhm). It also refuses a target below 66 dBOhm, a unit current that the pair is not rated for
with the margin, an assist current that is not below the collector current or not a whole multiple
of the reference current, a collector with no headroom, and a resistor that would need segments
under 0.5 um. The tests ``size_tia-*`` hold one set of sizes against a hand calculation written in
the test, and try each refusal just past its bound.

The predictions for these targets stand beside the simulated schematic at typical below. The
simulated figures are those of ``signoff run signoff/tia.toml`` of 2026-12-21 on commit
f12e0f7.

.. list-table::
   :header-rows: 1

   * - Figure
     - Predicted
     - Simulated
   * - Transimpedance (dBOhm)
     - 69.51
     - 69.42
   * - Bandwidth (GHz)
     - 4.75
     - 4.37
   * - Noise (nA rms)
     - 169
     - 174.4
   * - Supply current (mA)
     - 1.301
     - 1.289
   * - Bias headroom (V)
     - 0.415
     - 0.422

The two-node model gives 9 % more bandwidth than the simulation. Its lumped capacitances were
taken at the operating point, and where the difference comes from was not studied.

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
no noise from the model, so a bench that needs the shot noise in a transient adds a trnoise current
source of amplitude sqrt(q I / NT), computed from the operating point.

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
   * - currents
     - benches/tia_currents.sp
     - drawn_share_max and one share a cell, through scripts/drawn_currents.tcl; run by ``make
       crossings`` only

The transimpedance is v(OUTP) - v(OUTN) over the photocurrent at 1 MHz, with an AC of 1 V on CTRL.
The bandwidth is the first frequency past the peak where it falls 3 dB below its 1 MHz value,
interpolated in log frequency between the points of a sweep at 50 points a decade, and the peaking
is its largest value above the 1 MHz value.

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
agreed within 0.1 % (197.94 nA from the bench, 197.80 nA by hand, in ``.ci/run`` of 2026-12-21
on commit 8fc66bd), and the older figure, 194.74 nA, lies 1.6 % below.

The op bench's ``headroom_v`` is the drain-source voltage of the bias nmos that feeds the pmos
mirror's reference, less its saturation voltage (PSP's vdss). It is read from the device inside
``hv_mirror_tia_bias``, so it runs on the schematic only.

Collector-emitter voltage
~~~~~~~~~~~~~~~~~~~~~~~~~

Every bench writes its operating point to ``op.raw`` and prints ngspice's expanded listing, and
``scripts/vce_max.tcl`` runs after it. The script takes every bipolar device of the listing, dummies
included, with its collector and emitter nodes, and prints the largest v(C) - v(E) over all of them
and over every point of the raw file as ``vce_max_v``. It fails on a listing with no HBT, a device
line it cannot read, a node that the raw file lacks or a raw file it cannot read. The tests
``vce_max-tia-*`` run the TIA's schematic in ngspice with one more npn13G2 held at 1.6 V, which
gives 1.6 V, and at 1.49 V, which gives 1.49 V, among 11 HBTs. The tests ``vce_max-largest-*`` find
the larger of two unequal voltages in both orders, in an operating point and in a transient.

The kit's VBIC model prints "temperature limiting function received NaN" and ngspice falls back to
gmin stepping for the dummy units, whose terminals are all on VSS. The op, ac and noise benches were
run once at typical (``signoff sim`` with ``--schematic``, 2026-12-20, commit 6c7d956) on a copy
of the schematic with the two dummies removed. At 27 C the message and the gmin stepping went away,
and the figures did not move: v(IN) and v(OUTP) changed by 2e-10 V, and the transimpedance
(69.4199 dBOhm), bandwidth (4.37402 GHz), peaking and noise (174.659 nA) were equal in every
printed digit. At 85 C the message appears with or without the dummies, with equal figures.

Figures
-------

The TIA's configuration is ``signoff/tia.toml``, with ``layout = ""``. Until the layout exists,
signoff holds the schematic to every row as the item ROW/schematic, and each row itself stays open
in ``signoff/pending``. The run ends SIGNOFF OPEN. The offset, step, supply-rejection and
S-parameter benches are not written yet, so their rows stay open too.

The schematic is sized for margins that the layout's parasitics will take: about 2 dB of
transimpedance, 1 GHz of bandwidth at the worst corner and 50 nA of noise.

.. include:: tia_figures.rst

.. figure:: pictures/tia_response.png

   Transimpedance and noise density of the schematic at the three corners, drawn by ``make
   tia-plots`` from the bench output of the last ``signoff run signoff/tia.toml``. The solid noise
   density is input-referred at each frequency, and its integral gives the noise row. The dashed
   one is the output noise over the 1 MHz transimpedance.

Bias reference headroom
~~~~~~~~~~~~~~~~~~~~~~~

At ss, -40 C and 1.425 V the pmos reference needs its largest VSG, which leaves the least
drain-source voltage to the nmos that feeds it. The row ``bias_headroom`` of ``signoff/tia.toml``
runs the op bench at -40 C, 27 C and 85 C at every corner, so that ss with the resistors at wcs,
-40 C and 1.425 V is among them. A row of the project's own cannot stand open in the pending list,
so the row is a stretch row and a goal of the same file holds its least value to 0.1 V or more.
The bias nmos is 16 um wide, so that its saturation voltage stays low at that point.

Crossings
~~~~~~~~~

``make crossings`` runs the op, ac, noise and currents benches on the schematic at the corners
of ``benches/crossings.toml`` as well as the three locked ones: ss with -40 C and 1.575 V, ff with
85 C at 1.425 V and at 1.575 V, resistors at bcs against transistors at ss and at wcs against ff
(1.5 V, 27 C), and ss at -40 C and 1.425 V with the resistors at wcs. ``make test`` runs it, and
it fails where any row is missed at any of them. The run of 2026-12-21 on commit f12e0f7 gave the
figures below. The transimpedance reaches 0.17 dB past the three corners' spread at each end,
and the supply current at ss, -40 C and 1.425 V lies below the corners' least. Every figure meets
its row.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Zt (dBOhm)
     - BW (GHz)
     - Noise (nA)
     - IDD (mA)
     - Headroom (V)
     - Largest drawn share
   * - ss, -40 C, 1.575 V
     - 70.23
     - 4.27
     - 152.5
     - 1.185
     - 0.440
     - 0.622
   * - ff, 85 C, 1.425 V
     - 68.56
     - 4.57
     - 193.7
     - 1.404
     - 0.405
     - 0.743
   * - ff, 85 C, 1.575 V
     - 68.64
     - 5.00
     - 191.6
     - 1.698
     - 0.510
     - 0.877
   * - resistors bcs, transistors ss
     - 68.50
     - 4.40
     - 188.6
     - 1.352
     - 0.358
     - 0.720
   * - resistors wcs, transistors ff
     - 70.25
     - 4.38
     - 162.7
     - 1.236
     - 0.486
     - 0.674
   * - ss, resistors wcs, -40 C, 1.425 V
     - 70.15
     - 3.90
     - 154.3
     - 0.939
     - 0.330
     - 0.507

Drawn currents
~~~~~~~~~~~~~~

Each cell's straps and vias were sized for its ``-current`` option, and nothing in signoff judges
the current that the circuit then puts through them. The currents bench prints the collector
current of every input unit, the body current of every resistor segment and the drain current of
every mirror device at the operating point, with the photodiode dark. ``scripts/drawn_currents.tcl``
reads each cell's call from the ``drawn with`` line of its built netlist and divides each current
by what the device was drawn for: the unit current of the pair, the array's current for a series
resistor, and the reference current or its ratio times it for a mirror. It prints the largest
share of each cell and ``drawn_share_max``, which the row ``drawn_current`` of
``benches/crossings.toml`` holds to 1 at every point. The script fails on a device of a cell that
the bench printed no current for, a current for a device that no cell draws, or a line it cannot
read. The tests ``drawn_currents-*`` hold its shares at typical against a hand division, and the
currents against Kirchhoff's law at OUTP within 0.1 %.

In the same run of ``make crossings`` on f12e0f7, the highest currents lie at ff with the
resistors, capacitors and HBT at bcs, 1.575 V and 85 C, where the supply current is 1.698 mA.
There the bias mirror and the assist's reference carry
87.7 % of their drawn 0.075 mA, the reference resistor 87.7 %, each input unit 86.9 % of 0.225 mA
and each load 86.7 % of 0.676 mA. The feedback resistor carries the base current, which peaks at
the worst corner, where beta is least (317). It was drawn for 0.001 mA at first, and a run of
``make crossings`` of 2026-12-21 with the sizes of commit 552c4e1 found it carrying 1.59 uA
there, 159 %. It is now drawn for 0.003 mA, and its largest share is 53 % at the worst corner
(f12e0f7). A DC photocurrent also flows through the feedback resistor, and the currents bench runs
dark, so the feedback resistor's share holds for the dark TIA only. Its straps are 0.3 um wide,
the least, for any current up to 0.3 mA (``finrx::rppd::strap``).

The crossings study that closes the corners must run on the extracted TIA, and stays open
(release-0.2:crossings).
