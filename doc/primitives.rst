Primitives
==========

Every primitive is a procedure of the Tcl package ``finrx``. You call it inside Magic, started with
the kit's ``ihp-sg13g2.magicrc``, with a cell name and options. It draws the cell, labels its ports
on metal in the top cell and writes ``build/gds/CELL.gds`` and ``build/netlist/CELL.spice``. The
netlist uses the kit's subcircuit names and sizes, so signoff can compare it with the layout, and
its second line records the call that drew the cell. ``finrx::build_dir`` sets the build folder.
A cell name is a letter followed by letters, digits or ``_``.

A call with a bad option stops with an error that names the option, before anything is drawn. A
draw that fails part way removes its cell again, so a failed call never leaves a partial cell in
Magic or in the build folder.

A cell that places other cells, such as a block, is a parent. It places the built GDS of its
primitives, read read-only, and is drawn in a Magic of its own (see Parents below).

hbt_pair
--------

``finrx::hbt_pair`` draws a row of kit npn13G2 transistors, read from the kit's ``sg13g2_pr.gds``
with ``gds readonly true``, as two matched sides A and B with dummies at both ends. Magic's own npn
generator is not used, because the kit's DRC deck refuses its GDS.

.. code-block:: tcl

   finrx::hbt_pair tia_pair -units 4 -emitter VSS -unit_current 0.15

.. list-table:: Options
   :header-rows: 1

   * - Option
     - Default
     - Meaning
     - Allowed range
   * - ``-units``
     - 2
     - Units a side
     - 1 to 16
   * - ``-dummies``
     - 1
     - Dummy units at each end
     - 1 to 4
   * - ``-pattern``
     - ``abba``
     - Order of the units along the row. ``abba`` repeats ABBA, which is common-centroid for an
       even number of units a side (ABBAABBA for four).
     - ``abba``, ``abab``
   * - ``-emitter``
     - ``E``
     - Net of the common emitter. ``VSS`` ties it to VSS inside the cell and drops the E port.
     - ``E``, ``VSS``
   * - ``-unit_current``
     - 0.15
     - Collector current of one unit in mA, for which the wiring is sized
     - above 0, at most 0.4, and within the rating of the emitter return (see Current ratings)
   * - ``-ring``
     - 0
     - 1 draws a guard ring around the row (see guard_ring below)
     - 0, 1
   * - ``-track_gap``
     - 0.8
     - Space in um between the two collector tracks and between the two base tracks. A wider
       space lowers the coupling between the sides, and the outer tracks move out with it.
     - 0.8 to 2, a multiple of 0.01

.. list-table:: Ports, in the order of the subcircuit
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - CA, CB
     - Metal3
     - Collectors of side A and side B, at the left end of their tracks
   * - BA, BB
     - Metal3
     - Bases of side A and side B, at the left end of their tracks
   * - E
     - Metal2
     - Common emitter, one pin at each end of the emitter return (not present with
       ``-emitter VSS``)
   * - VSS
     - Metal1 or Metal2
     - Dummies and substrate. With ``-emitter VSS`` it is the emitter return, one pin at each end
       on Metal2. Otherwise it is one pin on the Metal1 tap strap at the left end.

.. figure:: pictures/hbt_pair_u2_ring.png
   :width: 100%
   :alt: Layout of hbt_pair_u2_ring

   hbt_pair_u2_ring, drawn with ``-units 2 -ring 1``. A dummy stands at each end of the row, the
   collector tracks CA and CB run above the emitter strap and the base tracks BA and BB below it,
   and the guard ring surrounds the row. From ``make pictures`` of 2026-12-20 on commit 3c429bf.

Layout
~~~~~~

Neighbouring units are placed 5.8 um apart, at which the kit cells share the bars of their p+
substrate loops. The collector and base of each unit are taken by Metal2 stubs to four Metal3
tracks that run over the units, collectors above the emitters and bases below. Each pair of tracks
crosses twice, in the gaps about a quarter of the units from each end. Between the crossings side B has
the inner collector track and side A the inner base track, and outside them the reverse. The tracks
reach as far beyond the crossings as half the distance between them, so each net runs on the inner
track for exactly half its length. At each crossing the net on the outer track stays on Metal3 and
the net on the inner track jogs under it on Metal2, so that every net jogs once.

The emitters are joined by a Metal2 strap through the middle of the row, 1.555 um wide, which
reaches a pin at each end. You can tie either end or both. With ``-emitter VSS`` the dummies sit on
this strap, and the Metal1 tap strap meets it at a single Via1 in the middle of the row. The tap
strap is then a branch with no through path, and carries none of the emitter current whichever
end you tie. With ``-emitter E`` the dummies are tied to the tap strap by Metal1 columns.

The top bar of the substrate loops is contacted under the Metal1 tap strap, which ties the
substrate to VSS beside every unit. Only the top bar is contacted. Contacted closed loops around the
units would pass for a guard ring, and the ring check could then no longer see an open ring.

Every unit is its own instance in the netlist, with ``Nx=1 le=0.9u we=0.07u`` and no ``m``, so that
each unit draws its own mismatch in simulation.

Current ratings
~~~~~~~~~~~~~~~

The wiring is sized for the unit current against the kit's process specification (section 2.15,
Maximum Current Densities, 11 years at 105 C). Wires of Metal2 and Metal3 carry 2 mA/um above
0.3 um and 0.6 mA below, Metal1 1 mA/um above 0.36 um and 0.36 mA below, and each Via1 or Via2 cut
0.4 mA. Base currents are taken at the least current gain of npn13G2, 300 (section 3.1).

.. list-table:: Sizing rules
   :header-rows: 1

   * - Wire
     - Carries
     - Rule
   * - Stubs, one Via1 and one Via2 cut each
     - one unit's collector current
     - ``-unit_current`` at most 0.4 mA
   * - Collector tracks
     - a side's collector current, at the port
     - 0.4 um, or the next 10 nm above the width that carries it
   * - Crossing jogs on Metal2
     - the current of the units beyond the crossing
     - as wide as the track, with enough Via2 cuts in a row at each end
   * - Emitter return
     - every emitter current, at either end alone
     - a call that exceeds 3.11 mA is refused

At 0.15 mA a unit, the emitter return takes at most 10 units a side. Sixteen units a side need
0.096 mA a unit or less. hbt_pair_u10 and hbt_pair_u16 of the sweep are drawn at these bounds.

Signoff extracts no wire resistance for the pair and judges no current density. ``make check``
therefore reads every built pair back from its GDS and solves the currents in its drawn wiring.
The Metal1 to Metal3 shapes and the Via1 and Via2 cuts are rasterised on the distinct edges of the
shapes, with the typical sheet resistances of section 2.13 and 9 Ohm a cut (section 2.14). Every active unit
draws its collector and base current and returns its emitter current at its kit terminals, and
ngspice solves the network with all ports tied, then with each port of a net that has two ports
alone. Every cross-section of every wire and every cut is held against its rating. The same check
runs in the tests on two more cells at the bounds of the sizing rules above, ten units a side with
the emitters on VSS and one unit at 0.4 mA, which reach 0.987 and 1.000 of a rating in
``make own-tests`` of 2026-12-20. In hbt_pair_u10 and hbt_pair_u16 the emitter return alone carries
0.968 and 0.991 of its rating (``make check`` of 2026-12-20).

