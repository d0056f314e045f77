Layout of the core
==================

``bq_core`` is drawn by ``layout/bq_core.tcl``, which ``make layout`` runs in Magic to
write ``build/layout/bq_core.gds``. MOS devices, rsil resistors and cap_cmim capacitors
come from the kit's Magic device generators, and the npn13G2 units are the kit's own
cell from ``sg13g2_pr.gds``, read with ``gds readonly true`` because the DRC deck
refuses the GDS of Magic's own npn generator. The cell is 205.5 by 127.6 um (26,236 um2 in the core's sign-off).

.. figure:: bq_core_layout.png

   The drawn core, metals and devices only. Written from the GDS by
   ``tools/layout_png.py`` (``make layout_png``).

Floor plan
----------

.. list-table::
   :header-rows: 1

   * - region
     - contents
     - matching
   * - centre
     - quad, 8 units in two rows of six places with a shorted dummy at each row end
     - common centroid, each device's two units diagonally opposite
   * - below the quad
     - CB pair, 4 units as a cross-coupled 2 x 2, with the 4 degeneration strips under
       them and the two tail sinks side by side on the axis below
     - common centroid for the units, degeneration strips in the order p n n p
   * - above the quad
     - 8 load strips, interdigitated p n p n with a shorted dummy strip at each end, the
       vdd strap and the two filter capacitors
     - interdigitated
   * - left
     - CB base capacitor
     -
   * - right
     - 6 steering pairs under the load bars, and the 63 DAC units in an 8 x 8 array in a
       ring of shorted dummies
     - bits 5 and 4 in whole rows placed symmetrically about the array's middle, bits 3
       to 0 in the two middle rows, symmetric about the middle but for bit 0

``inp`` and ``inn`` enter from the bottom edge, ``lobp`` and ``lobn`` from the left edge,
and ``loadp`` and ``loadn`` leave from the top edge. Every port is labelled on metal in
the top cell, and so are the inner nets that benches probe (``emitp1`` to ``emitn2``,
``quadp``, ``quadn``, the load taps and ``dac0`` to ``dac5``), which keeps their
schematic names in the extracted netlist. Every dummy has all its terminals on gnd and
is dropped by LVS, and one gnd strap taps the substrate.

The emitter-node wires are 1.5 to 2 um wide with 6 to 12 cuts a via, and the load and
supply straps 2 to 3 um, against the tech LEF's 1 mA/um on Metal1 and 2 mA/um above.
The Metal1 stubs into the load strips are 1.96 um wide, which carries about 2 mA, and
each load chain carries at most 1.2 mA. Current density is not checked by the sign-off.

Two simplifications remain in the DAC. Bit 0, a single unit, sits half a pitch off the
array's middle, and the bits are grouped by rows rather than spread in a checkerboard.

Sign-off of the core
--------------------

``signoff/bq_core.toml`` runs DRC, LVS and extraction of the core (capacitance only) and
three rows on the core alone, which the command bench ``core`` (``benches/core.tcl``)
measures on the extracted netlist at every corner. It reads the wiring capacitance of
each matched pair from the extracted netlist and runs ``benches/core_alone.sp`` with the
core's own bias cell and followers as schematics.

.. list-table::
   :header-rows: 1

   * - row
     - limit
   * - core_rin, input resistance of each emitter node at 10 GHz, quad held
     - 55 to 60 ohm
   * - core_node, capacitance of each emitter node at 10 GHz, devices and wiring
     - at most 80 fF
   * - core_pairs, wiring difference within inp/inn, lobp/lobn, loadp/loadn, quadp/quadn
     - at most 2 fF

Once drawn, the core lost its estimated wire loads, and every bench of
``signoff/buckle_quad.toml`` simulates its extracted netlist. Its figures are in the
README's results table. The planted layout fault ``tests/faults/degeneration_strap.patch``
lands one inp degeneration strap on the inn bar, and the core's LVS must fail on it.
