SAR
===

``bq_sar`` nulls the IF DC offset after reset. It runs a 6-bit binary search on the trim
DAC code, one bit a cycle of the 20 MHz clock, and reads the comparator through
``cmp``. The comparator is clocked through ``cmp_clk``, which is ``clk`` inverted and
gated by ``running``, so it evaluates in the low half of each clock period and is idle
outside calibration. The logic is synthesisable SystemVerilog in ``rtl/bq_sar.sv``. In
the transistor testbenches it runs under Icarus through ngspice's d_cosim
(``benches/bq_sar_cosim.inc``, image from ``make sar``).

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - ``clk``
     - in
     - 20 MHz clock
   * - ``rst``
     - in
     - reset, active high, asserted asynchronously at any time
   * - ``cmp``
     - in
     - comparator decision, 1 while the filtered ``ifp`` - ``ifn`` is above the trip
       point, held by the comparator's SR latch between evaluations
   * - ``trim[5:0]``
     - out
     - DAC code, 100000 in reset; a larger code lowers ``ifp`` - ``ifn``
   * - ``cmp_clk``
     - out
     - comparator clock, ``~clk & running``; the comparator evaluates while it is high
   * - ``done``
     - out
     - set when the last bit is decided, cleared by reset

Registers
---------

.. list-table::
   :header-rows: 1

   * - register
     - reset value
     - description
   * - ``release_sync[1:0]``
     - 00, cleared by ``rst`` directly
     - reset synchronizer; shifts in ones after release, and ``release_sync[1]`` is
       the SAR's own reset (``ready``)
   * - ``trim[5:0]``
     - 100000, cleared by ``ready``
     - code under test, and the result once ``done`` is set
   * - ``trial[5:0]``
     - 100000, cleared by ``ready``
     - one-hot bit under test
   * - ``running``
     - 0, cleared by ``ready``
     - set while bits are being decided; gates ``cmp_clk``
   * - ``done``
     - 0, cleared by ``ready``
     - calibration finished

Sequence
--------

Edges are the rising clock edges after ``rst`` falls.

.. list-table::
   :header-rows: 1

   * - edge
     - action
   * - 1
     - ``release_sync[0]`` set
   * - 2
     - ``release_sync[1]`` set, so ``ready`` releases the SAR's registers
   * - 3
     - code 100000 and trial 100000 applied, ``running`` set
   * - falling edge after edge n (3 to 8)
     - ``cmp_clk`` rises and the comparator evaluates the code set at edge n
   * - 4 to 8
     - the trial bit is kept if ``cmp`` is 1 and cleared if it is 0, and the next bit
       is set as the trial
   * - 9
     - bit 0 decided, ``done`` set, ``running`` cleared

``done`` therefore comes on the ninth edge after release, within the specification's
10 cycles, and ``cmp_clk`` pulses exactly six times. A new assertion of ``rst`` clears
everything at once, whatever the SAR was doing, and the next release starts a new
calibration.

Reset synchronizer
------------------

``rst`` clears both synchronizer flops and, through ``ready``, every other register,
with no clock. Its release reaches the SAR's registers only from the second
synchronizer flop, so they are never released by an edge of ``rst`` near a clock edge.
A release that falls within a few hundred picoseconds of a rising edge may be taken by
that edge or by the next, which moves the whole calibration by one cycle and leaves
the code unchanged. ``measure::cycles`` counts the edges strictly after the release
crossing, so a release that the edge just before its crossing took reads 8 cycles, and
one that the first edge after its crossing missed reads 10.

Only the first synchronizer flop can go metastable, and it has a whole clock period to
resolve before the second flop samples it. The recovery and removal checks of the
registers behind ``ready`` are ordinary timed paths from ``release_sync[1]``.

Logic testbench
---------------

``benches/sar/sar_bench.sv`` closes the loop around the model ``bq_downconverter`` under
Icarus, with the model's typical parameter set (``model/corners/typical.sv``) for the
comparator's low-pass and decision delay, a time step of 100 ps, no RF and a 1 GHz LO.
Each case overrides the model's offset before trim, its trim step and its comparator
offset. The trip point of every case lies a half or three tenths of a step from the
nearest code, and trip points from 40 steps below code 32 to 39 steps above it cover
both signs and both ends beyond the trim range.

.. list-table::
   :header-rows: 1

   * - set
     - trim step (mV)
     - comparator offset (mV)
     - trip points (steps from code 32)
   * - 1
     - 1.00
     - 0
     - -40, -33, -32, -31, -25, -17, -9, -4, -2, -1, 0, 1, 3, 8, 15, 22, 30, 31, 32,
       39
   * - 2
     - 0.95
     - +1.3
     - the same
   * - 3
     - 1.05
     - -2.6
     - the same