.. list-table:: Largest load of each layer, from ``make check`` of 2026-12-20
   :header-rows: 1

   * - Cell
     - Metal1
     - Metal2
     - Metal3
     - Via1 cut
     - Via2 cut
   * - hbt_pair_u1
     - 0.066 of 0.36 mA
     - 0.150 of 0.60 mA
     - 0.150 of 0.80 mA
     - 0.150 of 0.40 mA
     - 0.150 of 0.40 mA
   * - hbt_pair_u4_vss
     - 0.066 of 0.36 mA
     - 0.450 of 0.80 mA
     - 0.600 of 0.80 mA
     - 0.150 of 0.40 mA
     - 0.225 of 0.40 mA
   * - hbt_pair_u10
     - 0.066 of 0.36 mA
     - 3.010 of 3.11 mA
     - 1.500 of 1.52 mA
     - 0.150 of 0.40 mA
     - 0.352 of 0.40 mA
   * - hbt_pair_u16, 0.096 mA a unit
     - 0.042 of 0.36 mA
     - 3.082 of 3.11 mA
     - 1.536 of 1.54 mA
     - 0.096 of 0.40 mA
     - 0.386 of 0.40 mA

In hbt_pair_u4_vss each return pin carries 0.602 mA with both tied, and 1.204 mA of its 3.11 mA
rating alone. No Metal1 section carries more than 0.066 mA, which is found on the 0.24 um collector
bar of a kit unit, so the tap strap carries less than that.

The same run gives the IR drop. The collector tracks drop up to 9.9 mV to the farthest unit of
hbt_pair_u4, which shifts the output a little and leaves the pair's balance alone. The emitters of
hbt_pair_u4_vss sit 0.614 mV (side A) and 0.663 mV (side B) above the return pins on average, so the
wiring adds 0.05 mV to the pair's input offset.

Wiring capacitance
~~~~~~~~~~~~~~~~~~

The tables below give the wiring capacitances that signoff extracted for each side, from
``signoff run signoff/primitives.toml`` (signoff 1.6c) of 2026-12-20. The coupling between the
sides is equal in both directions, as is each net's coupling to the emitter. The capacitance to VSS
differs by 2 to 3 % between the sides of the four-unit pairs. The tracks cross over different
numbers of the substrate loops' vertical bars, which is part of that difference.

.. list-table:: hbt_pair_u4_vss, in fF
   :header-rows: 1

   * - Capacitance
     - Side A
     - Side B
   * - Base to VSS
     - 3.678
     - 3.604
   * - Collector to VSS
     - 3.921
     - 3.868
   * - Base to the other side's collector
     - 0.304 (BA to CB)
     - 0.304 (BB to CA)
   * - Base to own collector
     - 0.077
     - 0.077
   * - Base to base, collector to collector
     - 3.064, 3.074
     - 3.064, 3.074

.. list-table:: hbt_pair_u4, in fF
   :header-rows: 1

   * - Capacitance
     - Side A
     - Side B
   * - Base to VSS
     - 2.274
     - 2.200
   * - Base to E
     - 1.403
     - 1.403
   * - Collector to VSS
     - 2.490
     - 2.439
   * - Collector to E
     - 1.416
     - 1.416
   * - Base to the other side's collector
     - 0.304
     - 0.304

One unit a side has a single gap for both crossings, so side A keeps the short collector stub and
the long base stub, and side B the reverse. In hbt_pair_u1 the base of side A has 0.602 fF to VSS
against 0.496 fF on side B, and the collector 0.571 fF against 0.604 fF.

Checks of the drawn cell
~~~~~~~~~~~~~~~~~~~~~~~~

LVS merges the parallel units of each side, so it cannot tell an interdigitated row from one wired
side after side. ``make check`` reads the order back from the drawn wiring. It follows each unit's
collector and base through Metal1 to Metal3 and the cuts to the port that they reach, and compares
the order with the call that drew the cell and with the reference netlist. For ``abba`` with an
even number of units a side it also holds the centroids of the A and B units equal. A unit whose
collector and base reach different sides stops the check.

Magic reports CIF errors on layer PSD while it writes each pair (13 for hbt_pair_u1, 21 for
hbt_pair_u2 and 37 for the four-unit pairs). Each one lies inside the outline of a kit unit, along
the shared substrate-loop bars and along the contacted top bar. Magic regenerates pSD from the
cell's paint with its own rules (0.03 um around p+ tap outside a transistor's halo), and these
differ from the pSD that the kit draws 0.2 um around its loop. The read-only kit cells are written
as drawn, so the GDS holds the kit's pSD and the parent's own, and the kit's DRC deck passes it. The
build stops on any other CIF entry, or on one of these outside the kit units.

Pair offset
~~~~~~~~~~~

.. list-table:: The release 0.1 sweep, from ``signoff run signoff/primitives.toml`` (signoff 1.6c) of 2026-12-20
   :header-rows: 1

   * - Cell
     - Units a side
     - Area (um2)
     - Wiring capacitance (fF)
     - Input offset, abs(mean) + 3 sigma of 30 samples (mV)
   * - hbt_pair_u1
     - 1
     - 171.35
     - 6.91
     - 16.55
   * - hbt_pair_u2
     - 2
     - 253.83
     - 14.27
     - 11.76
   * - hbt_pair_u4
     - 4
     - 418.78
     - 26.63
     - 5.83
   * - hbt_pair_u4_vss
     - 4, emitters on VSS
     - 418.78
     - 21.97
     - 8.06
   * - hbt_pair_u10
     - 10
     - 918.77
     - 66.81
     - not run
   * - hbt_pair_u16
     - 16, at 0.096 mA a unit
     - 1420.40
     - 105.45
     - not run

The input offset is measured by ``benches/hbt_pair.sp``, an operating point of the extracted cells
at the typical corner, for the sizes that the TIA can use. Each side is diode-connected and fed 0.15 mA a unit, and the offset is the
difference of the two base voltages. The extraction carries the wiring as capacitance only, which
an operating point does not see, so the figure is the device mismatch of the drawn units. The wiring
is judged by the wire check above, whose emitter drop adds 0.05 mV. The base difference reaches the
TIA's outputs one for one, so the TIA's offset bound of 15 mV binds the four-unit pair alone. One
unit a side misses it, and two units a side meet it with little margin, which is why the TIA uses
four. hbt_pair_u4 and hbt_pair_u4_vss are the same circuit with independent mismatch draws, and
their difference shows the spread of a 30-sample estimate.

guard_ring
----------

``finrx::guard_ring`` draws a closed ring of contacted p+ substrate tap around an inner box and
labels each of its sides VSS. The tap is Activ under pSD, with Cont and Metal1 over its whole
length, and it ties the substrate around the HBTs to VSS.

.. code-block:: tcl

   finrx::guard_ring my_ring -inner {0 0 60 8} -width 0.5

.. list-table:: Options
   :header-rows: 1

   * - Option
     - Default
     - Meaning
     - Allowed range
   * - ``-inner``
     - none, you must give it
     - Inner edge of the ring
     - x1 y1 x2 y2 in um, multiples of 0.005 um, x2 above x1 and y2 above y1
   * - ``-width``
     - 0.3
     - Width of the tap and of its Metal1, in um. At 0.3 um a 0.16 um cut has the 0.07 um of
       Activ on each side that the kit requires.
     - 0.3 to 1.51, a multiple of 0.01, and at most 1.85 less the pitch
   * - ``-pitch``
     - 0.34
     - Largest distance between neighbouring contacts, in um. At 0.34 um the cuts are 0.18 um
       apart, the kit's least spacing.
     - 0.34 to 0.925, a multiple of 0.005, and at most 1.85 less the width

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - VSS
     - Metal1
     - The ring, with a pin over each of its four sides

.. figure:: pictures/guard_ring_7x7.png
   :width: 60%
   :alt: Layout of guard_ring_7x7

   guard_ring_7x7, the ring ring_7x7 (``-inner {0 0 7.0 7.4}``) placed around one kit npn13G2, as
   signoff judges it (see Swept rings). From ``make pictures`` of 2026-12-21 on commit 7954766.

