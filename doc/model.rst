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

   i = t_rf · f(v)

where f is an odd limiter fitted to the DC transfer of input pair and quad together (the
collector current of one side against the emitter drive behind 50 ohm, with the quad held
fully switched and the load nodes at their own level), and t_rf is the RF current transfer
of coupler and input stage at 10 GHz against the DC slope. The limiter is

   f(v) = g·v + (a1 - g) · v / (1 + b·v² + (v / V_k)^(2n))^(1/(2n)),   b = -2n·a3 / (a1 - g)

so its slope and cubic term at zero are exactly a1 and a3, whatever its knee. The terms
a1 and a3 come from an odd fifth-order polynomial fitted over ±80 mV, and the slope g beyond the
knee and the knee V_k from a least-squares fit to the whole sweep of ±0.6 V with a1 and
a3 held. The order n sets how sharply the transfer bends and is 2 for the input stage.
The stage bends where one side cuts off, at 0.15 to 0.2 V of drive at slow_cold, and
beyond it the side that still conducts goes on through its 50 ohm, which g carries. At
0 dBm available the drive reaches 0.45 V, so every level of the records lies within the
sweep. The collector currents are used rather than the current that the drive sources
carry into the emitter nodes, because beyond about 0.3 V of drive the latter falls behind
(2.37 against 3.22 mA of signal at 0.6 V at slow_cold), and a limiter fitted to it bends
too late (see Fits of the input stage).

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
followers compress as the current of one side's tail runs out into the load, so their
transfer has the same form, h, with order 4. It is fitted to a DC sweep of their inputs
about the load nodes' level into the IF load and the comparator, divided by its own DC
slope, so that h has unit slope and A_buf alone sets the small-signal gain. Its cubic
comes from a polynomial over ±0.2 V of load voltage. The differential output is

   ifp - ifn = A_buf · h(v_load + 10⁻³ · (OFFSET_MV - (code - 32) · TRIM_STEP_MV) / A_buf)

so a larger code lowers ``ifp`` - ``ifn``, as in the circuit. Offset and trim reach at
most 31 mV at the IF, where h departs from a straight line by less than 4·10⁻⁴.

The comparator low-passes ``ifp`` and ``ifn`` with time constant ``CMP_TAU_NS``, takes
its input at the rising edge of ``cmp_clk`` and sets ``cmp`` ``CMP_DELAY_NS`` later, to 1
where the filtered difference is above ``CMP_OFFSET_MV``. Between evaluations ``cmp``
holds, as the SR latch does. An unknown ``trim`` leaves the last known code in force.

Parameters
----------

Each corner has one package, ``model/corners/CORNER.sv`` (``bq_model_corner``), which a
simulation compiles ahead of the model. The packages are written by the ``model``
testbench and copied by ``make model_corners``. A change to the model's parameter list
fails the testbench's check of the committed package until the new packages are in, so
the target copies them even from a failed run and is then run again. Every parameter can also be overridden
on an instance.

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
     - block run in ``benches/model``
   * - ``INPUT_A1_S``, ``INPUT_A3_S``
     - a1 and a3 of f, from the polynomial over ±80 mV
     - ``stage_dc.sp``, DC sweep of the emitter drive over ±0.6 V with the quad held and the
       load nodes at their own level
   * - ``INPUT_SLOPE_S``, ``INPUT_KNEE_V``, ``INPUT_ORDER``
     - g, V_k and n of f, fitted to the whole sweep (n set, 2)
     - ``stage_dc.sp``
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
   * - ``FOLLOWER_A3``, ``FOLLOWER_SLOPE``, ``FOLLOWER_KNEE_V``, ``FOLLOWER_ORDER``
     - a3 (per V², from the polynomial over ±0.2 V), g, V_k and n of h (n set, 4)
     - ``follower_dc.sp``, DC sweep of the followers' inputs over ±1 V about the load
       nodes' own level, into the IF load and the comparator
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

