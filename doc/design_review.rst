Design review
=============

Rows 1 to 8 are the findings of the design review of the plan. That review read the plan against
the requirements and the locked specification, and backed its numbers with short ngspice runs on a
schematic of the starting circuit. Row 9 comes from a second reading of the plan, in which nothing
was simulated. The last column names the run or test that has covered each row so far, or says that
none has and which part will run it.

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
     - Not run yet. The ring check and its cases come with the guard ring (release-0.1:ring_check).
   * - 2
     - A flood on the 5 nm grid has 3e7 cells for the four-unit pair and 3e8 for an open ring on
       the TIA, which takes minutes to 40 minutes and up to 70 GB in Tcl.
     - high
     - Rasterise on compressed coordinates, the distinct edges of the shapes.
     - Not run yet. The raster-size test comes with the ring check (release-0.1:ring_check).
   * - 3
     - The S-parameter ports are DC-coupled 50 Ohm sources. IN sits at 1 mV, the input transistor
       is off, K reads a false 1.73 and vce_sparam is judged on an amplifier that is off.
     - medium
     - Ideal series blocking capacitors in the bench, which prints v(IN) and v(OUTP).
     - Not run yet. The sparam bench and its operating-point test come with the TIA (release 0.2).
   * - 4
     - Two units a side give abs(mean) + 3 sigma of 12 to 14.9 mV over 30 seeds, against 15 mV.
       Units written with m share one mismatch draw, which makes it worse.
     - medium
     - Four units a side, each its own instance in every netlist.
     - In part. The test hbt_pair-netlist-no-m holds every unit as its own instance without m.
       The pair bench of signoff/primitives.toml (run of 2026-12-20, signoff 1.6c) gave
       5.83 mV for the extracted four-unit pair, 11.76 mV for two units and 16.55 mV for one,
       for the pair alone. The TIA's offset bench, on the schematic and on the extracted
       netlist, is not run yet (tia:spec:offset).
   * - 5
     - A [[fault]] whose target item still fails cannot turn a passing item into a failing one,
       and a LEF path set before Magic writes the LEF fails. Neither is covered by a locked
       pending row, so the run ends in FAIL.
     - medium
     - Each fault entry is added in the change where its target first passes, and the LEF path
       once the LEF is written. Until then they stay open rows of the project's own.
     - signoff run signoff/primitives.toml of 2026-12-20 ends SIGNOFF PASS with no fault entry
       and no LEF path. The open-ring fault is still open (release-0.1:open_ring_fault).
   * - 6
     - A trnoise record long enough to reach 10 kHz takes about 33 minutes, so the noise
       cross-check alone breaks the 60-minute CI budget.
     - high
     - A 2 us record at NT = 50 ps, compared with .noise over 0.5 MHz to 2 GHz.
     - Not run yet (release-0.2:crosscheck_noise).
   * - 7
     - At ss, -40 C and 1.425 V the reference NMOS has VDS of 0.264 V against a saturation
       voltage of 0.274 V, so the assist current falls to 97 uA.
     - medium
     - Size the reference for at least 0.1 V of VDS margin at that crossing.
     - Not run yet. The crossings study prints the assist current at every crossing
       (release-0.2:crossings).
   * - 8
     - A 150 fF cmim with a dummy ring needs about 410 um2, above its share of 250 um2.
     - medium
     - The capacitor's share is raised to 410 um2, 3660 um2 in all, against 8000 um2.
     - Not run yet. The cmim sweep (release-0.1:cmim_array) and the TIA's area row
       (tia:spec:area) will show it.
   * - 9
     - The crossings are closed with the shortest bench alone, which is op. Its figures have only
       upper limits, so a crossing such as ff, 85 C and 1.425 V passes with too little bandwidth
       or too much noise, and even with the amplifier off. The list of crossings also leaves out
       ss, -40 C and 1.425 V, the low-headroom point of row 7.
     - high
     - At every crossing, run the op, ac and noise benches on the extracted TIA against the
       locked limits, and add ss at -40 C and 1.425 V with the resistors at wcs to the crossings.
     - Not run yet. The rule stands in the row release-0.2:crossings of signoff/pending, and the
       crossings study will run it.