The lower and upper sides run the whole width, and the left and right sides fill in between.
The contacts sit on the centre line of the ring, spread evenly along the lower and upper sides
from corner to corner and along the left and right sides between them. Each contact is drawn as
its own 0.16 um cut. Magic places the cuts of a longer contact area on a grid of its own and would
not keep the pitch. The netlist of a ring holds no device.

Tie the ring to VSS at several points, at least once on each side that your routing reaches,
rather than through one pin. The tap ties the substrate only where its current reaches a contact
and a wire, and a single tie leaves the far side of a long ring hanging on the ring's Metal1 and
on the parent's one via.

Contact pitch
~~~~~~~~~~~~~

Every point of the tap must lie within 0.845 um of a contact's cut, taken along x or along y,
whichever is larger. At the narrowest ring, 0.3 um, that is 2.82 squares of tap. The process
specification gives no sheet resistance for salicided Activ. The tap takes that of salicided
GatPoly, which the same salicide step forms, 7.8 Ohm a square at most (Rsil, section 2.7), so
2.82 squares come to 22 Ohm, the largest resistance of one contact on pSD-Activ (section 2.14).
Within this reach the tap adds no more than one contact's resistance to the tie of any point. A
wider ring has fewer squares over the same length, so the same reach holds for every width. The kit's latch-up rule
(LU.d1, 6 um of substrate tie beyond a contact) is looser and is met as well. The unsalicided
pSD-Activ of section 2.13, 79 to 89 Ohm a square, would need cuts closer than the least pitch.

The pitch and width bounds follow from where ``draw`` places the contacts. Two neighbouring cuts
on a side may be 1.69 um apart, the reach on each side. The lower and upper sides leave up to half
a pitch between a corner and their first contact, so the outer corner lies half a pitch and half
a width from that cut's centre, and pitch and width together may reach 1.85 um. A left or right
side shorter than two pitches gets no contact of its own and is reached from the corner contacts
alone, which limits the pitch to 0.925 um. A call past either bound is refused.

Rings around the pair
~~~~~~~~~~~~~~~~~~~~~

With ``-ring 1``, ``finrx::hbt_pair`` draws a ring of the default width and pitch one Activ space
(0.21 um, Act.b) outside its units' substrate loops, and joins it to the Metal1 tap strap at both
ends. The ring is then on the cell's VSS and has no pin of its own, so the pair's ports do not
change. This is deliberate. With ``-emitter VSS`` a pin on the ring would let a parent return the
emitter current through the ring and the 0.4 um tap strap, which are rated for far less than it.
Routes to the pins pass over the ring on Metal2 and Metal3. The ring adds no device to the netlist.
``make check`` solves the wiring of the ringed pairs as well, and the ring carries none of the
pair's current. Each ringed pair's most loaded section has the same load as in the bare pair
(from 0.375 of its rating for one unit a side to 0.997 for sixteen, ``make check`` of 2026-12-20).

The ring adds 22 to 128 um2 to a pair. hbt_pair_u4_vss_ring, the TIA's pair, takes 464.13 um2 of
the 1150 um2 that the plan gives it (``signoff run signoff/primitives.toml`` of 2026-12-20, in the
table below). Magic reports fewer CIF entries on PSD with the ring than without it (7, 11, 19, 19,
43 and 67 from one to sixteen units a side, ``make`` of 2026-12-20), all inside the kit units and
explained as for the bare pairs.

.. list-table:: Rings of the release 0.1 sweep, from ``signoff run signoff/primitives.toml`` (signoff 1.6c) of 2026-12-20
   :header-rows: 1

   * - Cell
     - Drawn with
     - Area (um2)
     - Wiring capacitance (fF)
   * - hbt_pair_u1_ring
     - ``-units 1 -ring 1``
     - 193.04
     - 7.00
   * - hbt_pair_u2_ring
     - ``-units 2 -ring 1``
     - 283.40
     - 14.49
   * - hbt_pair_u2_vss_ring
     - ``-units 2 -emitter VSS -ring 1``
     - 283.40
     - 12.16
   * - hbt_pair_u4_ring
     - ``-units 4 -ring 1``
     - 464.13
     - 27.02
   * - hbt_pair_u4_vss_ring
     - ``-units 4 -emitter VSS -ring 1``
     - 464.13
     - 22.33
   * - hbt_pair_u10_ring
     - ``-units 10 -ring 1``
     - 1006.30
     - 68.03
   * - hbt_pair_u16_ring
     - ``-units 16 -unit_current 0.096 -ring 1``
     - 1548.50
     - 107.39

Every cell of the table passes drc, lvs and pex.

Swept rings
~~~~~~~~~~~

signoff fails the LVS of a cell whose schematic holds no device, and a ring alone has none. The
sweep therefore draws each ring as ``ring_7x7``, ``ring_60x8`` and ``ring_200x8`` and places it, as
a parent does, around one kit npn13G2 in the middle of its inner box. These parents,
``guard_ring_7x7``, ``guard_ring_60x8`` and ``guard_ring_200x8``, are the rings that signoff
judges. Their reference netlist holds the transistor with its substrate terminal on VSS, and its
substrate loop carries no contact, so only the ring ties it to VSS and LVS judges that tie in every
size. The fault untied_ring of ``signoff/primitives.toml``, rings drawn without their contacts,
fails the lvs of guard_ring_7x7 (``port VSS lacks 1 npn13g2 substrate``). The bare rings are
built and ring-checked around their inner boxes, and signoff does not list them.

.. list-table:: Swept rings, each around one npn13G2, from ``signoff run signoff/primitives.toml`` (signoff 1.6c) of 2026-12-20
   :header-rows: 1

   * - Cell
     - Ring drawn with
     - Ports
     - Area (um2)
     - Wiring capacitance (fF)
   * - guard_ring_7x7
     - ``-inner {0 0 7.0 7.4}``
     - C B E VSS
     - 61.74
     - 0.89
   * - guard_ring_60x8
     - ``-inner {0 0 60.0 8.0} -width 0.5 -pitch 0.5``
     - C B E VSS
     - 553.20
     - 0.89
   * - guard_ring_200x8
     - ``-inner {0 0 200.0 8.0} -width 1.0 -pitch 0.68``
     - C B E VSS
     - 2032.70
     - 0.89

The pins C and B lie on the unit's Metal1 collector and base bars, E on its Metal2 emitter pad and
VSS of the parent on the ring's lower left corner, beside the ring's own pins. All three cells
pass drc, lvs and pex.

The ring check
~~~~~~~~~~~~~~

An extraction cannot see a missing or open ring, nor a ring whose contacts lie too far apart.
``make ring-check`` reads every built cell that was drawn with a ring, every guard_ring cell and
every parent, or the cells named in ``CELLS``, back from its GDS in Magic and decides three
things. The ring must be closed, every npn13G2 must lie inside it, and every point of it must lie
within the reach of a contact (see Contact pitch).

.. code-block:: none

   make ring-check CELLS=hbt_pair_u4_vss_ring

The check finds every kit npn13G2 cell through the hierarchy, with its outline, and requires every
emitter window of the layout to lie inside one of them. Each use is followed through its
orientation, so the mirrored and turned halves of a block are read as drawn. The ring is what
lies under Activ, pSD and Metal1 on a net that carries a VSS port, out of NWell and out of every
npn13G2 outline, in pieces joined side to side that hold at least one contact. The nets are
traced through every metal and via from Metal1 to TopMetal2, and a port is a label of the top
cell on any metal. A GDS text without a pin shape, as KLayout writes a label, is a point, and it
names the net of the metal that touches it. The closed, uncontacted p+ loop inside every
kit npn13G2 cell and the contacted top bar of the pair's loops are therefore never taken for the
ring.