All 60 cases share one clock and one reset, which run through six calibrations: a
release between edges (17.3 ns after a rising edge), at an edge, 150 ps before an edge,
300 ps after an edge, a calibration interrupted by a reset after its sixth edge, and a
release 8.9 ns after an edge after that interruption. Each completed calibration is
checked 12 cycles after release for:

- the final code against a binary search on the case's own figures, which is the
  highest code that still leaves ``ifp`` - ``ifn`` above the trip point, or 0, so it
  saturates at 0 and 63 beyond the range,
- ``done`` on the ninth edge after release, or on the eighth or tenth for a release
  within 1 ns of an edge, and never later than the tenth,
- six ``cmp_clk`` pulses, each rising while ``clk`` is low, ``rst`` is low and
  ``done`` is not yet set, and ``cmp_clk`` low in every clock-low half outside
  calibration,
- the code held from ``done`` to the check.

Right after each assertion of ``rst`` the outputs must read ``trim`` 100000, ``done``
0 and ``cmp_clk`` 0. The bench prints ``failures``, the number of failed checks.

``benches/sar/reset_test.sv`` starts with every input unknown, asserts ``rst`` alone,
and then samples the outputs 111 times: with ``clk`` and ``cmp`` unknown, with ``clk``
running and a loose ``cmp`` that is random or unknown, and with ``clk`` unknown again,
while ``rf``, ``lop`` and ``lon`` take random values. It holds two SARs, one in the
loop with the model and one on the loose ``cmp``, and counts every output bit of both
and the model's ``cmp`` that was ever x or z (17 bits). It prints
``unknown_outputs``.

``benches/sar_bench.tcl`` compiles both with ``iverilog -g2012`` in the run folder,
runs them with ``vvp`` and prints the two figures. It exits non-zero on a compile
error, a bench that stops before its end or reports an error, and a figure that is
missing, repeated or not a count, which ``tests/sar.test`` checks on stand-in benches.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - source
   * - ``sar_bench.failures``
     - 0 (300 calibrations checked, 240 of them in 9 cycles and the 60 released at an
       edge in 8)
     - logic and model, Icarus
   * - ``sar_bench.unknown_outputs``
     - 0 of 17 output bits
     - logic and model, Icarus

Both come from ``signoff sim signoff/buckle_quad.toml sar_bench --corner typical --out
build/sar/bench`` (``make sar_bench``), which takes about 25 seconds. The bench has no
corners and no mismatch samples.

Physical implementation
-----------------------

``flow/sar/sar_flow.tcl`` takes ``bq_sar`` through the stock OpenROAD flow for
sg13g2_stdcell (``make -C $FLOW_HOME finish`` with ``DESIGN_CONFIG`` set to
``flow/sar/config.mk`` and ``WORK_HOME`` in the run folder) on one thread. The flow
repairs at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a hold
margin of 0.1 ns. Its tracks sit on the cells' 0.48 um by 0.42 um grid, and the clock
tree's clusters are held to 8 sinks by the Liberty fanout limit. The script then reads
the final database and its OpenRCX parasitics at both corners in one OpenSTA session
with propagated clocks, and prints the worst setup and hold slack over both, the
routing violations of the detailed router's last iteration, antenna violations and
max slew, capacitance and fanout violations.

``flow/sar/constraint.sdc`` holds the constraints against the analog side.

.. list-table::
   :header-rows: 1

   * - port
     - constraint
     - reason
   * - ``clk``
     - 50 ns, uncertainty 0.25 ns setup and 0.05 ns hold
     - 20 MHz from the chip
   * - every path
     - derate 0.95 early and 1.05 late on cells and nets
     - the specification's 5% derate
   * - inputs
     - driven by sg13g2_buf_1
     - standard-cell drivers on the analog side
   * - outputs
     - 20 fF
     - level shifter inputs and their wiring
   * - ``cmp``
     - 0.5 to 10 ns after the falling clock edge
     - the decision follows ``cmp_clk``, the level shifter and the StrongARM, and the SR
       latch holds it through the rising edge
   * - ``trim[5:0]``
     - settled 5 ns after the rising edge
     - the DAC and the comparator's low-pass take the rest of the high half
   * - ``cmp_clk``
     - settled 20 ns before the falling edge
     - ``running`` must be steady at the gate well before an evaluation starts
   * - ``done``
     - settled 40 ns after the rising edge
     - read by the chip's logic on the same clock
   * - ``rst``
     - at most 10 ns to the synchronizer, no hold check
     - asynchronous, and released through the synchronizer

