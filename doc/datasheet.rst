buckle-quad datasheet
=====================

buckle-quad is a self-calibrating double-balanced down-converter for 8 to 12 GHz on
IHP SG13G2, for the receive chain of a radio chip. It converts an RF signal at its 50 ohm
delta port to a 100 MHz IF that drives a 100 ohm differential load, with at least 6 dB
of conversion gain at every corner.

The RF port is the delta port of a lumped-distributed phase-inverter rat-race coupler,
whose two antiphase outputs are AC-coupled into the emitters of a common-base npn13G2
pair. The pair itself presents the coupler's 50 ohm termination. An npn13G2 switching
quad commutates the collector currents into rsil loads, and emitter followers drive the
IF outputs. A PTAT bias holds the input match over temperature. After reset, a SAR nulls
the IF DC offset through a 6-bit current-steering DAC on the load nodes, reading a
StrongARM comparator that senses ``ifp`` and ``ifn`` through an RC low-pass. The LO keeps
switching while this happens, and the comparator is clocked only while calibrating.

The input pair, its degeneration and tail sinks, the quad, the loads and the trim DAC are
the drawn core ``bq_core`` (``doc/layout.rst``). The coupler, bias, followers, comparator
and level shifters are schematic blocks, and the SAR is synthesisable SystemVerilog that
has been taken through the stock OpenROAD flow (``doc/sar.rst``). A real-number
SystemVerilog model with a parameter set for each corner is delivered for chip
simulations (``doc/model.rst``).

.. image:: bq_core_layout.png

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - ``rf``
     - in
     - delta port, 50 ohm, 8 to 12 GHz
   * - ``lop``, ``lon``
     - in
     - LO, AC-coupled, 100 ohm differential on-chip termination, 0 dBm available
   * - ``ifp``, ``ifn``
     - out
     - IF, drives 100 ohm differential at 100 MHz
   * - ``trim0`` to ``trim5``
     - in
     - DAC code from the SAR, logic levels; a larger code lowers ``ifp`` - ``ifn``
   * - ``cmp_clk``
     - in
     - comparator clock from the SAR, logic levels, evaluates while high
   * - ``cmp``
     - out
     - comparator decision, logic level, 1 when ``ifp`` is above ``ifn``
   * - ``vdd``
     - supply
     - analog rail
   * - ``vlogic``
     - supply
     - logic rail
   * - ``gnd``
     - supply
     - common ground

The SAR ``bq_sar`` takes ``clk``, ``rst`` (active high) and ``cmp`` and drives
``trim[5:0]``, ``cmp_clk`` and ``done``.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - condition
     - range
   * - analog supply ``vdd``
     - 2.375 to 2.625 V
   * - logic supply ``vlogic``
     - 1.14 to 1.26 V
   * - temperature
     - -40 to 85 C
   * - RF
     - 8 to 12 GHz
   * - LO drive
     - 0 dBm available into 100 ohm differential (records from -6 to +3 dBm)
   * - IF load
     - 100 ohm differential at 100 MHz
   * - SAR clock
     - 20 MHz
   * - reset hold
     - ``rst`` asserted for at least 1 us after ``vdd`` is final and 100 ns after the LO
       is applied

The corners are typical (tt, 2.5 V, 27 C), slow_cold (ss, 2.375 V, -40 C, resistors,
capacitors and HBTs at wcs) and fast_hot (ff, 2.625 V, 85 C, at bcs), with ``vlogic`` at
1.2, 1.14 and 1.26 V.

Calibration
-----------

``rst`` is asserted asynchronously and released through a two-flop synchronizer. The
SAR applies code 100000 at the third rising clock edge after release, decides one bit
each cycle with the comparator evaluating in the clock's low half, and sets ``done`` at
the ninth. The code holds until the next reset. One code step moves ``ifp`` - ``ifn`` by
0.68 to 1.25 mV (slow_cold to fast_hot, model parameter sets), so the range is about
±22 to ±40 mV.

Performance
-----------