These shapes and the outlines are rasterised on compressed coordinates, the distinct x and y
edges of the shapes, inside a frame 1 um beyond them. A 5 nm gap is one column of the raster.
Shapes that lie wholly inside one outline are left out, and a raster above 1e6 cells stops the
check. The check floods once from the frame through every cell that is not ring, to the diagonal
neighbours as well, so that pieces which only touch at a corner do not close. The cell fails
where the flood reaches an npn13G2 outline. For a guard_ring cell, the inner box of its call
takes the place of the npn13G2 outlines. Last, each raster cell of the ring is cut on the edges of
the squares that its contacts reach, 0.845 um beyond each cut, and every part that no square
covers is reported, joined with the parts that touch it. The reach is measured straight, not
along the tap, so tap that passes within 0.845 um of a contact on another arm of the ring counts
as reached. The substrate joins the two arms over that distance.

.. list-table:: Verdicts
   :header-rows: 1

   * - Layout
     - Message after ``FAILED,``
   * - A gap in the ring
     - ``the ring is open: the flood from the cell's edge reaches npn13G2 QA1 at ...``, for every
       unit reached
   * - An npn13G2 beyond the ring's extent
     - ``npn13G2 QD2 at ... lies outside the ring``
   * - No contacted tap on VSS outside the units
     - ``no ring: no substrate tap outside the guarded areas carries Cont and Metal1 on VSS``
   * - No npn13G2
     - ``no npn13G2 in CELL``
   * - An emitter window in no kit cell
     - ``an emitter window at ... lies in no npn13G2 cell, which the check cannot place``
   * - Contacts more than 1.69 um apart, or tap more than 0.845 um beyond its last contact
     - ``the ring from X1 Y1 to X2 Y2 lies more than 0.845 um from every contact``, for each
       stretch

A missing netlist or layout, a layout that Magic cannot read, a label on no metal or where two
nets meet, and a raster above its bound stop the check with a message instead. For each cell it prints what it read and
its verdict, for example:

.. code-block:: none

   ring-check: hbt_pair_u4_vss_ring read 10 npn13G2 cells, a ring of 1 piece, 4 shapes and 390 contacts, raster 51 x 19 (969 cells)
   ring-check: hbt_pair_u4_vss_ring passed, the ring on VSS closes around all 10 npn13G2 cells

The largest raster of the sweep is 147 x 19 cells, for hbt_pair_u16_ring (``make ring-check`` of
2026-12-21). Two faults of ``signoff/primitives.toml`` plant what LVS and DRC pass: open_ring draws
every ring without its right side, and sparse_contacts keeps every seventh contact, 2.38 um apart.
``make ring-check`` finds hbt_pair_u4_vss_ring open in the first and reports its stretches
without a contact in the second. A scratch build of sparse_contacts (2026-12-21, before pair_load_u2_mirrored was added)
passed ``signoff run signoff/primitives.toml --only drc,lvs`` on the 39 cells that the
configuration then listed and failed ``make ring-check`` of hbt_pair_u4_vss_ring with 54
stretches.

rppd_array
----------

``finrx::rppd_array`` draws a row of equal rppd segments from Magic's generator
(``sg13g2::rppd`` with ``bar 0``, ``vias 0`` and no guard ring of its own), joins them in series or
in parallel on Metal1, and places one dummy segment at each end. A guard ring of contacted p+
tap, drawn as for ``finrx::guard_ring``, surrounds the row. It is the body terminal of every
segment and ties both heads of each dummy to VSS.

.. code-block:: tcl

   finrx::rppd_array rf_a -w 1.0 -l 3.6 -segments 3 -current 0.5

.. list-table:: Options
   :header-rows: 1

   * - Option
     - Default
     - Meaning
     - Allowed range
   * - ``-w``
     - 1.0
     - Width of a segment's body in um (Rppd.a)
     - 0.5 to 50, a multiple of 0.01
   * - ``-l``
     - 3.6
     - Length of a segment's body in um, between its heads (Rppd.e)
     - 0.5 to 50, a multiple of 0.01
   * - ``-segments``
     - 1
     - Active segments
     - 1 to 64
   * - ``-connection``
     - ``series``
     - How the active segments are joined
     - ``series``, ``parallel``
   * - ``-dummies``
     - 1
     - 1 places a dummy segment at each end of the row
     - 0, 1
   * - ``-current``
     - 0.2
     - Largest DC current from R1 to R2 in mA, for which the straps are sized
     - above 0, at most 10, and within the rating of a segment (see below)

.. list-table:: Ports, in the order of the subcircuit
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - R1
     - Metal1
     - Lower head of the first segment
   * - R2
     - Metal1
     - Free head of the last segment in series, the upper one for an odd number of segments and
       the lower one for an even number. In parallel, the upper strap.
   * - VSS
     - Metal1
     - The ring, with a pin over each of its four sides. It is the body of every segment.

.. figure:: pictures/rppd_array_3k.png
   :width: 60%
   :alt: Layout of rppd_array_3k

   rppd_array_3k, drawn with ``-w 1.0 -l 3.6 -segments 3 -current 0.5``. Three segments in series
   lie between a dummy at each end, inside the ring. From ``make pictures`` of 2026-12-21 on commit
   7954766.

The segments are 0.18 um apart, the least GatPoly space (Gat.b), so their SalBlock, pSD and
EXTBlock merge into one. In series, neighbouring segments are joined alternately at their upper
and lower heads. In parallel, one strap joins all lower heads and one all upper heads. The ring's
tap keeps 0.55 um from the poly, so that it stays 0.31 um from the EXTBlock (EXTB.c), and 0.22 um
of Metal1 from the straps (M1.e). The reference netlist holds one ``rppd`` subcircuit for each
segment in series, or one with ``m`` in parallel, and one for each dummy with all three terminals
on VSS, which LVS drops.

LVS therefore cannot see a dummy that is missing. ``make check`` reads every built rppd_array back
from its GDS and requires as many segments as the call draws, all from one cell, in one row at the
pitch of the body width and 0.18 um. The fault missing_dummy of ``signoff/primitives.toml``, a row
without its right-hand dummy, is caught by it (``drawn 4 rppd segments, the call draws 5``).

Each segment carries the whole current in series and its share in parallel. A call is refused
when that current exceeds the lesser of the body's rating, 1.2 mA per um of width (process
specification, section 2.8), and 0.3 mA for each contact of a head (section 2.15). The contacts
always bind first, because Magic fits only as many 0.16 um cuts 0.18 um apart into a head as the
width less 0.14 um holds.

.. list-table:: Contacts of a head, counted in the GDS of Magic's generator (2026-12-20), and the largest segment current
   :header-rows: 1

   * - Width (um)
     - 0.5
     - 0.8
     - 1.0
     - 1.5
     - 2.0
     - 2.5
   * - Contacts
     - 1
     - 2
     - 3
     - 4
     - 6
     - 7
   * - Largest current (mA)
     - 0.3
     - 0.6
     - 0.9
     - 1.2
     - 1.8
     - 2.1

The straps carry the whole current. They are 0.3 um of Metal1, rated for 0.36 mA, or for a
larger current the next 10 nm above the width that carries it at 1 mA/um.

EXTBlock
~~~~~~~~

Magic's technology file has no layer for EXTBlock (111/0), so the GDS that it writes has none over
the resistors. ``finrx::write`` therefore runs ``lib/finrx/extblock.py`` with KLayout's Python
module on every rppd_array GDS before it is put in place. The script covers the poly of the
resistors, heads and bodies, 0.18 um all round (Rppd.d) and closes gaps under 0.31 um (EXTB.b).
It runs ``$FINRX_PYTHON``, or ``$PYTHON_EXE``, or ``python3``. When it fails, no cell is left.

