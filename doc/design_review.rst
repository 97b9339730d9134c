Design review
=============

Rows 1 to 8 are the findings of the design review of the plan. That review read the plan against
the requirements and the locked specification, and backed its numbers with short ngspice runs on a
schematic of the starting circuit. Row 9 comes from a second reading of the plan, in which nothing
was simulated. Rows 10 to 15 come from a layout review of hbt_pair at commit 394cb2b, which read the
primitive and probed it in scratch copies. Rows 16 to 22 come from a review of the guard ring,
its check, rppd_array and cmim_array at commit ec7a98c, which read them and placed their built
cells in parents in Magic and KLayout. Rows 23 to 26 come from a review of the TIA's schematic, its
benches and its user guide at commit cf4daba, which ran its own benches beside them. Rows 27 to 30
come from a review of the TIA's step, trnoise, offset, supply-rejection and S-parameter benches at
commit 2e8882f, which rebuilt K, the step and the noise row by other means and ran
``scripts/response.tcl`` on the AC response of another design. Rows 31 to 37 come from a review
of the TIA's floorplan in ``doc/tia.rst`` and of the first draft of ``blocks/tia/tia.tcl`` on
2026-12-21, by one reviewer with no part in the layout, who extracted the built cells with Magic
and ran copies of the benches with the parasitics added. Rows 38 and 39 come from a review of the
laid-out TIA on main at a9c0963, by one reviewer who extracted it with ``signoff extract`` and ran
its own decks on the extracted netlist. They are rows 24 and 26 of the plan's review. The last
column names the run or test that has covered each row so far, or says that none has and which
part will run it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Every kit npn13G2 cell has its own closed p+ Activ loop (6.3 by 6.7 um) with no contacts.
       A ring check that takes all p+ tap as ring stops its flood at that loop, so an open guard
       ring passes. A check that demands exactly one loop fails the clean pair.
     - high
     - The ring is the substrate tap that carries Cont and Metal1 and is on VSS. The flood runs
       from the cell boundary inward and fails when it touches an npn13G2 outline. No HBT, no
       ring or an unreadable layout fails. hbt_pair contacts only the straight top bar of its
       units' loops, never a closed loop, so that no contacted loop can stand in for the ring.
     - ``make own-tests`` of 2026-12-20: the rings of 1, 2 and 4 units a side and of the TIA's
       pair pass (``ring_check-clean-*``). Each side deleted on each of these, 16 cases, is found
       open (``ring_check-open-*``), and so are a 5 nm gap, sides that touch only at a corner and a
       side under NWell.
       The pair without its ring, a ring on no VSS port and a ring without contacts have no ring,
       a unit moved out lies outside it, and a ring with no npn13G2 fails. A missing or unreadable
       layout stops ``scripts/ring_check.tcl`` (``ring_script-*``). ``make ring-check`` passes
       the nine built cells with rings, and the fault open_ring of signoff/primitives.toml is
       caught by it (``signoff run signoff/primitives.toml`` of 2026-12-20).
   * - 2
     - A flood on the 5 nm grid has 3e7 cells for the four-unit pair and 3e8 for an open ring on
       the TIA, which takes minutes to 40 minutes and up to 70 GB in Tcl.
     - high
     - Rasterise on compressed coordinates, the distinct edges of the shapes.
     - The raster is on compressed coordinates. The test ``ring_check-raster-largest`` holds the
       raster of sixteen units a side within 1e6 cells, and ``ring_check-raster-limit`` stops the
       check one cell above its bound. ``make ring-check`` of 2026-12-20 gives that cell a raster
       of 147 x 19. A 5 nm gap opens the ring and a 5 nm neck keeps
       it closed (``ring_check-gap``, ``ring_check-neck``). The ring check of ``make ring-check``
       on commit eab4bfa (2026-12-21) reads the laid-out TIA on a raster of 193 x 83 (16019 cells)
       and finds its ring closed around all ten npn13G2 cells.
   * - 3
     - The S-parameter ports are DC-coupled 50 Ohm sources. IN sits at 1 mV, the input transistor
       is off, K reads a false 1.73 and vce_sparam is judged on an amplifier that is off.
     - medium
     - Ideal series blocking capacitors in the bench, which prints v(IN) and v(OUTP).
     - ``benches/tia_sparam.sp`` reaches each port through 1 mF (1 uF until commit 9121333) and
       holds a copy of the op bench's circuit. The row ``sparam_bias`` of ``signoff/tia.toml`` holds the larger shift of v(IN) and
       v(OUTP) from the copy's to 1 mV at every corner, 3.3e-11 mV at most in ``signoff run
       signoff/tia.toml`` of 2026-12-21 on commit d30e134. Without the capacitors the shift read
       801 mV and K 1.67 (a scratch run of 2026-12-21). The tests ``tia_benches-bias-*`` hold the
       bench's v(IN) and v(OUTP) against the op bench's own run within 1 mV at the three corners.
       The least K was then 0.47 to 0.58, and the output resistors of 150 Ohm lifted it to 1.37 to
       1.40 (``doc/tia.rst``, Stability). After extraction it is 1.48 to 1.54, least at 10 kHz,
       the bottom of the sweep since commit 9121333 (``signoff run signoff/tia.toml`` of
       2026-12-21 on commit d5e5a49).
   * - 4
     - Two units a side give abs(mean) + 3 sigma of 12 to 14.9 mV over 30 seeds, against 15 mV.
       Units written with m share one mismatch draw, which makes it worse.
     - medium
     - Four units a side, each its own instance in every netlist.
     - In part. The test hbt_pair-netlist-no-m holds every unit as its own instance without m.
       The pair bench of signoff/primitives.toml (run of 2026-12-20, signoff 1.6c) gave
       5.83 mV for the extracted four-unit pair, 11.76 mV for two units and 16.55 mV for one,
       for the pair alone. The TIA's offset row, over 30 samples at typical, reads 6.16 mV on the
       schematic and 6.48 mV on the extracted netlist, abs(mean) + 3 sigma against 15 mV
       (``make tia-schematic`` and ``signoff run signoff/tia.toml`` of 2026-12-21 on commit
       d5e5a49).
   * - 5
     - A [[fault]] whose target item still fails cannot turn a passing item into a failing one,
       and a LEF path set before Magic writes the LEF fails. Neither is covered by a locked
       pending row, so the run ends in FAIL.
     - medium
     - Each fault entry is added in the change where its target first passes, and the LEF path
       once the LEF is written. Until then they stay open rows of the project's own.
     - ``signoff run signoff/primitives.toml`` of 2026-12-20 ends SIGNOFF PASS, with no LEF path
       and every fault caught. Each fault was added with the check that it targets, the last one
       untied_ring with the guarded rings of row 18. ``shorted_input`` and ``half_feedback`` came
       with the TIA's layout, in the change where its lvs and its transimpedance row on the
       extracted netlist first passed. ``signoff run signoff/tia.toml`` of 2026-12-21 on commit
       eab4bfa ends SIGNOFF PASS with all four of its faults caught.
   * - 6
     - A trnoise record long enough to reach 10 kHz takes about 33 minutes, so the noise
       cross-check alone breaks the 60-minute CI budget.
     - high
     - A 2 us record at NT = 50 ps, compared with .noise over 0.5 MHz to 2 GHz.
     - ``benches/tia_trnoise.sp`` records 2 us at NT = 50 ps on 65536 points, and the row
       ``crosscheck_noise`` holds it within 15 % of .noise over 0.5 MHz to 2 GHz at every corner.
       Each corner's transient took 54 to 58 s on one thread in ``signoff run signoff/tia.toml``
       of 2026-12-21 on commit d30e134, which gave differences of -0.1 % to +0.8 %. The whole
       ``.ci/run`` of commit 72717cf on a clean clone held to two cores (nproc 2) took 507 s and
       was green, with differences of -2.0 % to -0.1 %.
   * - 7
     - At ss, -40 C and 1.425 V the reference NMOS has VDS of 0.264 V against a saturation
       voltage of 0.274 V, so the assist current falls to 97 uA.
     - medium
     - Size the reference for at least 0.1 V of VDS margin at that crossing.
     - On the schematic. The bias nmos is 16 um wide (4 fingers of 4 um, l 0.5 um). The row
       bias_headroom of signoff/tia.toml runs the op bench at -40, 27 and 85 C at every corner, and
       a goal holds its least value to 0.1 V. ``signoff run signoff/tia.toml`` of 2026-12-20 on
       commit 6c7d956 gave 0.330 V at ss, resistors at wcs, -40 C and 1.425 V, where the reference
       is 33.7 uA and the assist 101 uA a side. On the extracted netlist the run of 2026-12-21 on
       commit eab4bfa gives 0.326 V at that corner and -40 C. That point is a crossing of
       ``make crossings``, which runs on the extracted netlist and holds the headroom to 0.1 V
       there too. Its run of 2026-12-21 on commit 2655356 gave 0.326 V.
   * - 8
     - A 150 fF cmim with a dummy ring needs about 410 um2, above its share of 250 um2.
     - medium
     - The capacitor's share is raised to 410 um2, 3660 um2 in all, against 8000 um2.
     - The TIA's capacitor is drawn without dummies (row 17). ``signoff run
       signoff/primitives.toml`` of 2026-12-20: cmim_array_150f, three by three 3.3 um units,
       takes 151.29 um2, within the share, and extracts 153.61 fF (``make characterise`` of the
       same day). The same units inside the ring of dummies, cmim_array_150f_ring, take
       513.48 um2, because the dummies' TopMetal1 must keep 1.64 um from the active sheet. In
       ``signoff run signoff/tia.toml`` of 2026-12-21 on commit eab4bfa the laid-out TIA takes
       2206.3 um2, with the capacitor's 151.3 um2 inside it.
   * - 9
     - The crossings are closed with the shortest bench alone, which is op. Its figures have only
       upper limits, so a crossing such as ff, 85 C and 1.425 V passes with too little bandwidth
       or too much noise, and even with the amplifier off. The list of crossings also leaves out
       ss, -40 C and 1.425 V, the low-headroom point of row 7.
     - high
     - At every crossing, run the op, ac and noise benches on the extracted TIA against the
       locked limits, and add ss at -40 C and 1.425 V with the resistors at wcs to the crossings.
     - ``make crossings`` runs the op, ac, noise and currents benches on the extracted TIA at the
       six crossings of benches/crossings.toml, ss at -40 C and 1.425 V with the resistors at wcs
       among them, and at the three corners, and fails if signoff ran on the schematic. Its run
       of 2026-12-21 on commit 2655356 met every row at every point: at least 68.52 dBOhm,
       3.03 GHz (3.52 GHz at the crossings alone), 0.326 V of headroom, at most 208.7 nA,
       1.665 mA and 0.870 V (doc/tia.rst).
   * - 10
     - The emitters of hbt_pair_u4_vss reached VSS only through the two dummies' Metal1 columns
       (0.7 um) and the 0.4 um Metal1 tap strap, with the one VSS pin at the left end. The left
       column carried 1.02 mA of the 1.20 mA against its rating of 0.70 mA (process
       specification, section 2.15).
     - high
     - A Metal2 emitter return, 1.555 um wide, with a pin at each end and rated for the whole
       emitter current at either end alone. On VSS the dummies sit on it, and the tap strap meets
       it at one Via1 in the middle of the row, so that the strap is a branch with no through
       path. ``make check`` solves the currents of the drawn wiring of every built pair and holds
       each section and cut against section 2.15.
     - ``make check`` of 2026-12-20: in hbt_pair_u4_vss each return pin carries 0.602 mA with both
       tied and 1.204 mA of 3.11 mA alone, and no Metal1 section carries more than 0.066 mA.
       The tests ``wires-limit-*``, ``wires-worst-*``, ``wires-hand-*`` and
       ``hbt_pair-bound-*``. The fault tap_return of signoff/primitives.toml, which restores the
       old return, is caught by ``make check`` (0.973 mA in a 0.7 um Metal1 column).
   * - 11
     - The 0.4 um Metal3 collector tracks are rated for 0.80 mA, which six or more units a side at
       0.15 mA exceed, while ``-units`` accepted up to 16.
     - medium
     - The option ``-unit_current`` (at most 0.4 mA, one Via1 and one Via2 cut a stub). Collector
       tracks widen to the next 10 nm above the width that carries a side's current, crossing
       jogs get enough Via2 cuts, and a call whose emitter current exceeds the 3.11 mA of the
       return is refused.
     - Tests ``hbt_pair-param-over_via``, ``-over_return`` and ``-over_return_16``, just past
       each bound, ``hbt_pair-sizes-*``, and ``hbt_pair-bound-*``, in which ten units a side at
       0.15 mA with the emitters on VSS and one unit at 0.4 mA pass the wire check at 0.987 and
       1.000 of a rating (make own-tests of 2026-12-20). The sweep cells hbt_pair_u10 and
       hbt_pair_u16, at the bounds, pass drc, lvs and pex in ``signoff run
       signoff/primitives.toml`` of 2026-12-20, and ``make check`` of the same day at 0.987 and
       0.997 of a rating.
   * - 12
     - Nothing checked that the drawn row is interdigitated. Stubs wired AAAABBBB left every test
       passing and LVS clean, because netgen merges the parallel units of each side.
     - high
     - ``make check`` reads the order from the drawn wiring, following each unit's collector and
       base to the port that they reach, and compares it with the call and the reference
       netlist. For ``abba`` with an even number of units a side it holds equal centroids of A and
       B.
     - Tests ``hbt_pair-drawn-*`` on seven configurations, one unit rewired to the other side
       (fails) and one with its collector and base on different sides (stops). The fault
       swapped_order of signoff/primitives.toml is caught by ``make check``.
   * - 13
     - The pair offset bench is an operating point, and the extraction carries no wire resistance,
       so removing every wiring capacitor left its figures unchanged. The user guide said that it
       was measured on the extracted cells as if the layout were judged.
     - medium
     - The user guide says that the bench measures the device mismatch of the drawn units, and
       that the wiring is judged by the wire check of row 10.
     - The offsets of ``signoff run signoff/primitives.toml`` of 2026-12-20 equal those before the
       wiring was redrawn (5.83, 8.06, 11.76 and 16.55 mV). The wire check gives a 0.05 mV
       difference between the mean emitter drops of the sides of hbt_pair_u4_vss.
   * - 14
     - Sides A and B did not see the same wiring. hbt_pair_u4_vss had 3.59 fF base to VSS on A
       against 2.84 fF on B, and 0.547 fF from BB to CA with nothing from BA to CB, so the active
       output coupled into the dummy input only.
     - low
     - Each pair of tracks crosses twice, about a quarter of the units from each end, and the tracks
       reach as far beyond the crossings as half the distance between them. Each net runs on the
       inner track for half its length and jogs once.
     - ``signoff run signoff/primitives.toml`` of 2026-12-20: in hbt_pair_u4_vss, 3.678 and
       3.604 fF base to VSS, 3.921 and 3.868 fF collector to VSS, 0.304 fF from BB to CA and
       from BA to CB. One unit a side keeps a difference (0.602 and 0.496 fF base to VSS), because
       both crossings share its one gap. No test holds these figures, and the supply probe of the
       review was not run again.
   * - 15
     - Magic printed CIF errors on layer PSD while writing every pair (13 to 37 a cell), and the
       build went on without reading them.
     - low
     - The entries come from Magic regenerating pSD with its own rules over the read-only kit
       cells, whose own pSD is written as drawn. The user guide explains them. The build reads
       Magic's feedback after each GDS write and stops on any entry other than a PSD disagreement
       inside the outline of a kit unit.
     - The build of every cell (13, 21, 37 and 37 entries, all explained), and the tests ``cif-*``,
       in which entries outside a unit, above it, across a 5 nm gap between units, on another
       layer or of another cell are found unexplained.
   * - 16
     - A parent drawn from cells of the same Magic session loses the rppd layers. Magic writes a
       generated rppd a second time without its pSD, and EXTBlock exists only in the
       primitive's own GDS, so a parent of an rppd_array drawn in the session holds neither over
       its 10 bodies for ``-w 1.0 -l 3.6 -segments 3``. A parent of a pair drawn in the session
       (``-units 4 -emitter VSS -ring 1``) stops on 19 CIF entries that name the pair. LVS and
       extraction both need pSD and EXTBlock to see an rppd.
     - high
     - ``finrx::place_built`` places a built cell read once from its GDS with ``gds readonly
       true``, refuses a cell that the session drew and stops when a read replaces one. Every
       draw refuses a use whose cell was neither read read-only nor drawn by Magic's generator
       for that primitive. ``make`` draws the parents of ``sweeps/parents/`` in a Magic of their
       own. ``make check`` holds pSD and EXTBlock 0.18 um around every rppd of every built GDS,
       parents included (Rppd.b, Rppd.d).
     - ``signoff run signoff/primitives.toml`` of 2026-12-20: pair_load_u2, hbt_pair_u2_vss_ring
       with an rppd_array_3k load on each collector, passes drc, lvs and pex, 410.84 um2, and
       ``make check`` finds its 10 rppd under pSD and EXTBlock. The test ``parent-in-session``
       places the same cells drawn in its session and writes the parent with Magic, and
       ``scripts/check.tcl`` fails it with 20 problems, pSD and EXTBlock missing over each of
       the 10 rppd. The tests ``parent-session``, ``parent-session-built`` and
       ``parent-replaced`` hold the refusals, ``rppd_array-extblock-psd_*`` and
       ``rppd_array-extblock-turned*`` the check (make own-tests of 2026-12-20). A scratch run
       of 2026-12-20 gave the same 19 CIF entries for the in-session pair.
   * - 17
     - The 150 fF capacitor's PLUS lay inside the closed TopMetal1 ring of its dummies, on MINUS
       1.64 um away, so PLUS could leave only on TopMetal2. Its Metal5 plate carries 9.389 fF to
       the substrate, 6 % of the capacitor. The ring took 513.48 um2 against 151.29 um2 without
       it, for a capacitor that has no partner on the chip to match.
     - medium
     - The ring of dummies leaves out the dummy in the middle of its lower row, and PLUS runs out
       through that opening on TopMetal1. Every other dummy stays tied to Metal5. The TIA's
       capacitor is drawn without dummies, and the user guide ties MINUS, the Metal5 plate, to
       VSS and PLUS to the dummy input.
     - ``make characterise`` of 2026-12-20: cmim_array_150f 153.61 fF against 152.80 fF by hand
       (+0.53 %), cmim_array_150f_ring 160.63 fF against 156.79 fF (+2.45 %), MINUS above PLUS
       to the substrate in both (2.434 against 1.529 fF, 9.106 against 0.275 fF). ``make
       check`` of the same day finds 24 units, 14 ties and PLUS at the outline in
       cmim_array_150f_ring. The tests ``cmim_array-check-*`` cover a lost dummy, a lost tie, a
       dummy piece without a tie, a dummy on PLUS, a unit in the opening and PLUS cut off. The
       fault closed_cmim_ring of ``signoff/primitives.toml``, the ring closed again, passes DRC
       and LVS and is caught by ``make check``. Both 150 fF cells pass drc, lvs and pex in
       ``signoff run signoff/primitives.toml`` of 2026-12-20.
   * - 18
     - signoff refuses the LVS of a cell with no device, and the bare rings of the sweep have
       none, so their tie to VSS was judged by no LVS and stood under a 'tool:' row.
     - medium
     - Each ring of the sweep is placed, read-only, around one kit npn13G2 in a parent
       (guard_ring_7x7, guard_ring_60x8, guard_ring_200x8), whose netlist holds the transistor
       with its substrate on VSS. Only the ring ties that substrate, so LVS judges the tie in
       every size.
     - ``signoff run signoff/primitives.toml`` of 2026-12-20: the three guarded rings pass drc,
       lvs and pex, and the row ``primitives:lvs:guard_ring_*`` has left ``signoff/pending``.
       The fault untied_ring, rings without contacts, fails the lvs of guard_ring_7x7 (``port
       VSS lacks 1 npn13g2 substrate``). A scratch build of the same patch failed all three.
   * - 19
     - The ring check stopped on any mirrored or turned use. A parent with the ringed pair and an
       rppd_array placed mirrored stopped with ``use RFD of rppd_array_3k is placed turned (0h),
       which the reader does not take``, though the rppd holds no npn13G2. The TIA's halves are
       mirror images, so its ring check could never run.
     - high
     - Every reader carries the whole transform of each use, its rotation and flip composed down
       the hierarchy: the outlines of the kit cells for the ring check, and the units and their
       terminal areas for the order and wire checks. The sweep gains pair_load_u2_mirrored,
       pair_load_u2 drawn mirrored with every use placed sideways.
     - ``make own-tests`` of 2026-12-21: a ringed pair placed in a parent in each of the eight
       orientations passes (``ring_check-turn-*``), the same pair without its lower side fails
       as open in each (``ring_check-turn-open-*``), and an rppd_array placed sideways and turned
       beside it changes nothing (``ring_check-turn-beside``). ``ring_script-turned`` and
       ``ring_script-turned-open`` read such a parent from its GDS. A unit turned upside down
       is read with its terminals turned (``drawn-turned-unit``), units flipped sideways give
       the same order and wire currents (``drawn-sideways-units``), and kit cells below a turned
       use of a mirrored use are placed (``drawn-nested-outlines``). ``signoff run
       signoff/primitives.toml`` of 2026-12-21: pair_load_u2_mirrored passes drc, lvs and pex,
       and ``make check`` and ``make ring-check`` of the same day pass it.
   * - 20
     - The ring check read labels and the VSS net on Metal1 to Metal3 only. A parent whose VSS
       label is on Metal4 stopped with ``label VSS of tia_m4 is on metal4, not on Metal1 to
       Metal3``, and a ring tied to VSS only through Metal4 or above would read as no ring.
     - medium
     - The nets are traced through Metal1 to TopMetal2 and Via1 to TopVia2, and labels are read
       on every metal. The wire check takes the sheet and cut resistances (process specification,
       sections 2.13 and 2.14) and the ratings (section 2.15) of the upper layers, and
       ``finrx::cuts`` refuses contacts and top vias, whose cuts it does not draw.
     - ``make own-tests`` of 2026-12-21: a ring tied to VSS through Metal4 only passes
       (``ring_check-metal4``), and fails as untied with its Via3 erased
       (``ring_check-metal4-no-via3``). Labels on each metal are read (``drawn-label-metals``),
       a Metal4 strap at and past its rating passes and fails the wire check
       (``wires-limit-metal4_*``), and ``rating-*``, ``parent-wire-*`` and ``parent-cuts-type``
       hold the ratings and refusals.
   * - 21
     - ``finrx::guard_ring sparse -inner {0 0 60.0 8.0} -pitch 100`` drew 2 contacts on a ring
       about 137 um around, and the ring check passed it, because it asked for one contact a
       piece. The far side lay about 230 squares of tap from a contact.
     - medium
     - No point of a ring's tap may lie more than 0.845 um from a contact's cut, along x or y:
       2.82 squares of the narrowest ring, at 7.8 Ohm a square the 22 Ohm of one contact (the
       user guide gives the reasoning). From where the contacts are drawn, ``-pitch`` is at most
       0.925 um and pitch and width together at most 1.85 um. The ring check reports every part
       of a ring beyond the reach of its contacts.
     - ``make own-tests`` of 2026-12-21: ``-pitch 0.93``, pitch and width of 1.86 um and of
       1.855 um are refused, and a ring at 0.925 um and 0.92 um is drawn
       (``guard_ring-param-*``). Cuts 1.695 um apart fail the check, 1.69 and 1.685 um pass
       (``ring_check-stretch-over``, ``-at``, ``-under``), a stub of tap beyond the reach fails
       (``ring_check-stretch-stub``) and a ring at both bounds passes
       (``ring_check-stretch-bound``). The fault sparse_contacts of signoff/primitives.toml,
       every seventh contact kept, is caught by ``make ring-check`` in ``signoff run
       signoff/primitives.toml`` of 2026-12-21. A scratch build of it on the same day passed
       ``signoff run signoff/primitives.toml --only drc,lvs`` on the 39 cells then listed and
       failed ``make ring-check`` of hbt_pair_u4_vss_ring with 54 stretches.
   * - 22
     - The guard ring's only VSS pin was a 0.3 um square at a corner. A GDS text without a pin
       shape, as KLayout writes a label, was read as lying on no metal, though metal was under
       it.
     - low
     - guard_ring labels VSS over each side, rppd_array labels VSS and hv_mirror labels B the
       same way, and the user guide tells a parent to tie the ring at several points. A label
       that is a point or a line names the net of the metal that touches it, and one that
       touches two nets stops the reader.
     - ``make own-tests`` of 2026-12-21: ``guard_ring-cell-pins``, ``rppd_array-ring-pins`` and
       ``hv_mirror-ring-pins`` read four pins, and ``drawn-text-metal1``, ``-metal4``, ``-bare``
       and ``-corner`` read texts that KLayout wrote without pin shapes. The cells with the new
       pins pass drc, lvs and pex in ``signoff run signoff/primitives.toml`` of 2026-12-21.
   * - 23
     - With the system's Python 3, whose KLayout module is Debian's 0.30.8 (the version of the
       klayout program), ``scripts/picture.py`` stopped on ``PixelBuffer.to_bytes``, which that
       module lacks, and ``make test`` failed at the test picture-ring.
     - high
     - The script compares the drawn pixels with a blank buffer through ``PixelBuffer ==``,
       which both modules have. ``.ci/run`` probes every call that the project's Python makes
       and installs the PyPI module when one is missing. The README names the module.
     - ``picture-program-module`` draws the ring with the klayout program's own module (0.30.8
       on this machine). It failed with the old script and passes with the new one in ``make
       own-tests`` of 2026-12-21. ``.ci/run`` on a clean clone of f12e0f7 with an empty HOME,
       PATH cut to the system's standard directories and PYTHON_EXE unset (2026-12-21) used
       python3 with klayout 0.30.8, passed 576 tests, drew every picture and ended SIGNOFF PASS
       primitives and SIGNOFF OPEN tia.
   * - 24
     - Every ``-current`` option of the TIA's cells was taken as 1.5 times the typical current,
       said to cover the best corner. The highest currents lie at ff with resistors, capacitors
       and HBT at bcs, 1.575 V and 85 C (1.70 mA of supply), where the cells reach 87 to 88 % of
       their drawn currents, and nothing compared the two.
     - medium
     - That point is a crossing of ``benches/crossings.toml``. The currents bench prints the
       current of every device of the cells, ``scripts/drawn_currents.tcl`` divides each by what
       its cell was drawn for, and the row ``drawn_current`` holds the largest share to 1 at
       every point. ``make test`` runs ``make crossings``. Its first run, on 2026-12-21 with the
       sizes of commit 552c4e1, found the feedback
       resistor at 159 % of its 0.001 mA at the worst corner, where beta is least, so
       ``scripts/size_tia.tcl`` now draws it for the base current at a beta of 317.
     - ``make crossings`` on f12e0f7 (2026-12-21): largest share 0.877 at ff, bcs, 1.575 V and
       85 C (bias mirror); the feedback resistor at 0.531 at the worst corner. On the extracted
       TIA, ``scripts/extracted_currents.tcl`` finds every device among the cells' devices by
       model and geometry and holds each finger's current: ``make crossings`` on 2655356
       (2026-12-21) gave 0.867 at the same point (a finger of the assist mirror).
       ``drawn_currents-*`` and ``extracted_currents-*`` in ``make own-tests`` of 2026-12-21
       hold a unit just past and just below its drawn current, the larger of two currents in
       both orders, and missing and garbled inputs.
   * - 25
     - The noise row divided the integrated output noise by the 1 MHz transimpedance. Where the
       response falls before 2 GHz this reads low: 194.7 nA at the worst corner against 197.8 nA
       for the input-referred integral.
     - medium
     - The noise bench prints the input-referred integral as ``in_rms_na``, from ngspice's
       input-referred total at 100 points a decade, and the old figure as ``in_rms_zt1_na``,
       which the stretch row ``noise_over_zt1`` records.
     - ``tia_noise-hand`` in ``make own-tests`` of 2026-12-21: at the worst corner the bench
       gives 197.94 nA and a trapezoid integration of its written density and transimpedance
       197.80 nA (also in ``.ci/run`` on 8fc66bd). The old figure, 194.74 nA, is within 0.1 % of its own hand integration.
   * - 26
     - The TIA guide's cell table gave the feedback resistor's segments as 3.77 um long, where
       ``blocks/tia/sizes.tcl`` draws 3.79 um.
     - low
     - ``scripts/tia_cells.tcl`` writes the table, ``doc/tia_cells.rst``, from the sizes file and
       the calls of ``blocks/tia/cells.tcl``, and ``make sizes`` runs it.
     - ``tia_cells-committed`` holds the committed table equal to the generator's output, and
       ``tia_cells-rows`` reads 3.79 um, in ``make own-tests`` of 2026-12-21.
   * - 27
     - The noise cross-check passed with noise sources missing. A copy of the trnoise bench
       without the collector shot noise of either side read -11.5 % at the worst corner, and one
       with only the two feedback resistors -11.7 % at typical, against a bound of 15 %. At the
       worst corner every source but the feedback resistors carries under 14 % of the input
       noise power.
     - medium
     - The row ``crosscheck_noise`` and its goal hold 5 %. The fault ``no_collector_shot_noise``
       deletes both collector shot-noise generators from the bench, and runs the bench at the
       worst corner through ``benches/noise_crosscheck.toml``, where the same bound binds. The
       guide gives each generator's share of the power at the worst corner and says which
       missing source the bound can see.
     - The faults check of ``signoff run signoff/tia.toml`` in two ``.ci/run`` of commit a53947b
       on 2026-12-21 (empty HOME, and PATH cut with PYTHON_EXE unset) caught the fault: the
       transient read -10.2 % and -11.4 % at the worst corner under it, and +0.2 % and +0.1 %
       without it. The unchanged bench read -1.4 %, +0.2 %, +0.4 % and -0.5 %, -0.7 %, +0.8 % at
       typical, worst and best. ``trnoise-crosscheck-*`` hold 4.9 % and 5.1 % on both sides,
       and ``trnoise-fault-bound`` holds both files to one bound, in ``make own-tests`` of those
       runs.
   * - 28
     - ``response::figures`` read the bandwidth at the first point past the peak that lay 3 dB
       below the 1 MHz value. A response that falls 3 dB below it at 17.3 GHz, rises to 2.8 dB
       above it near 40 GHz and falls again past 46 GHz read 46.5 GHz.
     - medium
     - The bandwidth is the first frequency above 1 MHz at which the response falls 3 dB below
       its 1 MHz value. The peaking is still the largest rise over the whole sweep. The ac bench
       prints the transimpedance at 100 MHz, and the guide gives it beside the 1 MHz value with
       the kit model's self-heating corner.
     - ``response-hole`` reads the case as a table, ``tests/cases/response_hole.dat``, and gives
       17.30 GHz (the old rule gave 46.5 GHz on it), ``response-peaking`` and
       ``response-one-pole`` keep their figures, and ``response-at-*`` read the 100 MHz value by
       hand, in ``make own-tests`` of the ``.ci/run`` of a53947b. In its signoff run the TIA's
       bandwidth was 4.259, 3.270 and 5.720 GHz at typical, worst and best, the same as the old
       rule gives on the same responses.
   * - 29
     - After ``.ci/run`` with PATH cut to the system's directories and PYTHON_EXE unset, ``git
       status`` listed eight changed pictures: seven KLayout pictures of equal pixels whose PNG
       bytes differ under the module 0.30.8, and ``tia_noise_methods.png``, whose trnoise record
       differs on every run.
     - low
     - ``make test`` draws every picture into ``build/pictures`` and compares each with the
       committed one by its pixels through ``scripts/compare_pictures.py``, failing with the
       picture's name. Only ``make pictures`` and ``make tia-plots`` write ``doc/pictures``, and
       ``tia_noise_methods.png`` is drawn but not compared. ``.ci/run`` fails and prints the list
       when ``git status --porcelain`` lists anything after the test command. The script checks
       a PNG's chunks before KLayout reads it, because the module 0.30.12 crashes on a truncated
       PNG and 0.30.8 reads a missing or broken file as an empty picture without an error.
     - ``compare-*`` in ``make own-tests``: two rings drawn by the modules 0.30.8 and 0.30.12,
       whose bytes differ, pass, and one changed pixel, another size, a missing committed or
       drawn picture, a file that is not a PNG and a truncated PNG fail with the picture's name.
       Both ``.ci/run`` of a53947b (empty HOME, and PATH cut with PYTHON_EXE unset, which used
       python3 with klayout 0.30.8) compared 7 cell pictures and 2 TIA plots with equal pixels,
       passed, and left ``git status --porcelain`` empty.
   * - 30
     - The TIA guide said that the pmos mirror's noise is common to both sides and cancels. Its
       two output devices, ``xma.xm1`` and ``xma.xm2``, are separate, and carry 1.5 % of the
       input noise power at the worst corner. Only the reference branch cancels.
     - low
     - The guide and the comment of ``benches/tia_trnoise.sp`` say that the reference's noise
       cancels and the assist mirror's outputs' does not, and the guide gives their share at
       each corner.
     - The device totals of the trnoise bench's .noise listing in the ``.ci/run`` of a53947b:
       ``xma.xm1`` and ``xma.xm2`` carry 1.52 %, 1.01 % and 0.56 % of the input noise power at
       worst, typical and best, and the reference branch (``xma.xmr``, ``xmb`` and ``xrr``)
       0.0011 % at most. The guide gives the worst corner's shares of every generator.
   * - 31
     - The assist mirror's output buses run 36 um side by side, 0.22 um from each other and from
       its VDD bus. With the pair's tracks they put 38.9 fF on CA and 31.8 fF on CD, against the
       10 fF that the plan's probe allowed, 10.3 fF of it from CA to CD. Simulated with them, the
       peaking was 0.94, 1.27 and 1.63 dB at worst, typical and best, and the worst bandwidth
       2.79 GHz.
     - high
     - ``finrx::hv_mirror`` takes ``-bus_space`` and ``-outer``, and the sizing script draws the
       assist mirror with its buses 1 um apart, which costs 61 um2, and with the sources on the
       outer strips of each unit, so that no drain of CA faces a drain of CD. The pair's tracks are
       drawn 1.6 um apart (``-track_gap``), and the target transimpedance is 69.3 dBOhm instead
       of 69.5 dBOhm.
     - The first ``signoff run signoff/tia.toml`` on the layout, on the tree before commit 784b34e,
       gave 2.75 GHz at the worst corner and 1.11 and 1.41 dB of peaking at typical and best. The
       run of 2026-12-21 on commit 5dd7656, with the buses 1 um apart, gave 2.87 GHz and 0.71,
       0.49 and 0.96 dB, and the run of commit eab4bfa, with every change, gives 3.03 GHz and
       0.44, 0.26 and 0.65 dB, within the aim of 3.0 GHz. The TIA guide gives each step. The tests
       ``hv_mirror-bus-space-*`` draw the space inside a closed ring, ``hv_mirror-outer-source``
       and ``hbt_pair-track-gap`` draw the other two options, and ``hv_mirror-param-*`` and
       ``hbt_pair-param-*_tracks`` refuse each past its bounds.
   * - 32
     - The floorplan's text put both rails on Metal3 and led the outputs across the VSS rail on
       Metal3, which shorts them to VSS.
     - high
     - The VSS rail is Metal2, the outputs cross it on Metal3, and the text says so.
     - ``signoff run signoff/tia.toml`` of 2026-12-21 on commit eab4bfa: lvs passes.
   * - 33
     - Inside its cell the pair's ring reaches the emitter spine through one Via1 at the centre,
       9 Ohm. The load resistors' rings lie above the pair, away from the emitter drops, and the
       bias mirror's source track had no path to the rail in the text.
     - medium
     - The pair's ring is tied to the emitter return along both outer sides with a column of ten
       Via1 cuts each. The load resistors' rings are tied to the top side of the pair's ring, and
       the bias mirror's source track, its ring and the reference resistor's ring drop to the VSS
       rail on Metal3.
     - In the run of commit eab4bfa lvs passes with every ring on VSS and drc passes, the kit's
       latch-up rule LU.b among its rules. ``make ring-check`` finds the pair's ring closed.
   * - 34
     - DIN carries 3.3 fF more wiring capacitance than IN (12.7 against 9.4 fF), from the
       capacitor cell's own sheet and plate. In the review's runs 2, 5 and 10 fF more at DIN took
       the supply rejection at typical from 76.8 dB to 70.2, 65.1 and 60.3 dB.
     - low
     - None drawn here. The difference is recorded, and the capacitor keeps its size. Row 38 sizes
       the capacitor to the extracted wiring and brings DIN out.
     - The psrr bench on the extracted netlist in the run of commit eab4bfa: 67.0, 53.4 and
       65.4 dB at typical, worst and best, against the stretch row's 20 dB.
   * - 35
     - The feedback path from the collector to IN outside RF carries about 0.3 fF, and OUTP
       couples to IN by less than 0.02 fF. 2 fF from OUTP to IN would lower the worst least K
       from 1.38 to 1.27 and 10 fF to 0.91.
     - low
     - Each collector riser stays 1.76 um from its feedback stub and crosses IN once.
     - The sparam bench on the extracted netlist in the run of commit eab4bfa: least K 1.51,
       1.54 and 1.48 at typical, worst and best.
   * - 36
     - Each rail is 3.70 Ohm end to end. Fed from both ends, they drop 0.66 mV (VDD) and 0.22 mV
       (VSS) at 1.70 mA, and 3.14 and 3.17 mV from one end. The pair's common centroid leaves
       0.13 mV of offset from the emitter drop.
     - low
     - Each rail is labelled at both ends.
     - The review's hand calculation. The offset over 30 samples on the extracted netlist in the
       run of commit eab4bfa is 6.5 mV, against 6.2 mV on the schematic.
   * - 37
     - The draft fed the assist mirror's source bus from one end, where it would carry 0.53 mA,
       88 % of its rating, and drop 2.4 mV along its length.
     - low
     - The source bus is fed from both ends, by the supply feed of each side.
     - ``blocks/tia/tia.tcl`` of commit eab4bfa draws each side's feed with ``finrx::wire`` for
       0.86 mA.
   * - 38
     - In the extracted netlist DIN carries 9.05 fF of wiring to VSS against 5.27 fF on IN, and
       the dummy capacitor's nine units of 3.30 um are 151.8 fF by the kit model (153.6 fF with
       their plates' fringe) against the photodiode's 150 fF.
       A trim capacitor on IN nulls the differential ripple at +5.5 fF, and the supply rejection
       is 67.0, 53.4 and 65.4 dB at typical, worst and best, against 86.9 dB at typical with units
       of 3.24 um. With the kit's ESD pair at IN it falls to 27.7, 26.6 and 28.9 dB, and DIN is
       an inner net, so a user who places a pad and its ESD at IN cannot load DIN alike.
     - medium
     - DIN is a port, labelled on Metal3 at the right edge level with side D's base track, the
       mirror image of IN, in the schematic, the layout and every bench, which leave it open. The
       inputs bench counts each input's capacitance to VSS in the netlist that signoff gives, and
       ``scripts/size_tia.tcl`` sizes the dummy capacitor for 150 fF less DIN's extra wiring
       (``-cwiring 4.42``), nine units of 3.23 um. The psrr bench prints the trim that nulls the
       ripple, and the esd bench places the kit's ESD pair at IN alone and at both inputs. The
       rows ``psrr_typical`` (at least 60 dB) and ``input_balance`` (within 1 fF) are held by
       goals of ``signoff/tia.toml``. The ports table says that DIN must be loaded exactly like
       IN.
     - ``signoff run signoff/tia.toml`` of 2026-12-21 on commit bb7ba62: supply rejection 84.4,
       56.6 and 61.7 dB, 27.8, 26.7 and 29.0 dB with the ESD pair at IN alone and 80.8, 56.6 and
       61.6 dB with it at both inputs, an imbalance of -0.08 fF by count and a null at -0.13 fF
       at typical. The tests ``inputs-*`` hold the count against a hand count and against the
       null on the schematic, and ``size_tia-capacitor-*`` the capacitor's size against a hand
       calculation and its bounds.
   * - 39
     - The TIA guide said that every aim of the project is met, and its table of aims left out
       the peaking, which is 0.649 dB at the best corner after extraction against the aim of
       0.5 dB (0.52 and 0.56 dB at two crossings).
     - low
     - The table lists the peaking with its figures and says that it misses the aim.
     - The TIA guide's table of aims, with the figures of the runs of commit bb7ba62: 0.645 dB
       at the best corner after extraction.
