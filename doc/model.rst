Model
=====

``model/bq_downconverter.sv`` is a real-number SystemVerilog model of
``bq_downconverter`` with the cell's own ports. It covers conversion gain, IIP3, the IF
offset with its trim and the comparator, so that a chip's simulations can run
calibration and reception without the transistors. It steps in time every ``STEP_PS``
picoseconds, so a 10 GHz two-tone needs 1 ps and a calibration with no RF can run
coarser.

Equations
---------

Each coupler output drives its emitter node from 50 ohm with an open-circuit voltage of
sqrt(2) times the delta-port voltage, which is exact for a matched lossless split. The
signal current of one side is

   i = t_rf · (a1·v + a3·v³ + a5·v⁵)

where the odd polynomial is fitted to the DC transfer of the input pair (emitter
current against the drive behind 50 ohm) over ±80 mV, and t_rf is the RF current
transfer of coupler and input stage at 10 GHz against that DC slope. Beyond ±80 mV the
drive is held at the end of the fit, so the model does not extrapolate the polynomial.

The quad commutates the difference of the two sides' currents with

   s(v_lo) = k_sw · A · tanh(v_lo / V_q)

where A and V_q are fitted to the quad's DC transfer (differential collector current over
tail current against differential base voltage) and k_sw is the switching loss at a
9.9 GHz LO, the IF current of a transient of the quad over what the DC function gives for
the same LO.

The load nodes are a first-order pole of resistance R_L, and the followers a gain A_buf
into the 100 ohm load, both from a small-signal run of core, followers and comparator
together. R_L is set so that the pole gives the load's impedance at 100 MHz, and the
phase there sets the pole. The load is about 3% lower at 100 MHz than at 1 MHz, more than
the pole alone explains, because the quad's output impedance falls above a few MHz. The
differential output is

   ifp - ifn = A_buf · v_load + 10⁻³ · (OFFSET_MV - (code - 32) · TRIM_STEP_MV)

so a larger code lowers ``ifp`` - ``ifn``, as in the circuit.

The comparator low-passes ``ifp`` and ``ifn`` with time constant ``CMP_TAU_NS``, takes
its input at the rising edge of ``cmp_clk`` and sets ``cmp`` ``CMP_DELAY_NS`` later, to 1
where the filtered difference is above ``CMP_OFFSET_MV``. Between evaluations ``cmp``
holds, as the SR latch does. An unknown ``trim`` leaves the last known code in force.

Parameters
----------

Each corner has one package, ``model/corners/CORNER.sv`` (``bq_model_corner``), which a
simulation compiles ahead of the model. The packages are written by the ``model``
testbench and copied by ``make model_corners``. Every parameter can also be overridden
on an instance.

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
     - block run in ``benches/model``
   * - ``INPUT_A1_S``, ``INPUT_A3_S``, ``INPUT_A5_S``, ``INPUT_SPAN_V``
     - odd polynomial of one side's signal current, and its span
     - ``input_dc.sp``, DC sweep of the input pair
   * - ``RF_TRANSFER``
     - t_rf at 10 GHz
     - ``input_ac.sp``, coupler and input pair with the quad held
   * - ``QUAD_SPAN``, ``QUAD_SCALE_V``
     - commutating function
     - ``quad_dc.sp``, DC sweep of the quad bases
   * - ``SWITCHING_LOSS``
     - k_sw at a 9.9 GHz LO
     - ``quad_switching.sp``, 12 ns transient with a 10 GHz test current
   * - ``LOAD_OHM``, ``LOAD_POLE_GHZ``, ``FOLLOWER_GAIN``, ``IF_COMMON_V``
     - load pole, followers into 100 ohm, IF common mode
     - ``loads.sp``, operating point and AC run
   * - ``OFFSET_MV``, ``TRIM_STEP_MV``
     - offset at code 100000, and the step from codes 000000 and 111111
     - ``loads.sp``
   * - ``CMP_OFFSET_MV``, ``CMP_TAU_NS``, ``CMP_DELAY_NS``
     - trip point, low-pass, decision delay (the slower edge)
     - ``comparator.sp`` at the IF common mode of ``loads.sp``
   * - ``STEP_PS``
     - time step
     - set, 1 ps