Every figure below is from the whole ``.ci/run`` on a clean clone of commit f7f5ed0 on
2026-12-23, with an empty HOME, which ended ``SIGNOFF PASS`` on both
``signoff/bq_core.toml`` and ``signoff/buckle_quad.toml``. The worst figure over the
corners (and mismatch samples, where the row has them) is given with the corner that
gave it. In the column "from", "extracted core" means that ``bq_core`` was simulated as
its extracted layout (capacitance only) and every other block as its schematic, "model"
means the real-number model with the parameters fitted at that corner in the same run,
and "logic" means the SAR's RTL under Icarus or its routed netlist.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst figure
     - where
     - from
   * - conversion gain, 10 GHz RF, 9.9 GHz LO
     - at least 6 dB
     - 8.91 dB
     - slow_cold
     - extracted core
   * - delta-port S11, 8 to 12 GHz
     - at most -9 dB
     - -12.67 dB
     - slow_cold
     - extracted core
   * - LO-to-RF isolation, LO at 8, 10, 12 GHz, 3 samples
     - at least 30 dB
     - 89.7 dB
     - typical, LO 12 GHz, sample 1
     - extracted core
   * - supply current, both rails
     - at most 16 mA
     - 10.25 mA
     - typical
     - extracted core
   * - highest Vce of any npn13G2
     - at most 1.5 V
     - 1.082 V
     - slow_cold
     - extracted core
   * - IF offset after calibration, 6 samples a corner
     - within 8 mV
     - 2.28 mV (signed -0.86 to 2.28 mV)
     - typical, sample 2
     - extracted core
   * - cycles from reset release to done, 6 samples a corner
     - at most 10
     - 9
     - every sample
     - extracted core
   * - offset before trim (reported)
     - none
     - 0.13 to 6.87 mV
     - 18 samples, 6 a corner
     - extracted core
   * - whole circuit: supply ramp, reset, calibration, conversion gain
     - at least 6 dB
     - 8.93 dB (10.34 dB at typical)
     - slow_cold
     - extracted core
   * - whole circuit: offset in operation
     - at most 8 mV
     - 0.66 mV
     - fast_hot
     - extracted core
   * - whole circuit: cycles from release to done
     - at most 10
     - 9 (8 at fast_hot, released on a clock edge)
     - typical
     - extracted core
   * - input-pair tail current after a 1 or 100 us supply ramp
     - at least 0.5 mA
     - 0.826 mA
     - slow_cold, 1 us ramp
     - extracted core
   * - PTAT loop settling within 1% after a kick
     - at most 1000 ns
     - 128 ns
     - slow_cold
     - extracted core
   * - tail sinks' margin above saturation
     - at least 0.1 V
     - 0.180 V
     - slow_cold
     - extracted core
   * - IIP3 at the delta port
     - at least -8 dBm (stretch -4 dBm)
     - +0.09 dBm
     - slow_cold
     - model
   * - model gain against transistor gain
     - within 0.5 dB
     - 0.052 dB
     - slow_cold
     - model and extracted core
   * - SAR testbench around the model
     - 0 failures
     - 0 of 300 calibrations
     - one run
     - logic and model
   * - unknown outputs after reset
     - 0
     - 0
     - one run
     - logic and model
   * - SAR worst setup slack, 5% derate
     - at least 0 ns
     - 3.49 ns
     - slow Liberty corner
     - logic, routed
   * - SAR worst hold slack, 5% derate
     - at least 0 ns
     - 0.139 ns
     - fast Liberty corner
     - logic, routed
   * - SAR routing and DRC violations
     - 0
     - 0
     - one run
     - logic, routed
   * - DSB noise figure, .noise with the LO frozen (estimate, stretch)
     - at most 14 dB
     - 6.51 dB
     - fast_hot
     - extracted core

The drawn core alone (``signoff/bq_core.toml``, kind analog) passed DRC and LVS, and its
rows were met on its extracted layout at every corner in the same run: input resistance
of each emitter node 55.82 to 59.87 ohm (55 to 60), emitter-node capacitance at most
66.7 fF (at most 80), and wiring mismatch within each matched pair at most 1.06 fF (at
most 2). All four planted faults were caught: the RF coupling-capacitor slip by s11
(-1.56 dB), the LO coupling-capacitor slip by model_agreement (8.42 dB at fast_hot), the
SAR's kept bit on the wrong polarity by the SAR testbench (300 failures), and the
degeneration strap by the core's LVS.

Curves
------

The curves come from the records of ``doc/records.rst``, made outside CI by the make
targets named there on 2026-12-23, and are drawn by ``tools/plot_records.tcl`` with
gnuplot. Each picture names its record and source at its foot.

Gain against RF from 8 to 12 GHz, with the LO 100 MHz below, at the three corners
(extracted core, ``make record_gain_rf``). The least is 8.58 dB at slow_cold and 12 GHz.

.. image:: records_gain_rf.png

Delta-port S11 against frequency at the three corners, LO held in one state (extracted
core, ``make record_s11``). The worst is -12.67 dB at slow_cold and 8.5 GHz.

.. image:: records_s11.png

IF spectrum of the two-tone at 10.00 and 10.05 GHz, -24 dBm each, LO at 9.9 GHz, at
typical (extracted core, ``make record_two_tone``). The IM3 products at 50 and 200 MHz
give an IIP3 of -1.05 dBm on the transistors, against +1.35 dBm for the model at the same
levels (``make record_model_two_tone``), because the model takes its IIP3 from the input
stage alone.

.. image:: records_two_tone.png

Gain against input power at typical, transistors and model (``make record_compression``,
``make record_model_p1db``). The transistors compress by 1 dB at -11.63 dBm. The model
follows them within 0.12 dB up to about -17 dBm, and its own compression above that is
the end of its fitted input range.

.. image:: records_compression.png

Gain against LO drive from -6 to +3 dBm at typical (extracted core, ``make
record_gain_lo``): 9.98 dB at -6 dBm and 10.32 dB at 0 dBm.

.. image:: records_gain_lo.png

Residual IF offset after calibration over 1,000 samples on the model at typical, with the
offset before trim and the comparator offset drawn from the spreads of the mismatch runs
(``make record_calibration_mc``, seeds 1 and 2): worst 2.84 mV, none beyond 8 mV, every
sample done at the ninth clock edge.

.. image:: records_offset_histogram.png