The fits fail the run where a limiter misses its sweep by more than 5% of full scale,
where a polynomial does not compress, or where a knee ends at a bound of its search
(0.02 to 2 V).

Figures from ``signoff sim signoff/buckle_quad.toml model --corner CORNER --out
build/model2/final_CORNER`` on 2026-12-23, outside CI, one run a corner with no mismatch,
whose packages are the committed ones (``make model_corners`` runs the same bench into
build/model). Model figures come from the model under Icarus, and the transistor gain from
``benches/conversion.sp`` on the extracted core, with every other block as its schematic.
The run time is the whole testbench on one thread, of which the block runs, fits and
Icarus runs take 50 to 60 s and the conversion deck the rest. The machine ran other
simulations beside these, so the times vary by up to a minute between runs.

.. list-table::
   :header-rows: 1

   * - corner
     - model gain, dB
     - transistor gain, dB
     - gain_error_db
     - iip3_dbm (model)
     - run time, min
   * - typical
     - 10.35
     - 10.32
     - 0.03
     - -0.75
     - 2.7
   * - slow_cold
     - 8.95
     - 8.91
     - 0.05
     - -2.04
     - 3.1
   * - fast_hot
     - 11.08
     - 11.07
     - 0.02
     - 0.56
     - 2.9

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
     - 0.837
     - 0.995
     - 442.0
     - 0.975
     - 0.787
     - 0.973
     - 12.26
   * - slow_cold
     - 0.831
     - 0.995
     - 398.8
     - 1.016
     - 0.753
     - 0.675
     - 13.51
   * - fast_hot
     - 0.842
     - 0.995
     - 452.5
     - 1.011
     - 0.809
     - 1.245
     - 11.68

.. list-table:: Fitted limiters (``input_fit_error`` and ``follower_fit_error`` are the largest misses over the whole sweep, relative to full scale)
   :header-rows: 1

   * - corner
     - ``INPUT_A1_S``
     - ``INPUT_A3_S``
     - ``INPUT_SLOPE_S``
     - ``INPUT_KNEE_V``
     - input_fit_error
     - ``FOLLOWER_A3``
     - ``FOLLOWER_KNEE_V``
     - follower_fit_error
   * - typical
     - 9.049e-3
     - -4.382e-2
     - 4.509e-3
     - 0.132
     - 0.004
     - -0.157
     - 0.490
     - 0.022
   * - slow_cold
     - 8.967e-3
     - -5.811e-2
     - 4.598e-3
     - 0.109
     - 0.004
     - -0.257
     - 0.377
     - 0.023
   * - fast_hot
     - 9.325e-3
     - -3.298e-2
     - 4.747e-3
     - 0.156
     - 0.004
     - -0.107
     - 0.596
     - 0.019

``FOLLOWER_SLOPE`` fits to 4·10⁻⁷ at every corner, which is the end of its search at
zero, because a follower whose tail current has run out passes no more signal. The
followers' knee moves with their tail current, which is lowest at slow_cold.

Linearity against the transistors
---------------------------------

The model's IIP3 and 1 dB compression point are recorded beside the transistor two-tone
and compression records of the extracted core (doc/records), at typical and slow_cold.
The model records use the committed package of their corner. Each IIP3 is the record's
own summary, the mean of the lower intercepts at the levels where both IM3 products
follow the cube law within 0.3 dB/dB.

.. list-table::
   :header-rows: 1

   * - figure
     - corner
     - model, dBm
     - transistors, dBm
     - difference, dB
   * - IIP3
     - typical
     - -0.84
     - -1.05
     - 0.21
   * - IIP3
     - slow_cold
     - -2.07
     - none (see below)
     - 0.69 and 0.76 at -27 and -24 dBm a tone
   * - P1dB
     - typical
     - -11.74
     - -11.63
     - 0.11
   * - P1dB
     - slow_cold
     - -13.14
     - -13.21
     - 0.07