The corner runs have no mismatch, so ``OFFSET_MV`` and ``CMP_OFFSET_MV`` are the nominal
figures. The calibration Monte Carlo in doc/records draws them from the spreads of the
mismatch runs instead.

Testbench
---------

The ``model`` testbench (``benches/model.tcl``) runs the block decks at its corner on the
configuration's netlist, with ``bq_core`` as its extracted layout, fits the parameters,
writes the corner's package, compiles the model under Icarus with
``benches/model/tones.sv``, and runs a single tone (10 GHz RF at -30 dBm, 9.9 GHz LO at
0 dBm) for gain and two-tones (10.00 and 10.05 GHz, each at -40 and -30 dBm) for IIP3.
IM3 must grow at 3 dB/dB within 0.1 between the two levels, or the run fails. It then
runs ``benches/conversion.sp`` with its post script in the same run and prints
``gain_error_db``, the magnitude of the model's gain less the transistors'. It also runs
the committed package of its corner and prints ``committed_gain_error_db``, so a package
that no longer matches the circuit shows in every run, although no row judges it. The fitting
and two-tone procedures are ``tools/modelfit.tcl`` and ``tools/twotone.tcl``, tested in
``tests/modelfit.test`` and ``tests/twotone.test``.

Figures from ``signoff sim signoff/buckle_quad.toml model --corner CORNER --out
build/model/CORNER`` on 2026-12-23, outside CI, one run a corner with no mismatch, which
wrote the committed packages. Model figures come from the model under Icarus, and the
transistor gain from ``benches/conversion.sp`` on the extracted core, with every other
block as its schematic. The run time is the whole testbench on one thread, of which the
block runs, fits and Icarus runs take about half a minute and the conversion deck the
rest.

.. list-table::
   :header-rows: 1

   * - corner
     - model gain, dB
     - transistor gain, dB
     - gain_error_db
     - iip3_dbm (model)
     - run time, min
   * - typical
     - 10.36
     - 10.32
     - 0.04
     - 1.40
     - 2.2
   * - slow_cold
     - 8.96
     - 8.91
     - 0.05
     - 0.09
     - 2.5
   * - fast_hot
     - 11.09
     - 11.07
     - 0.02
     - 2.82
     - 3.5

.. list-table:: Fitted gain terms
   :header-rows: 1

   * - corner
     - ``RF_TRANSFER``
     - ``SWITCHING_LOSS``
     - ``LOAD_OHM``
     - ``LOAD_POLE_GHZ``
     - ``FOLLOWER_GAIN``
     - ``TRIM_STEP_MV``
     - ``CMP_DELAY_NS``
   * - typical
     - 0.827
     - 0.995
     - 442.0
     - 0.975
     - 0.787
     - 0.973
     - 12.26
   * - slow_cold
     - 0.822
     - 0.995
     - 398.8
     - 1.016
     - 0.753
     - 0.675
     - 13.51
   * - fast_hot
     - 0.831
     - 0.995
     - 452.5
     - 1.011
     - 0.809
     - 1.245
     - 11.68

Limits of the model
-------------------

The model's IIP3 comes from the input stage's polynomial alone, with the quad and the
followers linear. The extracted two-tone at typical (doc/records) gives about -1 dBm on
the transistors against +1.4 dBm for the model, because the followers and the quad add
their own third-order terms. Its compression is that of the held drive: above about
-14 dBm available the emitter drive passes the ±80 mV of the fit, and the gain falls
steeply, so the model's 1 dB compression point of -13.4 dBm (doc/records) marks the end
of its fitted range and not a compression of the circuit.

The LO enters the model as the port voltage ``lop`` - ``lon``. The block runs copy the
wrapper's LO network, so a slip in that network of ``bq_downconverter`` alone moves the
transistor gain and not the model's, and ``model_agreement`` catches it
(``tests/faults/lo_coupling_cap_digit.patch``: 2.70 dB on the transistors against
8.96 dB for the model at slow_cold, a gain error of 6.25 dB, from ``signoff sim
signoff/buckle_quad.toml model --corner slow_cold`` on a patched copy of the project).
