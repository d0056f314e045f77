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
IF outputs. A PTAT bias holds the input match over temperature, and at power-up it
holds the LO common mode at ``vdd`` until its core runs, so that the quad's bases lift
its emitters while its collectors follow the supply. After reset, a SAR nulls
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
     - IF, DC-coupled emitter followers at 1.12 to 1.24 V DC over the three corners
       (``startup``, commit fc03789); drives a 100 ohm load at 100 MHz connected between
       ``ifp`` and ``ifn``, floating or AC-coupled; a load with a DC path to ground is not
       supported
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
     - 100 ohm between ``ifp`` and ``ifn`` at 100 MHz, floating or AC-coupled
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

Every figure below is from the whole ``.ci/run`` on a clean clone of commit a7f1441 on
2026-12-25, with an empty HOME, which ended ``SIGNOFF PASS`` on
``signoff/bq_core.toml`` and ``signoff/buckle_quad.toml``. The locm hold of that commit
leaves the operating point as it was and moves the mismatch draws, so the rows with
samples read other samples than the earlier runs'. The worst figure over the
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
     - 8.90 dB
     - slow_cold
     - extracted core
   * - delta-port S11, 8 to 12 GHz
     - at most -9 dB
     - -12.67 dB
     - slow_cold
     - extracted core
   * - LO-to-RF isolation, LO at 8, 10, 12 GHz, 3 samples
     - at least 30 dB
     - 103.1 dB
     - typical, LO 12 GHz, sample 2
     - extracted core
   * - supply current, both rails
     - at most 16 mA
     - 10.60 mA
     - typical
     - extracted core
   * - highest Vce of any npn13G2 in operation, 10 GHz RF and 9.9 GHz LO
     - at most 1.5 V
     - 1.082 V
     - slow_cold
     - extracted core
   * - highest Vce of any npn13G2 from t = 0 through a 1 or 100 us supply ramp to
       operation
     - at most 1.5 V
     - 1.203 V
     - fast_hot, 1 us ramp
     - extracted core
   * - IF offset after calibration, 6 samples a corner
     - within 8 mV
     - 1.29 mV (signed -0.73 to 1.29 mV)
     - fast_hot, sample 4
     - extracted core
   * - cycles from reset release to done, 6 samples a corner
     - at most 10
     - 9
     - every sample
     - extracted core
   * - offset before trim (reported)
     - none
     - 0.29 to 5.78 mV
     - 18 samples, 6 a corner
     - extracted core
   * - whole circuit: supply ramp, reset, calibration, conversion gain
     - at least 6 dB
     - 8.93 dB (10.36 dB at typical)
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
     - 0.825 mA
     - slow_cold, 1 us ramp
     - extracted core
   * - PTAT loop settling within 1% after a kick
     - at most 1000 ns
     - 114 ns
     - slow_cold
     - extracted core
   * - tail sinks' margin above saturation
     - at least 0.1 V
     - 0.180 V
     - slow_cold
     - extracted core
   * - IIP3 at the delta port
     - at least -8 dBm (stretch -4 dBm)
     - -2.05 dBm
     - slow_cold
     - model
   * - model gain against transistor gain
     - within 0.5 dB
     - 0.047 dB
     - slow_cold
     - model and extracted core
   * - SAR testbench around the model
     - 0 failures
     - 0 of 300 calibrations of the SAR and 32 of the SAR pair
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
of each emitter node 55.66 to 59.89 ohm (55 to 60), emitter-node capacitance at most
66.6 fF (at most 80), and wiring mismatch within each matched pair at most 1.06 fF (at
most 2). All four planted faults were caught: the RF coupling-capacitor slip by s11
(-1.56 dB), the LO coupling-capacitor slip by model_agreement (8.45 dB at fast_hot), the
SAR's kept bit on the wrong polarity by the SAR testbench (364 failures), and the
degeneration strap by the core's LVS.

Curves
------

The curves come from the records of ``doc/records.rst``, made outside CI by the make
targets named there on 2026-12-23, before the shared bias gained its PTAT core of many
units (its supply rose 0.35 mA, its gain moved by 0.01 to 0.02 dB in CI), and are drawn by ``tools/plot_records.tcl`` with
gnuplot. Each picture names its record and source at its foot.

Gain against RF from 8 to 12 GHz, with the LO 100 MHz below, at the three corners
(extracted core, ``make record_gain_rf``). The least is 8.58 dB at slow_cold and 12 GHz.

.. image:: records_gain_rf.png