The transistor two-tone at slow_cold has no summary IIP3, because its IM3 grows faster than
the cube law at every level (3.27 to 3.48 dB/dB on the lower side), so no two
neighbouring levels meet the 0.3 dB/dB rule. Level by level the model is higher by
0.50, 0.63, 0.69, 0.76, 0.83 and 0.59 dB from -33 to -18 dBm a tone. At typical the
two stay within 0.23 dB at every level.

The model figures are from ``model_two_tone.txt``, ``model_two_tone_slow_cold.txt``,
``model_p1db.txt`` and ``model_p1db_slow_cold.txt``, written by ``make
record_model_two_tone record_model_p1db RECORD_OUT=build/model2/records`` on
2026-12-23. The slow_cold transistor figures
are from ``two_tone_slow_cold.txt`` and ``compression_slow_cold.txt``, written on the same
day by the commands of ``make record_two_tone_slow_cold record_compression_slow_cold``
with ``-jobs 1``, and the typical ones from ``two_tone.txt`` and ``compression.txt`` of
the same cells. Each table's head names its command.

Fits of the input stage
~~~~~~~~~~~~~~~~~~~~~~~

Three fits of the input stage were compared at slow_cold and typical, the corners of the
transistor records. Each was run through the ``model`` testbench at both corners, its two
packages were copied into model/corners, and the model two-tone record was taken at -33 to
-18 dBm a tone. The follower fit is the same in all three.

