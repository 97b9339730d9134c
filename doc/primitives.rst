Primitives
==========

Every primitive is a procedure of the Tcl package ``finrx``. You call it inside Magic, started with
the kit's ``ihp-sg13g2.magicrc``, with a cell name and options. It draws the cell, labels its ports
on metal in the top cell and writes ``build/gds/CELL.gds`` and ``build/netlist/CELL.spice``. The
netlist uses the kit's subcircuit names and sizes, so signoff can compare it with the layout.
``finrx::build_dir`` sets the build folder.

A call with a bad option stops with an error that names the option, before anything is drawn. A
draw that fails part way removes its cell again, so a failed call never leaves a partial cell in
Magic or in the build folder.

hbt_pair
--------

``finrx::hbt_pair`` draws a row of kit npn13G2 transistors, read from the kit's ``sg13g2_pr.gds``
with ``gds readonly true``, as two matched sides A and B with dummies at both ends. Magic's own npn
generator is not used, because the kit's DRC deck refuses its GDS.

.. code-block:: tcl

   finrx::hbt_pair tia_pair -units 4 -emitter VSS

.. list-table:: Options
   :header-rows: 1

   * - Option
     - Values
     - Default
     - Meaning
   * - ``-units``
     - 1 to 16
     - 2
     - Units a side
   * - ``-dummies``
     - 1 to 4
     - 1
     - Dummy units at each end
   * - ``-pattern``
     - ``abba``, ``abab``
     - ``abba``
     - Order of the units along the row. ``abba`` repeats ABBA, which is common-centroid for an
       even number of units a side (ABBAABBA for four).
   * - ``-emitter``
     - ``E``, ``VSS``
     - ``E``
     - Net of the common emitter. ``VSS`` ties it to VSS inside the cell and drops the E port.

.. list-table:: Ports, in the order of the subcircuit
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - CA, CB
     - Metal3
     - Collectors of side A and side B
   * - BA, BB
     - Metal3
     - Bases of side A and side B
   * - E
     - Metal2
     - Common emitter of both sides (not present with ``-emitter VSS``)
   * - VSS
     - Metal1
     - Dummies and substrate

Neighbouring units are placed 5.8 um apart, at which the kit cells share the bars of their p+
substrate loops. The collector and base of each unit are taken by Metal2 stubs to four Metal3
tracks that run over the units, collectors above the emitters and bases below. Side A has the
inner collector track and the outer base track, and side B the reverse, so that both sides see the
same wiring. The emitters are joined by a Metal2 strap through the middle of the row.

The dummies have collector, base and emitter joined to a Metal1 VSS strap along the top of the row.
Under that strap the top bar of the substrate loops is contacted, which ties the substrate to VSS
beside every unit. Only the top bar is contacted. Contacted closed loops around the units would
pass for a guard ring, and the ring check could then no longer see an open ring.

Every unit is its own instance in the netlist, with ``Nx=1 le=0.9u we=0.07u`` and no ``m``, so that
each unit draws its own mismatch in simulation.

The outer tracks carry a little more capacitance than the inner ones. In the extraction of
hbt_pair_u4 by the signoff run of 2026-12-20, the wiring capacitances summed on each port are
5.98 fF on BA against 5.78 fF on BB, and 6.15 fF on CB against 5.92 fF on CA. The difference of
0.2 fF at the bases is 0.13 % of the 150 fF photodiode.

The collector tracks are 0.4 um wide. The kit's process specification (section 2.15, Maximum
Current Densities) rates Metal3 wider than 0.3 um for 2 mA/um at 105 C, so a collector track
carries at most 0.8 mA. That is enough for four units a side at 0.15 mA each.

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
     - 4.68
     - 16.55
   * - hbt_pair_u2
     - 2
     - 253.83
     - 10.78
     - 11.76
   * - hbt_pair_u4
     - 4
     - 418.78
     - 22.98
     - 5.83
   * - hbt_pair_u4_vss
     - 4, emitters on VSS
     - 418.78
     - 18.48
     - 8.06

The input offset is measured by ``benches/hbt_pair.sp`` on the extracted cells at the typical corner.
Each side is diode-connected and fed 0.15 mA a unit, and the offset is the difference of the two
base voltages. The base difference reaches the TIA's outputs one for one, so the TIA's offset bound
of 15 mV binds the four-unit pair alone. One unit a side misses it, and two units a side meet it
with little margin, which is why the TIA uses four. hbt_pair_u4 and hbt_pair_u4_vss are the same
circuit with independent mismatch draws, and their difference shows the spread of a 30-sample
estimate.