Delta-port S11 against frequency at the three corners, LO held in one state (extracted
core, ``make record_s11``). The worst is -12.67 dB at slow_cold and 8.5 GHz.

.. image:: records_s11.png

IF spectrum of the two-tone at 10.00 and 10.05 GHz, -24 dBm each, LO at 9.9 GHz, at
typical (extracted core, ``make record_two_tone``). The IM3 products at 50 and 200 MHz
give an IIP3 of -1.05 dBm on the transistors, against -0.84 dBm for the model at the same
levels (``make record_model_two_tone``). At slow_cold the model's intercept at each level
lies within 0.50 to 0.83 dB of the transistors'.

.. image:: records_two_tone.png

Gain against input power at typical and slow_cold, transistors and model (``make
record_compression``, ``make record_model_p1db``). The transistors compress by 1 dB at
-11.63 and -13.21 dBm, the model at -11.74 and -13.14 dBm.

.. image:: records_compression.png

.. image:: records_compression_slow_cold.png

Gain against LO drive from -6 to +3 dBm at typical (extracted core, ``make
record_gain_lo``): 9.98 dB at -6 dBm and 10.32 dB at 0 dBm.

.. image:: records_gain_lo.png

Residual IF offset after calibration over 1,000 samples on the model at typical, with the
offset before trim and the comparator offset drawn from the spreads of the mismatch runs
(``make record_calibration_mc``, seeds 1 and 2): worst 2.84 mV, none beyond 8 mV, every
sample done at the ninth clock edge.

.. image:: records_offset_histogram.png

IQ down-converter
-----------------