1. The limiter of order 2 fitted to the current that the drive sources carry into the
   emitter nodes (the input pair's sweep ``input_dc.sp``, since replaced).
2. The limiter of order 2 fitted to the collector currents of input pair and quad with the
   quad held (``stage_dc.sp``). This is the fit in use.
3. As 2, with a fifth-order term. The limiter's base gains a term d·v⁴, set so that the
   limiter's fifth-order term at zero is a5 of the polynomial over ±80 mV, and n is 3, so
   that the knee term is of sixth degree.

The table gives the model's IIP3 less the transistors' at each level a tone (the
``iip3_dbm`` column of the model record against ``two_tone_slow_cold.txt`` or
``two_tone.txt``, both from the extracted core), then the testbench's ``iip3_dbm`` and
``gain_error_db``. Model figures come from the model under Icarus.

.. list-table::
   :header-rows: 1

   * - fit
     - corner
     - -33
     - -30
     - -27
     - -24
     - -21
     - -18
     - iip3_dbm
     - gain_error_db
   * - 1
     - slow_cold
     - +0.65
     - +0.88
     - +1.13
     - +1.47
     - +1.70
     - +1.09
     - -1.78
     - 0.05
   * - 1
     - typical
     - -0.13
     - +0.17
     - +0.34
     - +0.55
     - +0.72
     - +0.46
     - -0.60
     - 0.03
   * - 2
     - slow_cold
     - +0.50
     - +0.63
     - +0.69
     - +0.76
     - +0.83
     - +0.59
     - -2.04
     - 0.05
   * - 2
     - typical
     - -0.23
     - +0.01
     - +0.09
     - +0.14
     - +0.16
     - +0.02
     - -0.75
     - 0.03
   * - 3
     - slow_cold
     - +0.58
     - +0.79
     - +0.96
     - +1.15
     - +1.17
     - +0.68
     - -1.88
     - 0.05
   * - 3
     - typical
     - -0.18
     - +0.11
     - +0.27
     - +0.42
     - +0.50
     - +0.20
     - -0.65
     - 0.03

Fit 2 reaches the 1 dB agreement at slow_cold level by level, with the model 0.50 to 0.83
dB higher, and stays within 0.23 dB at typical. Since the transistor record at slow_cold
has no summary IIP3, the agreement there is per level only. Fit 2 bends earlier than fit
1 (V_k of 0.109 V against 0.206 V at slow_cold) and owes most of its gain in IM3 to that.
Its fifth-order term at zero is about five times what the polynomial over ±80 mV gives
(a5/a1 of -650 against -133 V⁻⁴ at slow_cold, -290 against -61 V⁻⁴ at typical), while
a3/a1 differs from fit 1 by less than 2%. Fit 3 keeps the polynomial's own a5 and is 1.15
and 1.17 dB high at -24 and -21 dBm. The agreement of fit 2 therefore rests partly on the
limiter's shape between its small-signal terms and its knee, which stands in for the
nonlinearity of input pair and quad at 10 GHz that no DC sweep shows (see Limits of the
model).

Fit 1's figures are those of the committed records and testbench runs of that fit
(build/model_work/r3_CORNER), and its slow_cold testbench run was repeated in
build/model2/base_sc with the same figures. Fits 2 and 3 ran on 2026-12-23, the testbench
as ``signoff sim signoff/buckle_quad.toml model --corner CORNER --out build/model2/FOLDER``
into a2_sc, a2_typ, a3_sc and a3_typ, and each record as ``tclsh tools/records.tcl
-corners slow_cold -levels -33,-30,-27,-24,-21,-18 -out build/model2/a2_tt_sc -table
build/model2/a2_model_two_tone_slow_cold.txt model_two_tone``, likewise into a2_tt_typ
with the table a2_model_two_tone.txt at typical, and into a3_tt_sc and a3_tt_typ for fit 3.
The sources of fit 3 are not kept.

Limits of the model
-------------------

The quad is linear in the signal current, and every nonlinear term comes from DC sweeps,
so the model has no memory and its two IM3 products are equal. The transistors' products
differ by up to 1.3 dB between the sides at -33 dBm, and their IM3 grows faster than the
cube law from the lowest level, which no static transfer gives. At -24 dBm a tone a
two-tone of the extracted core that also saved the load nodes reads an IIP3 of +0.50 dBm
at the load nodes and -1.17 dBm at the IF at typical, against +1.28 and -0.63 dBm for the
model with fit 1. At slow_cold it reads -2.13 and -3.28 dBm against +0.14 and -1.81 dBm.
The input pair and quad at 10 GHz are therefore less linear than the small-signal terms
of their DC transfers, by 0.8 dB at typical and 2.3 dB at slow_cold, while the followers'
DC transfer gives them slightly more IM3 than they show at the IF. Fit 2 has the same
small-signal terms within 2% and makes up part of the difference with its earlier knee
(see Fits of the input stage). The quad alone
under a 10 GHz test current into the emitter nodes compresses by 0.28% (typical) and
0.41% (slow_cold) at 0.5 mA against 20 µA, which its DC sweep cannot show, since the DC
commutation passes the current unchanged. Self-heating is not the cause: with it turned
off in the input pair's and followers' sweeps at slow_cold, both are less compressive
(a3/a1 of -5.6 against -6.4 V⁻² for the input pair). These figures come from single
runs outside the testbench on 2026-12-23, each on the extracted core: the ``two_tone``
bench's deck at -24 dBm with the load nodes saved (build/model_work/diag_typ and
diag_sc), ``quad_switching.sp`` of the model bench with a 0.5 mA test current
(build/model_work/diag_c), and the input pair's sweep of fit 1 and ``follower_dc.sp``
with ``selft=0`` on every npn13G2 (build/model_work/proto_sc).

The single-tone gain of the model stays within 0.08 dB of the transistors' from -30 to
-8 dBm at typical, and within 0.16 dB at slow_cold, where the model compresses less.

The LO enters the model as the port voltage ``lop`` - ``lon``. The block runs copy the
wrapper's LO network, so a slip in that network of ``bq_downconverter`` alone moves the
transistor gain and not the model's, and ``model_agreement`` catches it
(``tests/faults/lo_coupling_cap_digit.patch``: 2.66 dB on the transistors against
11.08 dB for the model at fast_hot, a gain error of 8.42 dB, from ``signoff sim
signoff/buckle_quad.toml model --corner fast_hot`` on a patched copy of the project
on 2026-12-23, with the same figures for fit 2 in build/model2/faultcopy).
