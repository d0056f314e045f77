Design notes
============

Failures met while the first cut was built, each with its cause and the fix that went
in. Figures are from schematic runs of the named bench.

Common-base bias that did not track Vbe
---------------------------------------

The first cbb replica was a diode above an rsil drop fed by the PTAT current. cbb read
1.14, 1.13 and 1.12 V at slow_cold, typical and fast_hot (``bias_start``), because the
rising PTAT drop cancels the falling Vbe. The replica is now a Vbe multiplier with no
emitter resistor, which reads 1.218, 1.140 and 1.063 V.

PTAT core resting at zero current
---------------------------------

Without its start-up device the PTAT core stayed at zero current after a 1 us supply
ramp (reference 5.6 pA, ``bias_start``). A weak pull-up PMOS and a kick device that
pulls the mirror gate down until nbias rises were added. The kick device sits at 8 mV
of gate voltage in operation.

Tail sinks in triode
--------------------

At the cbb of the headroom table the tail sink's drain sits near 0.27 V, below its
0.37 V saturation voltage. A 20-times mirror of the nbias reference gave 0.84 mA a side
instead of 1.0 mA (``core_block``, typical). The sinks were widened to 24 times the
reference (0.977 mA). In triode each sink also looks like about 280 ohm and 81 fF, so
only 72 to 85% of the RF current reaches the common-base collectors. That costs 1 to
1.5 dB of conversion gain and is not fixed. Raising cbb by about 0.15 V would recover
most of it.

S11 at 12 GHz with the emitter-node capacitance
-----------------------------------------------

With no capacitance absorbed in the coupler, S11 was -9.93 dB at typical and -9.09 dB
at slow_cold at 12 GHz (``core_block``), because the emitter node carries 74 to 106 fF
against its 80 fF budget. The coupler is now generated with 120 fF absorbed at p2 and
p4, and the degeneration was raised from 15 to 20 ohm a side, which brings the input
resistance to 49 to 60 ohm. S11 is -12.4 dB or better at every corner
(``input_match``).

Phase inverter in a single-ended model
--------------------------------------

A single-ended LC ladder cannot invert over a wide band. The crossover of the two CPS
strips is modelled as a unity-coupled 1:-1 transformer with large windings, which also
gives the DC return paths.

Comparator offset above the estimate
------------------------------------

With mismatch the comparator's offset was about twice the estimate from the input pair
alone (``comparator_cm``). Moving single thresholds by 10 mV showed that a reset switch
released while the tail was already on, and the latch devices, contributed most. The
tail gate is now delayed by two inverters so every reset switch is off before current
flows, and the latch devices were enlarged. The offset is 1.12, 1.63 and 2.46 mV rms at
slow_cold, typical and fast_hot over six samples, so fast_hot still misses the 2 mV
budget of the plan.

Operating points lost to self-heating
-------------------------------------

The full circuit with the quad held by the ``input_match`` drive found no operating
point at typical. The npn13G2 self-heating network returned NaN during gmin and source
stepping. Every bench now sets ``rshunt=1e12``, which adds 1 Tohm from every node to
ground and lets the same operating point converge.

A bench loop around locm
------------------------

The first held-LO drive took its level from v(locm) through behavioural sources, which
formed a loop of the bench's own and stopped the operating point. The drive is now the
Norton form, 12 mA beside 50 ohm to locm on each quad base, which needs no copy of locm.

Power-up from zero at -40 C
---------------------------

``startup`` at slow_cold found no operating point with vdd at 0 V, because the
self-heating network has no defined state at zero current when cold. The start-up runs
now begin with every node at zero (``uic``), which is also the physical state at
power-up.

Chain run time
--------------

The first ``chain`` run took 23 minutes at typical. Its time step was held at 10 ps by
the transient's print step, and it kept the 9.9 GHz LO running for 250 ns after
``done``, at about 650 points a nanosecond. The maximum step is now 1 ns, so the time
step follows the LO, and the run stops 60 ns after ``done``. The gain read the same to
0.0001 dB and the run takes 5 minutes.

Reset glitch at power-up
------------------------

From an all-zero start the standard cell that drives ``rst`` dips below its threshold
for a few picoseconds, and the cycle count took that dip as the release (48 cycles in
the first ``chain`` run). The release is now the last falling edge of ``rst``.

Tone amplitude on coarse samples
--------------------------------

The first tone measurement integrated the piecewise-linear waveform exactly. At 50
samples a period that reads 0.13% low, because linear interpolation of a sampled sine
loses part of its fundamental. The trapezoidal rule on v(t) exp(-j w t) has no such
bias and reads 0.25 V within 1e-4 on an uneven grid.

Follower gain below its budget at slow_cold
-------------------------------------------

``follower_drive`` at slow_cold gives a buffer gain of 0.734 against the 0.78 budgeted,
and 0.773 at typical. The rsil IF load is 44.9 ohm a side at that corner, and the PTAT
follower current is 3.2 mA a side instead of 4 mA. More sink current or more units
gained little (0.758 at 5 mA a side, nothing from eight units), so the cell was left as
it is. The conversion gain is still 8.49 dB at slow_cold (``conversion``).