``bq_iq_downconverter`` is the image-rejecting variant for a low-IF receiver. It keeps
the coupler and the bias of ``bq_downconverter``, whose PTAT core both variants share.
Each side of the input has two CB units, one for each quad, and each unit has its own
coupling capacitor from the coupler, so that no DC path joins two units. A unit is two
npn13G2 instances at 0.25 mA, each with its own 98 ohm rsil strip and its own sink
behind it, so that the kit's 10% area factor on each instance averages over two and
acts only through the instance's own emitter resistance. The input resistance stays
near the signed-off core's 55 to 60 ohm. Each path carries half the tail current into
loads of twice the resistance (896 ohm a side). A three-stage polyphase of rppd
resistors and cap_cmim capacitors drives the quads in quadrature from the LO port, with
both inputs of each stage pair taken from one LO side so that both quads switch at the
1 GHz calibration LO as well (``doc/lo_quadrature.rst``). Each quad is driven by its own
LO amplifier (``bq_lo_amplifier``), a differential pair with a 1.6 mA tail and 153 ohm
rppd loads whose outputs sit near locm, which gives the bases 0.25 to 0.30 V of
differential drive at 0 dBm. Each path has its own 6-bit
DAC with half the unit current, its own followers at 2.2 mA a side with an active pull-down (``bq_iq_buffer``: each
sink's gate takes the opposite output through a capacitor),
its own comparator and level shifters, and its own SAR. ``rtl/bq_iq_sar.sv`` holds the
two SARs on one clock and one reset and sets ``done`` when both are done.

The wanted sideband is the upper one (RF above the LO), for which ``ifqp`` - ``ifqn``
lags ``ifip`` - ``ifin`` by 90 degrees, and every figure below is read against that
fixed relation: a pair with I and Q crossed reads a phase error near 180 degrees and an
image rejection below 0 dB. The chip's combiner shifts one output by 90
degrees and adds, and the image rejection below is that of an ideal combiner, computed
from the measured gain ratio g and phase error e of Q against I as
(1 + 2g cos e + g²) / (1 − 2g cos e + g²).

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
   * - ``ifip``, ``ifin``
     - out
     - I path IF, DC-coupled emitter followers at 1.13 to 1.25 V DC over the three
       corners (``iq_startup``, commit fc03789); drives a 100 ohm load at 100 MHz
       connected between ``ifip`` and ``ifin``, floating or AC-coupled; a load with a DC
       path to ground is not supported
   * - ``ifqp``, ``ifqn``
     - out
     - Q path IF, as ``ifip`` and ``ifin``, with its 100 ohm load between ``ifqp`` and
       ``ifqn``, 90 degrees behind I for the
       wanted upper sideband (RF above the LO)
   * - ``trimi0`` to ``trimi5``, ``trimq0`` to ``trimq5``
     - in
     - each path's DAC code, logic levels
   * - ``cmpi_clk``, ``cmpq_clk``
     - in
     - each path's comparator clock, logic levels, evaluates while high
   * - ``cmpi``, ``cmpq``
     - out
     - each path's comparator decision, logic level
   * - ``vdd``, ``vlogic``, ``gnd``
     - supply
     - analog rail, logic rail and common ground, as for ``bq_downconverter``

IQ performance
~~~~~~~~~~~~~~

Every figure below is from the schematic in the whole ``.ci/run`` of commit a7f1441
named above, ``signoff/bq_iq.toml`` at the three corners, with two mismatch samples a corner
on the ``iq_chain`` rows and ten on the others as the table says. ``iq_chain`` ramps
``vdd`` over 1 us, releases ``rst`` 1 us later, calibrates both paths with the LO at 1 GHz
set from two probe tones to the base drive that 0 dBm gives at 9.9 GHz, then converts a -30 dBm, 10 GHz RF at a
0 dBm, 9.9 GHz LO. Because the LO amplifiers limit, the drive that calibration applies
is read back from the bases over the last 40 periods before reset release and printed
beside the 9.9 GHz drive. In one run at typical with two samples (``signoff sim``,
schematic, commit ea299b9) it read 296 to 301 mV against 270 to 278 mV at 9.9 GHz, and
both offset rows were met. ``iq_supply`` averages both rails over six LO periods of a short
transient after the operating point.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst figure
     - where
   * - lesser path conversion gain
     - at least 6 dB
     - 9.09 dB
     - slow_cold, sample 1
   * - image rejection, ideal combiner for the upper sideband, after calibration
     - at least 30 dB
     - 36.52 dB
     - slow_cold, sample 1
   * - larger path offset after ``done``, LO at 1 GHz
     - at most 8 mV
     - 1.26 mV
     - typical, sample 2
   * - larger path offset in operation, 9.9 GHz LO and RF applied
     - at most 8 mV
     - 3.58 mV
     - fast_hot, sample 2
   * - cycles from reset release until both paths are done
     - at most 10
     - 9
     - slow_cold, sample 1
   * - highest npn13G2 Vce in operation, 9.9 GHz LO and 10 GHz RF
     - at most 1.5 V
     - 1.152 V
     - fast_hot, sample 2
   * - highest npn13G2 Vce from t = 0 through a 1 or 100 us supply ramp to operation
       (``iq_startup``)
     - at most 1.5 V
     - 1.251 V
     - fast_hot, 1 us ramp
   * - supply current, both rails, both quads switching at 9.9 GHz, 10 mismatch samples
     - at most 16 mA
     - 15.49 mA (14.47 to 15.49)
     - typical, sample 8
   * - the same without mismatch
     - at most 16 mA
     - 14.75 mA
     - typical
   * - LO quadrature error at the quad bases through the LO amplifiers against Q leading I, 7.9 to 12 GHz, .ac, 10 samples a corner
     - at most 1 degree
     - 1.116 degrees, unmet (0.887 in the run of 0297421, on other draws)
     - slow_cold, sample 9
   * - gain ratio of the RF currents into the Q and I quads, 8 to 12 GHz, both quads held, 10 samples a corner
     - at most 0.4 dB
     - 0.308 dB
     - slow_cold, sample 10
   * - phase of the same currents
     - at most 1 degree
     - 0.539 degrees
     - slow_cold, sample 2
   * - delta-port S11, 8 to 12 GHz, both quads held, 10 samples a corner
     - at most -9 dB
     - -11.90 dB
     - slow_cold, sample 8
   * - LO-to-RF isolation at the delta port, LO at 8, 10 and 12 GHz, 2 samples a corner
     - at least 30 dB
     - 98.18 dB
     - typical, 12 GHz, sample 2
   * - DSB noise figure of the worse path, estimate from .noise with the LO frozen (stretch)
     - at most 14 dB
     - 9.20 dB
     - fast_hot

The polyphase slip (``tests/faults/polyphase_wrong_phase.patch``, a second-stage
capacitor on the 0 degree node in place of the 180 degree node) was caught by the
quadrature row at 2.42 degrees (slow_cold, 11 of 30 samples above 1 degree) in the run of
0297421, and the crossing of ``loqp`` and ``loqn`` at the polyphase's outputs
(``tests/faults/polyphase_crossed_outputs.patch``) at 179.7 to 180 degrees in every
sample. In the run of a7f1441 neither could be judged, because the quadrature row fails
without them. Without mismatch the polyphase holds 0.19 to 0.32 degrees at the corners and at
both passive crossings (``doc/lo_quadrature.rst``). The followers draw 8.68 mA in all at
typical, 2.16 to 2.18 mA a side (the -30 dBm run of ``doc/records/iq_compression.txt``,
commit 8b6957e). With the local sink references of commit 0297421 and the locm hold of
commit c8e759e the nominal supply at typical reads 14.75 mA (``signoff sim
signoff/bq_iq.toml iq_supply --corner typical``), which leaves 1.25 mA of the
specification's 16 mA.

The locm hold leaves the operating point as it was but moves the mismatch draws of every
device after the bias in the netlist. The quadrature row then read 1.116 degrees at
slow_cold and 1.020 at typical, and the same samples brought the least image rejection
down to 36.52 dB. The cells before the hold read up to 2.84
degrees over 30 samples of the same seeds, with 4 or 5 of 30 above 1 degree at every
corner (``doc/records/iq_quadrature_30.txt``). The LO amplifiers' spread misses the
quadrature limit in about one sample in seven. The row is open in ``signoff/pending``,
with the two polyphase faults that it judges, which catch nothing while it fails without
them. The 20-sample
chain records at the three corners are under IQ curves below.

IQ curves
~~~~~~~~~

The curves come from the IQ records of ``doc/records.rst`` (schematic, ``make
iq_records``, 2026-12-24), run on the cells of commit 8b6957e: the LO amplifiers and the
followers' pull-down with its gates returned to ``nbias``. The local sink reference that
each buffer has since commit 0297421 mirrors the same DC current and passes the same
differential signal; these records were not run again on it.

Image rejection and each path's gain against RF from 8 to 12 GHz at the three corners,
without mismatch (commit be28aae). The least image rejection is 51.8 dB (slow_cold, 10
GHz) and the least gain 9.02 dB (slow_cold, 12 GHz), 1.07 to 1.51 dB above the first IQ
pair's at every corner and RF. At both passive crossings (ss against bcs at -40 C, ff
against wcs at 85 C) the image rejection stays at 50.9 dB or more over the same band and
the least gain is 8.43 dB, where the first IQ pair read 51.7 and 7.37 dB
(``doc/records/iq_crossing.txt``).