The kit's DRC deck does not ask for EXTBlock where it is missing. rppd_array_3k with its EXTBlock
removed passed drc (``signoff run --only drc`` of a scratch configuration, 2026-12-20, on the
cell as drawn at commit ec7a98c). ``make check`` therefore reads every built GDS back with the
same script, whatever call drew it, and fails a resistor whose poly lacks 0.18 um of pSD
(Rppd.b) or of EXTBlock (Rppd.d), or two blocks closer than 0.31 um. A resistor is the poly that
touches the PolyRes marker, which Magic writes. The script reads the hierarchy with every
placement's rotation and mirror. The fault no_extblock of ``signoff/primitives.toml``, a build
without the step, is caught by it.

cmim_array
----------

``finrx::cmim_array`` draws square cap_cmim units from Magic's generator (``sg13g2::cap_cmim``)
in rows and columns, with an optional ring of dummy units around them. The MIM lies between
Metal5, the bottom plate, and its own top plate, which Vmim ties to TopMetal1.

.. code-block:: tcl

   finrx::cmim_array cd -side 3.3 -rows 3 -columns 3

.. list-table:: Options
   :header-rows: 1

   * - Option
     - Default
     - Meaning
     - Allowed range
   * - ``-side``
     - 5.0
     - Side of a unit's MIM in um. At 2 um the unit's TopMetal1 is 1.64 um wide (TM1.a).
     - 2.0 to 30, a multiple of 0.01
   * - ``-rows``, ``-columns``
     - 1
     - Active units
     - 1 to 16
   * - ``-dummies``
     - 0
     - 1 surrounds the active units with a ring of dummy units, open in the middle of its lower row
     - 0, 1

.. list-table:: Ports, in the order of the subcircuit
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - PLUS
     - TopMetal1
     - Top plates, on one sheet over the active units. Without dummies the pin lies on the sheet's
       lower left corner, and with dummies at the outer end of the track through the ring.
   * - MINUS
     - Metal5
     - Bottom plates, on one sheet, with its pin on the lower left corner

.. figure:: pictures/cmim_array_150f.png
   :width: 60%
   :alt: Layout of cmim_array_150f

   cmim_array_150f, drawn with ``-side 3.3 -rows 3 -columns 3``. Nine units lie on one Metal5 sheet
   under one TopMetal1 sheet, without dummies. From ``make pictures`` of 2026-12-20 on commit
   3c429bf.

Layout
~~~~~~

The MIMs are 0.6 um apart (MIM.b), and one Metal5 sheet reaches 0.6 um beyond them (MIM.c). The
TopMetal1 sheet covers the active units from the outer edges of their TopMetal1. Nothing else is
drawn on TopMetal1 without dummies, so you can reach the whole sheet there.

With dummies, the dummy units' TopMetal1 is joined into a ring and tied to the Metal5 sheet
through one TopVia1 in each gap between two dummies, so that both plates of a dummy are on MINUS.
The ring and the active sheet are on different nets and must be 1.64 um apart (TM1.b), so the MIMs
of an array with dummies are 1.24 um apart, and up to 1.28 um below a side of 2.04 um, where the
generator's TopMetal1 inset shrinks. A closed ring would fence PLUS in, and PLUS could then leave
only on TopMetal2. The ring therefore leaves out the dummy in the middle of its lower row, in
column floor(n / 2) of its n columns counted from 0, and the two gaps beside that place get no
tie. PLUS runs out through the opening on a TopMetal1 track as wide as a unit's TopMetal1, from
the active sheet down to the lower edge of the Metal5 sheet, with its pin at the outer end. The
dummies beside the track are as far from it as the ring is from the sheet. The reference netlist
holds one ``cap_cmim`` subcircuit with ``m`` for the active units and one for the dummies with
both plates on MINUS, which LVS drops.

``make check`` reads every built cmim_array back, because LVS sees neither the dummies nor a
fenced net. It requires the following:

- as many units as the call draws, all from one cell, on the grid of the call with exactly the
  opening empty
- as many TopVia1 ties as the call draws, and at least one on every TopMetal1 piece of the
  dummies
- the top plates of the active units on one TopMetal1 piece, which holds no dummy
- where the cell holds other TopMetal1, a PLUS piece that reaches the cell outline

The fault closed_cmim_ring of ``signoff/primitives.toml`` draws the lower row of the ring whole
across the opening and leaves the track out. DRC and LVS pass it, and ``make check`` finds the
PLUS TopMetal1 of cmim_array_150f_ring 5.34 um inside the outline.

Plates in the TIA
~~~~~~~~~~~~~~~~~

The Metal5 plate carries most of the capacitance to the substrate. In the closed ring that was
drawn before the opening, cmim_array_150f carried 9.389 fF from Metal5 to the substrate, 6 % of
the capacitor, against 0.040 fF on the top plate (``make characterise`` of 2026-12-20 on commit
ec7a98c). In the TIA you must therefore tie MINUS, the Metal5 plate, to VSS, where that
capacitance does no harm, and take PLUS to the TIA's dummy input.

The TIA's dummy-input capacitor CD stands in for the off-chip photodiode's 150 fF. It has no
partner on the chip to match, and a ring would more than triple its area, so CD is
cmim_array_150f, drawn without dummies. The ring form stays in the sweep as
cmim_array_150f_ring.

.. list-table:: The 150 fF arrays, from ``make characterise`` and ``signoff run signoff/primitives.toml`` of 2026-12-20, typical corner
   :header-rows: 1

   * - Cell
     - Area (um2)
     - PLUS to substrate
     - MINUS to substrate
   * - cmim_array_150f
     - 151.29
     - 1.529 fF
     - 2.434 fF
   * - cmim_array_150f_ring
     - 513.48
     - 0.275 fF
     - 9.106 fF

hv_mirror
---------

``finrx::hv_mirror`` draws a current mirror of thick-oxide MOS devices from Magic's generator
(``sg13g2::sg13_hv_nmos`` or ``sg13g2::sg13_hv_pmos``). Every unit is the same device of one or
more fingers. The reference units are diode-connected, each output has an integer number of
units for each reference unit, and a dummy unit at each end of the row has its gate, drain and
source on the rail. A ring of contacted tap surrounds the row and is the bulk. For nmos it is p+
substrate tap, and for pmos n+ tap in an NWell that covers the whole cell.

.. code-block:: tcl

   finrx::hv_mirror assist -type pmos -w 4.0 -l 0.5 -fingers 4 -ratios {3 3} -current 0.05

.. list-table:: Options
   :header-rows: 1

   * - Option
     - Default
     - Meaning
     - Allowed range
   * - ``-type``
     - ``nmos``
     - ``nmos`` draws sg13_hv_nmos with the rail VSS, ``pmos`` sg13_hv_pmos with the rail VDD
     - ``nmos``, ``pmos``
   * - ``-w``
     - 2.0
     - Width of one finger in um. A contact row across the channel needs 0.3 um.
     - 0.3 to 20, a multiple of 0.01
   * - ``-l``
     - 0.45
     - Gate length in um, at least the kit's shortest thick-oxide gate: 0.45 um for nmos and 0.4 um
       for pmos
     - 0.45 (nmos) or 0.4 (pmos) to 20, a multiple of 0.01
   * - ``-fingers``
     - 2
     - Fingers of one unit
     - 1 to 8
   * - ``-ratios``
     - 1
     - Output current over the reference current, one whole number for each output
     - one to four numbers, each 1 to 16
   * - ``-reference``
     - 1
     - Units of the reference. Each output has its ratio times as many.
     - 1 to 4
   * - ``-dummies``
     - 1
     - 1 places a dummy unit at each end of the row
     - 0, 1
   * - ``-current``
     - 0.05
     - Reference current in mA, for which the strips, buses and gate line are sized
     - above 0, at most 5
   * - ``-bus_space``
     - 0.22
     - Space in um between neighbouring Metal2 buses. A wider space lowers the coupling between
       the outputs, and the ring moves down with the lowest bus.
     - 0.22 to 5, a multiple of 0.01
   * - ``-outer``
     - drain
     - Terminal of the first and last strip of each unit. With source and an even number of
       fingers, no drain faces a neighbouring unit, so the outputs do not couple across the
       gaps between units.
     - drain, source