The figures below come from ``signoff sim signoff/buckle_quad.toml sar_flow --corner
typical --out build/sar/flow`` (``make sar_flow``), routed layout with OpenRCX
parasitics. Synthesis gave 63 cells, 16 of them flops, and the final design fills 36%
of its core.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - path
   * - ``sar_flow.setup_slack_ns``
     - 3.494
     - ``running`` to ``cmp_clk`` at the slow corner
   * - ``sar_flow.hold_slack_ns``
     - 0.139
     - ``trim[5]`` to itself at the fast corner
   * - ``sar_flow.violations``
     - 0 (routing 0, antenna 0, slew, capacitance and fanout 0)
     -
   * - ``sar_flow.elapsed_s``
     - 60
     - whole script on one thread

Recovery of the registers behind ``ready`` has 48.55 ns of slack at the slow corner and
removal 0.22 ns at the fast corner. ``rst`` reaches both synchronizer flops in 0.20 ns.

Note that ``cmp_clk`` is a gated clock leaving the block. OpenSTA times ``running`` to
the port as data and the clock through the gate against the output delay, but it
infers no clock-gating check on the NOR gate that synthesis made, so the rule that
``running`` changes only while ``clk`` is high rests on the logic and on
``sar_bench``'s check of every ``cmp_clk`` pulse.

Transistor runs
---------------

The calibration and chain testbenches print the trim code read after ``done`` as
``code``, from the mean of each level-shifter input over the measuring window. Each run
below used the extracted ``bq_core`` and the schematics of the other blocks, without
mismatch. The calibration testbench releases ``rst`` 10 ns after a rising clock edge
and the chain testbench on one.

.. list-table::
   :header-rows: 1

   * - testbench
     - corner
     - cycles
     - code
     - offset after (mV)
     - run time (min)
   * - ``calibration``
     - typical
     - 9
     - 31
     - 0.482
     - 2.8
   * - ``chain``
     - typical
     - 9
     - 31
     - 0.521
     - 4.2
   * - ``chain``
     - fast_hot, vdd 2.375 V, vlogic 1.14 V
     - 8
     - 31
     - 0.651
     - 3.7

The commands were ``signoff sim signoff/buckle_quad.toml calibration --corner typical
--samples 0 -j 1 --out build/sar/cal_typical``, ``signoff sim
signoff/buckle_quad.toml chain --corner typical -j 1 --out build/sar/chain_typical``
and ``signoff sim signoff/buckle_quad.toml chain --corner fast_hot --at vdd=2.375 --at
vlogic=1.14 -j 1 --out build/sar/chain_fast_hot_low``. The offset before trim was
-0.480 mV in the calibration run. The chain's 8 cycles at fast_hot come from its
release on a clock edge, which the first synchronizer flop took.

Planted fault
-------------

``tests/faults/sar_keep_polarity.patch`` keeps a trial bit when ``cmp`` is 0 instead of
1. On a copy of the project ``sar_bench`` then printed 300 failures, with every case
ending at 0 or 63.

In the whole run of commit 35d48c2 the same patch gave 364 failures, 300 of the single
SAR and 64 of the SAR pair below.

SAR pair of the IQ down-converter
---------------------------------

``rtl/bq_iq_sar.sv`` holds two ``bq_sar`` instances on one ``clk`` and one ``rst``, one
for each path, and sets ``done`` when both are done. Each keeps its own synchronizer, so
both start at the third rising edge after release and finish at the ninth.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - ``clk``, ``rst``
     - in
     - as for ``bq_sar``
   * - ``cmpi``, ``cmpq``
     - in
     - each path's comparator decision
   * - ``trimi[5:0]``, ``trimq[5:0]``
     - out
     - each path's DAC code
   * - ``cmpi_clk``, ``cmpq_clk``
     - out
     - each path's comparator clock
   * - ``done``
     - out
     - both paths done

The transistor testbenches run the pair through d_cosim under Icarus from
``build/sar/bq_iq_sar.vvp``, which ``make sar`` compiles with
``benches/sar/bq_iq_sar_vectors.sv`` as its top, so the bridge sees one input vector
(``clk``, ``rst``, ``cmpi``, ``cmpq``) and one output vector (``trimi``, ``trimq``,
``cmpi_clk``, ``cmpq_clk``, ``done``), each most significant first. Every bridge input
is driven by a standard-cell buffer and every output drives one
(``benches/bq_iq_sar_cosim.inc``).

``sar_bench`` also runs ``benches/sar/iq_sar_bench.sv``: 16 pairs of model paths whose
offsets have opposite signs across the trim range, with and without comparator offsets
of either sign on the two paths, each checked for both codes, nine cycles, six comparator
clocks a path and ``done`` rising only with both paths done, through a calibration, a
reset after ``done``, a reset while both paths run and a new calibration. The reset test
``benches/sar/iq_reset_test.sv`` holds the pair's inputs unknown or random under reset and
counts its outputs that are ever unknown. Both add to the ``sar_bench`` figures, which
read 0 failures and 0 unknown outputs in the whole run.