.. image:: records_iq_irr_rf.png

.. image:: records_iq_gain_rf.png

Against LO drive the lesser path's gain at typical reads 10.17, 10.46, 10.59, 10.65 and
10.69 dB at -6, -3, 0, +3 and +6 dBm, 0.42 dB from 0 to -6 dBm, with image rejection of
54.82 to 61.68 dB (``doc/records/iq_lo.txt``, commit 2efea0a). At slow_cold it falls 0.29
dB from 0 to -6 dBm (9.40 to 9.11 dB, ``doc/records/iq_lo_slow_cold.txt``, commit
d78b9b2). The first IQ pair, without the amplifiers, lost 2.95 dB at typical and 2.50 dB
at slow_cold over the same fall. The plot sets both variants beside the single
converter's record at typical (extracted core).

.. image:: records_gain_lo_variants.png

The input 1 dB compression point at typical is -11.21 dBm, against the first IQ pair's
-12.59 dBm, and at slow_cold -13.19 dBm against -14.06 dBm (``doc/records/iq_compression.txt``
and ``doc/records/iq_compression_slow_cold.txt``, schematic, commit 8b6957e). The followers
carry 2.2 mA a side where the first IQ pair's carried 3.0, and their active pull-down
keeps them conducting through the compression point: the lowest follower current there
reads 0.24 mA at typical and 0.19 mA at slow_cold.

.. image:: records_iq_irr_lo.png

Image rejection over 20 mismatch samples at each of the three corners, each calibrated
by both SARs and then converting at 9.9 GHz (commit be28aae): fast_hot samples 13 and 14
did not finish and sample 16 read 14.5 mV of offset in operation, because the
pull-down's gates at ``nbias`` delayed the bias at start-up (fixed by the local sink
reference, design notes). The 58 samples that ran read 37.44 dB at worst (slow_cold),
39.21 dB at typical and 38.86 dB at fast_hot, and the supply current at typical spread
from 14.27 to 14.98 mA. On the final followers the record was run again at fast_hot only
(``doc/records/iq_mismatch_fast_hot.txt``, commit 96f4a16): 19 of 20 samples finished,
with image rejection of 38.70 dB or more and at most 5.05 mV of offset in operation;
sample 6 stopped with a time step too small at a follower 18 ns after ``done``, cause not
found. Typical and slow_cold were not run on the final followers. Both are open in
``signoff/pending`` (iq_records). The histogram shows the 58 samples of the earlier run.

.. image:: records_iq_irr_histogram.png