.. list-table:: Ports, in the order of the subcircuit
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - IREF
     - Metal1
     - Gate line over the row, joined to the reference units' drains. The pin is a square at its
       left end.
   * - VSS or VDD
     - Metal2
     - The rail: every source and the dummies. A bus under the row, with a square pin at its left
       end.
   * - OUT1 to OUTn
     - Metal2
     - Drains of each output's units, on a bus each under the rail, with a square pin at its left
       end
   * - B
     - Metal1
     - The ring, with a pin over each of its four sides. Tie it to VSS for nmos and to VDD for
       pmos.

.. figure:: pictures/hv_mirror_p33.png
   :width: 90%
   :alt: Layout of hv_mirror_p33

   hv_mirror_p33, the TIA's current assist, drawn with the call above. From left to right the
   units are D 1 2 1 R 2 2 1 D, under the IREF gate line and over the VDD, OUT1 and OUT2 buses.
   From ``make pictures`` of 2026-12-21 on commit 7954766.

Layout
~~~~~~

The generator draws each unit with ``guard 0``, ``conn_gates 1``, ``botc 0`` and no vias, so its
gates are joined by one Metal1 strip along the top and its source and drain strips are free at
the bottom. Neighbouring units keep 0.21 um of Activ between them (Act.b). The library reads the
unit's Activ and Metal1 back from the generated cell, and stops if they are not the source and
drain strips and the single gate strip that it expects.

The gate line joins the gate strips of every active unit. The drain strips of the reference units
reach up to it in Metal1, which makes the reference diode-connected without a via. Every strip
runs down in Metal1 to its bus, where one Via1 lands on it. The dummies' strips reach up to their
own gate strips and down to the rail. The ring keeps 0.5 um of tap from the units' Activ and
0.22 um of Metal1 from the gate line and the lowest bus. Thick gate oxide covers the ring too,
because the tap is drawn with the generator's thick-oxide types, and the pmos NWell reaches
0.62 um beyond the ring's n+ tap (NW.e1).

The units of each group are split evenly about the centre of the row. The middle of the row holds
one unit of each group whose count is odd, with the reference in the centre. Every group whose
count is even therefore lies on a common centroid. In hv_mirror_p33 the two outputs of three
units each are 1.343 um off the centre, one on each side, and in hv_mirror_p22, drawn with
``-reference 2``, every group is centred (``make check`` of 2026-12-20 on commit 76da8fc). Choose ``-reference 2`` where the outputs must match
each other.

.. list-table:: Orders of the sweep, from ``make check`` of 2026-12-20 on commit 76da8fc
   :header-rows: 1

   * - Cell
     - Call
     - Drawn order
   * - hv_mirror_n1
     - ``-type nmos -w 4.0 -l 0.5 -fingers 2 -ratios 1``
     - D1RD
   * - hv_mirror_n4
     - ``-type nmos -w 1.0 -l 0.45 -fingers 1 -ratios 4 -current 0.02``
     - D11R11D
   * - hv_mirror_n22
     - ``-type nmos -w 2.0 -l 0.9 -fingers 2 -ratios {1 1} -reference 2 -current 0.1``
     - DR1221RD
   * - hv_mirror_p1
     - ``-type pmos -w 1.0 -l 0.4 -fingers 1 -ratios 1 -current 0.01``
     - D1RD
   * - hv_mirror_p33
     - ``-type pmos -w 4.0 -l 0.5 -fingers 4 -ratios {3 3}``
     - D121R221D
   * - hv_mirror_p22
     - ``-type pmos -w 4.0 -l 1.0 -fingers 2 -ratios {2 2} -reference 2 -current 0.1``
     - D12R1221R21D

The reference netlist holds one subcircuit line for each group with its units as ``m``, and one
for the dummies with drain, gate and source on the rail. LVS merges the units of a group and
cannot see their order, so ``make check`` reads every built mirror back. It takes each unit's
drain, source and gate nets from the Metal1 under its strips, through the unit's orientation,
and requires the order of the call. The fault mirror_order of ``signoff/primitives.toml``, with
the outputs of hv_mirror_p33 wired as D111R222D, passes LVS and is caught by it.

Current ratings
~~~~~~~~~~~~~~~

A call is refused when one source or drain strip would carry more than the least of its Metal1,
0.26 um wide and rated for 0.36 mA, its contacts, counted in the generated unit, at 0.3 mA each
and its Via1 at 0.4 mA (process specification, section 2.15). A unit of an even number of
fingers has one source strip fewer than drain strips, and that count binds. The rail carries
the reference and every output, and each bus is 0.3 um of Metal2, rated for 0.6 mA, or the next
10 nm above the width that carries its current at 2 mA/um. ``make check`` solves the currents
of the drawn wiring, with each active unit drawing the call's unit current through its strips,
and holds every cross-section and cut against its rating. The most loaded wire of the sweep is
the rail of hv_mirror_p22, which carries 0.5 mA at 0.833 of its rating, and that of
hv_mirror_p33 carries 0.35 mA at 0.583 (``make check`` of 2026-12-20 on commit bfc4e11). Both
are the sum of the reference and output currents of their calls.

Ratio
~~~~~

``make characterise`` runs ``benches/hv_mirror.sp`` on the extracted mirrors at the three
corners. Each mirror takes its drawn current at IREF, with the pmos bulk on VDD and the nmos
bulk on VSS. Every output is held at the voltage of the reference's drain, so that output and
reference units see the same drain-source voltage. The script holds each output's current over
the reference current against the ratio of the call within 5 % at the typical corner. Every
output of the sweep gave its ratio to five digits at all three corners (``make characterise``
of 2026-12-20 on commit bfc4e11). The extraction gives capacitance only, so this figure checks
the wiring of each output and not the matching of the units. The bench also prints each ratio
with the output at half the supply, where channel-length modulation shows.

.. list-table:: Ratios with the output at half the supply, and the reference's gate-source voltage at 50 uA, from ``signoff sim signoff/primitives.toml mirror`` of 2026-12-20 on commit bfc4e11
   :header-rows: 1

   * - Figure
     - Typical
     - Worst
     - Best
   * - hv_mirror_n1, OUT1
     - 0.9833
     - 0.9694
     - 1.0022
   * - hv_mirror_n4, OUT1 (4)
     - 3.850
     - 3.774
     - 3.947
   * - hv_mirror_p33, OUT1 (3)
     - 2.978
     - 2.968
     - 2.987
   * - hv_mirror_p22, OUT1 (2)
     - 1.981
     - 1.971
     - 1.988
   * - hv_mirror_n1, VGS of the reference
     - 0.836 V
     - 0.891 V
     - 0.778 V
   * - hv_mirror_p33, VSG of the reference
     - 0.917 V
     - 0.946 V
     - 0.885 V

The kit's mismatch models spread the ratios. Over 30 samples of ``signoff sim
signoff/primitives.toml mirror --samples 30`` (2026-12-20, on the tree of commit 438192f with
the mirror code of bfc4e11), one sigma of each output's ratio was as below, in percent of the
ratio. Larger units and a reference of two units narrow it, as in hv_mirror_p22.

.. list-table:: One sigma of the ratio over 30 mismatch samples, typical corner, output at the reference's drain voltage
   :header-rows: 1

   * - Cell
     - Unit W/L (um)
     - OUT1
     - OUT2
   * - hv_mirror_n1
     - 8/0.5
     - 4.3 %
     -
   * - hv_mirror_n4
     - 1/0.45
     - 5.2 %
     -
   * - hv_mirror_n22
     - 4/0.9
     - 1.6 %
     - 1.2 %
   * - hv_mirror_p1
     - 1/0.4
     - 3.7 %
     -
   * - hv_mirror_p33
     - 16/0.5
     - 1.3 %
     - 1.1 %
   * - hv_mirror_p22
     - 8/1.0
     - 0.44 %
     - 0.52 %

The thick-oxide devices need a large gate voltage. At 50 uA, ss, 85 C, a 4 um wide and 1 um
long sg13_hv_pmos needs 1.66 V, more than the supply of 1.425 V at that corner, and W/L of 32
brings it to 0.98 V (a schematic run of ngspice with the kit's models, 2026-12-20). The sweep's
TIA mirrors are sized for that: each unit of hv_mirror_p33 has W/L = 32 and each of hv_mirror_n1
W/L = 16.

Parents
-------

A parent places built cells and wires them, as a block places its primitives. It is drawn with
``finrx::parent`` in a Magic session that draws no primitive, and it places each built cell with
``finrx::place_built``, which reads ``build/gds/CELL.gds`` once with ``gds readonly true``. Magic
then writes every placed cell back exactly as it was signed off.

.. code-block:: tcl

   finrx::parent my_load {
       finrx::place_built rppd_array_3k 0 0 XR
       finrx::pin R1 metal1 1.2 -0.27 2.16 0.23 1
       finrx::pin R2 metal1 3.56 4.23 4.52 4.73 2
       finrx::pin VSS metal1 -0.85 -0.85 -0.55 -0.55 3
       list {R1 R2 VSS} {"XR R1 R2 VSS rppd_array_3k"}
   }

.. list-table:: Calls for a parent
   :header-rows: 1

   * - Call
     - Does
   * - ``finrx::parent NAME SCRIPT``
     - Draws the cell NAME with SCRIPT and writes its GDS and netlist. The netlist holds the
       subcircuits of the built cells that it places, each once, before its own.
   * - ``finrx::place_built CELL X Y NAME ?ORIENTATION?``
     - Places the built CELL as the instance NAME, with its origin at X Y.
   * - ``finrx::built_view CELL``
     - Returns the outline of the built CELL and the rectangles of its pins by name, in its own
       um, so that a parent can place and wire it from its ports.
   * - ``finrx::place CELL X Y NAME ?ORIENTATION?``
     - Places a kit cell, such as npn13G2, that the library read read-only from the kit's GDS.
   * - ``finrx::wire LAYER X1 Y1 X2 Y2 CURRENT``
     - Paints a wire and stops if it is too narrow for CURRENT (process specification,
       section 2.15, the narrow side of the rectangle taken as its width).
   * - ``finrx::cuts TYPE X Y CURRENT``
     - Draws a row of cuts along x, centred on X Y and 0.42 um apart, as many as CURRENT needs,
       and returns the length of the row.
   * - ``finrx::pin NAME LAYER X1 Y1 X2 Y2 INDEX``
     - Labels the port NAME on LAYER over the rectangle, as port number INDEX.

.. list-table:: Arguments
   :header-rows: 1

   * - Argument
     - Default
     - Meaning
     - Allowed range
   * - NAME of ``finrx::parent``
     - none
     - Name of the parent cell
     - a letter followed by letters, digits or ``_``
   * - SCRIPT
     - none
     - Tcl script, run in the caller's scope, that places and wires the cells. It returns the
       ports, in the order of the subcircuit, and the instance lines of the netlist, as two lists.
     - Every cell that it places must be a built cell placed with ``finrx::place_built`` or a
       kit cell placed with ``finrx::place``.
   * - CELL
     - none
     - Cell to place or read
     - For ``finrx::place_built`` and ``finrx::built_view``, a cell with ``build/gds/CELL.gds``
       and ``build/netlist/CELL.spice`` that this Magic session did not draw. For
       ``finrx::place``, a cell of the kit's ``sg13g2_pr.gds``.
   * - NAME of the placing calls
     - none
     - Instance name, as in the instance lines that SCRIPT returns
     - any
   * - X, Y, X1, Y1, X2, Y2
     - none
     - Coordinates in the parent, in um
     - any
   * - ORIENTATION
     - 0, not turned
     - Magic orientation of the placed cell
     - 0, 90, 180, 270, h, v, 90h, 90v
   * - LAYER
     - none
     - Layer of the wire or pin
     - metal1 to metal5 for a wire, any layer of Magic's technology for a pin
   * - TYPE
     - none
     - Cut of the row, 0.2 um square
     - via1 to via4
   * - CURRENT
     - none
     - DC current of the wire or of the row of cuts, in mA
     - For a wire, at most its rating: Metal1 1 mA/um above 0.36 um of width and 0.36 mA
       below, Metal2 to Metal5 2 mA/um above 0.3 um and 0.6 mA below. A row of cuts takes any
       current, with one cut for each 0.4 mA, and at least one.
   * - INDEX
     - none
     - Number of the port, from 1 in the order of the subcircuit
     - 1 and up

A cell drawn earlier in the same session is not the cell that was signed off. Magic writes a
generated rppd a second time without its pSD, and EXTBlock exists only in the primitive's own GDS,
so such a parent loses all its resistors in LVS and in extraction. A parent of a pair drawn in the
session also collects Magic's PSD disagreements of the pair, 19 of them for ``-units 4 -emitter
VSS -ring 1`` (a scratch run of 2026-12-20), which the build would stop on. The library therefore refuses it in
three places. ``finrx::place_built`` refuses a cell that the session drew, and stops when reading
a built GDS replaces a cell that the session drew, such as a generator's rppd unit of the same
size. Every draw, primitive or parent, refuses a use whose cell was neither read read-only from a
GDS nor drawn by Magic's generator for that primitive. ``make`` therefore draws the primitives of
``sweeps/`` in one Magic and the parents of ``sweeps/parents/`` in a second one.

signoff extracts no wire resistance and judges no current density, so a parent draws every wire
that carries current with ``finrx::wire`` and every via row with ``finrx::cuts``.

The composition cell
~~~~~~~~~~~~~~~~~~~~

``pair_load_u2`` (``sweeps/parents/pair_load.tcl``) is the TIA's core in small. It places
hbt_pair_u2_vss_ring, two units a side with the emitters on VSS inside its ring, and one
rppd_array_3k load on each collector, RLA beside the pair and RLB beyond it, all read from their
built GDS. It takes its positions and pins from ``finrx::built_view``. Each collector runs left on
the extension of its Metal3 track and drops onto its load's R1 through one Via2 and one Via1. The
loads' R2 join on a Metal2 VDD strap. A Metal2 strap ties the left end of the emitter return to
RLA's ring, and a Metal1 bridge ties RLB's ring to RLA's. The cell shows how parents compose and
is not balanced. CB's track passes over RLA and CA's over nothing, whereas the TIA's two halves
will be mirror images.

.. list-table:: Ports of pair_load_u2, in the order of the subcircuit
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - BA, BB
     - Metal3
     - Bases, the ends of the pair's base tracks
   * - CA, CB
     - Metal3
     - Collectors, joined to R1 of RLA and of RLB
   * - VDD
     - Metal2
     - The strap over both loads' R2
   * - VSS
     - Metal2
     - The left end of the emitter return, tied to both loads' rings

.. figure:: pictures/pair_load_u2.png
   :width: 100%
   :alt: Layout of pair_load_u2

   pair_load_u2. RLB and RLA lie left of hbt_pair_u2_vss_ring, the collectors run left to their R1,
   and the VDD strap lies over both loads' R2. From ``make pictures`` of 2026-12-21 on commit
   7954766.

At the pair's 0.15 mA a unit each collector carries 0.3 mA on 0.4 um of Metal3, rated for 0.8 mA,
and through one cut of each via, rated for 0.4 mA. The VDD strap is 0.5 um wide and carries
0.6 mA of its 1.0 mA. The VSS strap is as high as the emitter return's pin, 1.555 um, and carries
the whole emitter current, 0.602 mA, of its 3.11 mA. The build stops if any of these wires were
too narrow.

In ``signoff run signoff/primitives.toml`` of 2026-12-20 (signoff 1.6c), pair_load_u2 passes drc,
lvs and pex with an area of 410.84 um2 and 28.59 fF of wiring capacitance. ``make check`` of the
same day finds its 10 rppd, segments and dummies, under pSD and EXTBlock, and ``make ring-check``
finds its ring closed around all 6 npn13G2 cells.

``pair_load_u2_mirrored`` is the same cell drawn mirrored about x = 0, as one half of the TIA is
drawn against the other. Every use is placed sideways (``0h``), the loads lie right of the pair
and every wire is mirrored with them. It holds the checks of drawn cells to turned uses on every
build. In ``signoff run signoff/primitives.toml`` of 2026-12-21 it passes drc, lvs and pex with
the same 410.84 um2 and 28.59 fF as pair_load_u2, ``make check`` finds its 10 rppd under pSD and
EXTBlock, and ``make ring-check`` finds its ring closed around all 6 npn13G2 cells.

.. figure:: pictures/pair_load_u2_mirrored.png
   :width: 100%
   :alt: Layout of pair_load_u2_mirrored

   pair_load_u2_mirrored, the mirror image of pair_load_u2. From ``make pictures`` of 2026-12-21
   on commit 7954766.

Characterisation
----------------

``make characterise`` runs the benches ``benches/rppd_array.sp`` and ``benches/cmim_array.sp``
with ``signoff sim signoff/primitives.toml BENCH --corner NAME`` on the extracted cells of the
sweep, at the typical, worst and best corners, and holds each typical value within 5 % of a hand
value. A cell named in ``CELLS`` alone is held. The rppd bench drives each array with 10 mV from
R1 to R2 and divides by the current. The cmim bench drives each array at 1 MHz on one plate with
the other plate on ground through a zero-volt source, whose current gives the capacitance between
the plates. The rest of the drive current is the driven plate's capacitance to the substrate,
and the bottom plate on MINUS must carry more of it than the top plate. An array drawn with its
plates exchanged fails there, which the fault swapped_plates of ``signoff/primitives.toml``
plants with a reference netlist that follows the exchange, so that LVS still matches.

The hand values come from the kit's process specification. A segment of width w and length l, in
um, has 260 l / (w + 0.006) Ohm of body (sheet resistance and line width delta, section 2.8) and
35 / w Ohm at each head (metal-to-body resistance). A unit of side s has 1.5 s² fF of area and
0.04 · 4s fF of perimeter capacitance (section 2.12). The TopMetal1 sheet adds 0.0425 fF/um2
(section 2.17) where it lies over Metal5 between the MIMs, and with dummies the PLUS track adds
the same over its whole length. With dummies, the walls of the sheet and of the track, 2 um high
(section 2.16), face the dummies' TopMetal1 1.64 um away across oxide of relative permittivity
4.1 (section 1.1), except above the opening and the gaps beside it.

.. list-table:: The sweep, from ``make characterise`` and ``signoff run signoff/primitives.toml`` (signoff 1.6c) of 2026-12-20
   :header-rows: 1

   * - Cell
     - Drawn with
     - Area (um2)
     - Hand
     - Extracted, typical
     - Worst
     - Best
   * - rppd_array_500
     - ``-w 1.0 -l 3.6 -segments 2 -connection parallel -current 1.0``
     - 44.73
     - 500.21 Ohm
     - 497.45 Ohm, -0.55 %
     - 547.47 Ohm
     - 449.44 Ohm
   * - rppd_array_3k
     - ``-w 1.0 -l 3.6 -segments 3 -current 0.5``
     - 46.53
     - 3001.3 Ohm
     - 2984.7 Ohm, -0.55 %
     - 3284.8 Ohm
     - 2696.6 Ohm
   * - rppd_array_10k
     - ``-w 0.5 -l 3.6 -segments 5 -current 0.15``
     - 39.43
     - 9949.0 Ohm
     - 9840.6 Ohm, -1.09 %
     - 10829 Ohm
     - 8892.2 Ohm
   * - rppd_array_least
     - ``-w 0.5 -l 0.5``
     - 11.29
     - 396.92 Ohm
     - 393.91 Ohm, -0.76 %
     - 414.71 Ohm
     - 375.23 Ohm
   * - cmim_array_50f
     - ``-side 2.85 -rows 2 -columns 2``
     - 56.25
     - 50.845 fF
     - 51.289 fF, +0.87 %
     - 56.174 fF
     - 46.405 fF
   * - cmim_array_150f
     - ``-side 3.3 -rows 3 -columns 3``
     - 151.29
     - 152.80 fF
     - 153.61 fF, +0.53 %
     - 168.35 fF
     - 138.88 fF
   * - cmim_array_150f_ring
     - ``-side 3.3 -rows 3 -columns 3 -dummies 1``
     - 513.48
     - 156.79 fF
     - 160.63 fF, +2.45 %
     - 175.37 fF
     - 145.90 fF
   * - cmim_array_400f
     - ``-side 4.66 -rows 3 -columns 4``
     - 354.46
     - 401.89 fF
     - 403.20 fF, +0.33 %
     - 442.38 fF
     - 364.03 fF
   * - cmim_array_least
     - ``-side 2.0 -dummies 1``
     - 95.26
     - 6.9660 fF
     - 8.0141 fF, +15.05 %, a listed miss
     - 8.6156 fF
     - 7.4128 fF

The worst corner is ss with resistors and capacitors at wcs, 85 C and 1.425 V. The best corner
is ff with both at bcs, -40 C and 1.575 V. The kit's rppd model widens the body by 6 nm twice,
once in its subcircuit and once in the r3_cmc model, so every extracted resistance lies 0.5 to
1.1 % under the hand value. The capacitors lie above it by the fringe fields that the hand value
leaves out. At the least unit with dummies, where the PLUS track's edges over Metal5 are long
against the unit, that fringe reaches 15 %, beyond the 5 %, and cmim_array_least stays a listed
miss of ``scripts/characterise.tcl``. It is printed with its reason and not counted, and once it
passes the script fails until it leaves the list.

Every cell of the table passes drc, lvs and pex. Their wiring capacitances are 0.80 to 5.90 fF for
the resistors and 2.80 to 18.25 fF for the capacitors (the same signoff run). signoff runs
neither bench itself, because no row of the specification uses them.

Areas
-----

The table below gives the area and the wiring capacitance of every cell that signoff judges, from
the last ``signoff run signoff/primitives.toml`` before the table was written. ``make areas``
writes it from that run's ``build/signoff/primitives/report.json`` and names the run in its
title. The other figures of this guide name their own runs.

.. include:: areas.rst
