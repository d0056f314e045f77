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

At the cbb of the first headroom table the tail sink's drain sat near 0.27 V, below its
0.37 V saturation voltage, so the tail was set by cbb and the degeneration rather than
by the mirror. The sinks had been widened to 24 times the reference to reach 1 mA in
triode, and each looked like about 280 ohm and 81 fF on its emitter node. The fix
raised the emitter nodes instead. cbb now comes from a Vbe multiplier of 1.27 over a
PTAT drop, which holds it at 1.41 to 1.43 V, so the emitter nodes sit at 0.49, 0.55 and
0.61 V at slow_cold, typical and fast_hot and rise with the sinks' saturation voltage
(0.31, 0.37 and 0.43 V). The sinks are 86/1 um, 21.5 times the reference, because in
saturation they run about 7% below the 20-times ratio with their drains 0.6 V under the
reference's. ``sink_margin`` reads 0.180, 0.186 and 0.181 V of margin at slow_cold,
typical and fast_hot (``signoff sim signoff/buckle_quad.toml sink_margin``, schematic).
The node capacitance fell from 74 to 106 fF to 54 to 56 fF (``core_block``), and the
conversion gain rose to 8.79, 10.19 and 10.92 dB (``conversion``, schematic).

LO common-mode replica
----------------------

Once the emitter nodes were raised, locm could no longer sit one Vbe above cbb, which
would have left the LO common-mode source 0.05 V of headroom at slow_cold. locm is now
its own replica, a Vbe multiplier of 1.84 over a PTAT drop, and reads 2.005 to 2.014 V
at the three corners. A plain multiplier of 1.84 would carry 1.6 V of collector-emitter
voltage when cold, so a diode-connected unit in its collector takes one Vbe off it and
the multiplier unit sits near 0.7 V. The CB pair then has 0.61 to 0.62 V of
collector-emitter voltage at every corner (``sink_margin``).

LO common-mode source out of saturation
---------------------------------------

With the first PTAT mirror (20/2 um for 50 uA) the LO common-mode source had a
saturation voltage of 0.46 V at fast_hot, against the 0.37 V that it has with vdd at
2.375 V. Every mirror PMOS of the bias cell is now four times wider at the same length,
which brings the saturation voltage to 0.26 V and leaves 0.10 V of margin at that
crossing. The start-up and loop rows stayed met (``startup`` 0.83 mA at slow_cold,
``bias_loop`` 126 ns at slow_cold).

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

Run time on the extracted core
------------------------------

With the extracted core the whole ``signoff run signoff/buckle_quad.toml`` took 21.8
minutes on 5 cores, with calibration runs of up to 3.6 minutes and a chain run of 8.8
minutes at slow_cold, over the 4 and 8 minutes allowed. The extracted core has about 60
more devices than the schematic, most of them shorted DAC dummies, and 262 wiring
capacitors, which cost about half as much time again as the schematic (a calibration run
alone at slow_cold took 1.9 minutes on the schematic and 2.8 on the extracted core).
Calibration now runs at reltol 1e-3 and measures 20 LO periods after ``done`` instead of
40, and its offsets read the same to 10 uV. The chain runs at reltol 3e-4, holds its
clock low through the supply ramp and fits the IF tone over one IF period 15 ns after the
LO change, and its gain reads within 0.02 dB of the run at 1e-4. The KLU solver took
another tenth off each run, but in a 12-sample calibration at fast_hot (seed 7) it lost
the operating point of sample 70007 to a singular matrix, which the default solver finds
at once, so neither bench uses it.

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

That 0.734 was read at 0.6 V peak to peak, where each follower carries 2.6 mA of signal
on 3.2 mA of bias. ``follower_drive`` now drives the load nodes as the core does, from
four load strips with a copy of the tail's current and a differential signal current,
and sweeps the drive. At slow_cold the small-signal gain at 44 mV, the level of the gain
row, is 0.759, and the followers compress by 1 dB at 0.461 V of differential input, -3.1
dBm into the 100 ohm load (``signoff sim signoff/buckle_quad.toml follower_drive --corner
slow_cold``, schematic).

Load nodes unequal in wiring
----------------------------

In the first drawing of ``bq_core`` the extracted wiring was 34.3 fF on loadp and
37.1 fF on loadn, 2.8 fF apart against the 2 fF allowed between the two (``signoff
extract signoff/bq_core.toml bq_core``, extracted layout). The loadn bar lies above the
loadp bar in the channel over the quad, so every loadn stub from a collector or a
steering switch was 2.6 um longer. Every such stub now runs to the top of the upper bar
whichever bar it lands on, and both load risers start at the lower bar. The two nodes
read 39.5 and 40.5 fF.

LO bases shorted in the quad
----------------------------

The base stubs of the two units in one quad column first shared a Metal1 track in the
channel between the rows. In the two columns whose units take opposite LO phases this
shorted lobp to lobn, which the first extraction reported. The upper unit's stub now
sits left of the column's centre and the lower unit's right of it.

Common-base bases left floating
-------------------------------

Only the left strap of the common-base bases reached the base capacitor at first, so
the two units on the right had floating bases (``signoff extract``, "port cbb lacks 2
npn13g2 base"). A Metal1 strap under the lower row now joins the left and right straps.

DAC row without bias
--------------------

The nbias spine of the DAC array first started above the rail of the lowest unit row,
so the eight bit-5 units of that row had floating gates (``signoff extract``). The spine
now starts below that rail.

Comparator offset from the length spread
----------------------------------------

The first comparator's offset came mostly from the kit's 3 nm length spread, which does
not shrink with area. ``comparator_cm`` at typical with seed 1 gave 4.41 mV for the second
sample, and the first lay beyond the -6 mV end of the ramp. Its input pair (l=1u) ran at
a large overdrive behind a strong tail and charged its drains in about 0.3 ns, so the
latch devices (l=0.8u and 0.9u) saw little gain ahead of them. On the schematic without
mismatch, 30 nm more length on one input unit moved the offset by 5.6 mV, and on one
latch PMOS by 6.2 mV. The tail is now 6/2 um (about 50 uA), the input pair four units of
20/2 um a side near weak inversion, and the latch devices 4/1.5 and 4/2 um. The offset
is 0.705, 0.659 and 0.774 mV rms at typical, slow_cold and fast_hot over 12 samples
(``signoff sim signoff/buckle_quad.toml comparator_cm --corner CORNER --samples 12 --seed
1``, schematic).

Comparator reset switches conducting in reverse
-----------------------------------------------

With the larger input pair, the channel charge drawn as the tail turns on pulled ``xp``
and ``xn`` about 0.45 V below ground at fast_hot. A 1/0.45 um reset switch with its gate
at ground then conducted in reverse, and the threshold of one switch alone gave about
0.25 mV rms of offset for the pair. The four switches are now 0.5/1 um, which still clear
their nodes in about 4 ns.

Comparator inverters taking the common mode as a decision
---------------------------------------------------------

With the slower latch the outputs rise together to about 0.85 V before they split. The
output inverters pulled down to ground, so both ``setb`` and ``clearb`` fell in every
decision and ``cmp`` glitched high. ``comparator_cm`` then read -1.35 mV of offset
without mismatch, because it took the trip from the first rising edge of ``cmp``, and it
timed the glitch as an 8.4 ns decision. Each pull-down now has its source on the opposite
output, so it conducts only once the outputs have split by a threshold, and the
testbench reads each decision from ``cmp`` 20 ns into the following reset. The offset
without mismatch reads -0.05 mV and the decision 11.3 ns at typical.

Comparator low-pass slowed by the input gates
---------------------------------------------

The input pair of 160 um2 a side loads each filter node with its gate capacitance, and
with the 130 um rsil strips the time constant rose from 4.0 to 4.3 ns to 4.7 to 5.0 ns,
too slow for a 32-step change to settle to 0.2 step in 25 ns. The strips are now 115 um
long, which gives 4.2 to 4.4 ns (short transients of the schematic at each corner).

Comparator decisions judged against zero
----------------------------------------

``comparator_cm`` checked its 1 mV decisions and timed its decision delay at -1 and +1 mV
about zero, so every sample with more than 1 mV of offset counted errors, and the delay
depended on how far the sample's offset left the input from its trip point. The
decisions are now made in a second run of the same sample about its own trip point. The
staircase that finds the trip also moved from a 0.2 mV ramp to flat 0.1 mV steps.

Reset released on a clock edge
------------------------------

The ``chain`` testbench releases ``rst`` on a rising clock edge, and at fast_hot with vdd
at 2.375 V and vlogic at 1.14 V it read 6 cycles instead of 7. The SAR released its
registers straight from ``rst``, so a release that close to an edge was a recovery and
removal hazard for every register, and the count depended on which side of the edge the
release fell. ``rst`` now clears a two-flop synchronizer whose second
flop resets the SAR, and the search starts on the third edge after release. The same run
now reads 8 cycles and code 31 (``signoff sim signoff/buckle_quad.toml chain --corner
fast_hot --at vdd=2.375 --at vlogic=1.14``, extracted ``bq_core``, other blocks
schematic), and ``chain`` and ``calibration`` at typical both read 9 cycles and code 31.

Model gain high by the load's fall to the IF
--------------------------------------------

The first model read 0.24 to 0.37 dB above the transistors (10.62 against 10.32 dB at
typical, ``signoff sim signoff/buckle_quad.toml model``). A conversion run at typical with
the load nodes saved gave a follower gain of 0.788 in operation, equal to the AC figure,
so the error lay ahead of the followers. The model took its load resistance at 1 MHz
(911 ohm differential) and its pole from the phase at 100 MHz, which puts the pole at
0.97 GHz and predicts 906 ohm at the IF, but ``loads.sp`` reads 879 ohm there. The fall
sets in above a few MHz and stays with the followers, the comparator and the DAC taken
out of the deck, so it comes from the quad's output impedance. The load resistance is
now set so that the pole gives the impedance at 100 MHz, and the model reads within 0.04,
0.05 and 0.02 dB of the transistors at typical, slow_cold and fast_hot.

Switching loss above one from a commutated DC tail
--------------------------------------------------

The first ``quad_switching.sp`` turned one side of the input pair off and compared the
9.9 GHz part of the commutated DC current with what the DC commutating function gives.
It read 1.048, more than an ideal switch, with the measured component 12 degrees off the
predicted phase. With all the tail current in one quad pair the two pairs are unequal,
so the LO couples into the held load nodes unequally, which a balanced quad does not do.
The run now drives a 20 uA test current at 10 GHz into the emitter nodes in antiphase and
reads the 100 MHz IF current against the held-quad AC transfer of the same current
(``input_ac.sp``), which gives 0.995 at every corner.

Calibration run time after the reset synchronizer
-------------------------------------------------

The synchronizer moves ``done`` two clock cycles later, so each calibration run
simulates 100 ns more of the 1 GHz LO. In the whole run of commit f7f5ed0 the longest
calibration run took 4.5 minutes (slow_cold) against a budget of 4, with two simulations
outside CI sharing the 8 cores in its first minutes. The budget is not met in that run.
The release at 110 ns is kept, because the offset before trim is read over the 40 LO
periods ahead of it, and the run time is left as it is until a run on an idle machine
shows whether the miss remains.

Calibration time step held by the SAR's bridges
-----------------------------------------------

The calibration runs took 20 to 60% more time points than their LO alone needs, and a
larger ``trtol`` changed nothing. ngspice sets ``trtol`` to 1 in every run that holds an
XSPICE device, and the SAR's bridges are XSPICE devices, so the truncation error was held
seven times tighter than in the other benches. The deck now sets ``xtrtol`` to 2, starts
its time step at 100 ps and releases ``rst`` at 101 ns, 4 ns ahead of a clock edge. On
two mismatch samples at fast_hot (``signoff sim signoff/buckle_quad.toml calibration
--corner fast_hot --samples 2``, extracted ``bq_core``) the Newton iterations fell from
99,000 to 73,000 a run. Against a run at reltol 1e-4 the offsets after trim read
within 0.37 mV (0.16 mV before the change) and the offsets before trim within 0.37 mV.
``xtrtol`` 7 took half the iterations away but moved the offsets by 0.8 mV and the
chain's gain by 0.16 dB, and the trapezoidal rule with ``xtrtol`` 7 stopped at fast_hot
on a time step too small, so neither is used. The chain keeps its own settings.

IQ pair
-------

The figures below are from schematic runs of the IQ pair, each named with its command.

Polyphase poles placed without their loads
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first polyphase had three 200 ohm stages with poles at 5.2, 9.3 and 16.8 GHz and
read 0.91 degrees of quadrature error at typical with an 8 dB LO return loss, against
a stand-in load. Each stage loads the one before it and the quad bases load the last,
so the notches moved, and the low first-stage resistance loaded the termination. The
poles were placed again with the loads included (6.9, 10.7 and 16.6 GHz) and the last
stage raised to 390 ohm, which gives 0.43 to 0.45 degrees at every corner and at both
passive crossings (``signoff sim signoff/bq_iq.toml iq_quadrature``, and
``tools/crossing.tcl`` with ``benches/iq_quadrature.sp``).

Two rppd stages
~~~~~~~~~~~~~~~

With rppd in place of rsil the RC product spans 0.80 to 1.22 of typical over the
corners and crossings, and the best two-stage design still left 2.4 degrees at every
corner. A third stage is used.

One-point .ac sweeps
~~~~~~~~~~~~~~~~~~~~

The polyphase's drive figures first failed with "waveform has no samples", because
ngspice sweeps one point for ``ac lin 2`` and a waveform file needs two. The bench
sweeps three points.

Crossing decks that print only from the post script
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``tools/crossing.tcl`` refuses a run whose deck prints no figure of its own, and every
figure of ``iq_quadrature`` came from its post script. The deck now prints the quad
bases' common mode and its drop from ``locm``.

SAR co-simulation started twice
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first ``iq_chain`` ran an .op and an .ac of the LO path ahead of its transient to
set the calibration generator. Each analysis started the Icarus image again, which
refused ("This VVP simulation has already run and can not be reused"), so the SAR pair
would have stood still in the transient. The level is now set from two short probe
tones inside the transient, 4 ns at 9.9 GHz and 8 ns at 1 GHz, 500 ns ahead of the
calibration LO, each read by projection over whole periods. An rms measurement of
the 1 GHz probe had read 8% apart between runs and was replaced by that projection.

IQ chain run time
~~~~~~~~~~~~~~~~~

The first ``iq_chain`` took 8.2 to 8.4 minutes a sample at typical on a loaded
machine. ``xtrtol`` 7 brought it to 4.4 minutes but read the gain 0.85 dB low at
reltol 1e-3, so the chain keeps ngspice's trtol of 1 and runs at reltol 1e-3 with
shorter windows (the offset over 10 LO periods from 10 ns after ``done``, the switch
to 9.9 GHz 22 ns after ``done``, 10 ns of settling). It takes about 5 minutes a run
and reads the gain about 0.12 dB below the conversion deck at reltol 1e-4.

Model linearity at slow_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model refitted over the whole drive read its IIP3 0.65 to 1.70 dB above the
transistor two-tone levels at slow_cold, because its input transfer came from the
emitter current, which falls behind the collector current above about 0.3 V of drive.
The input transfer is now fitted to the collector current of the input pair and quad
together, which brings every level within 0.83 dB (``doc/model.rst``, Fits of the
input stage).

Matching of the two paths
~~~~~~~~~~~~~~~~~~~~~~~~~

The first IQ core read, over 20 mismatch samples at typical, image rejection below 30 dB
in 4 and supply current above 16 mA in 5 (``doc/records/iq_mismatch.txt`` of commit
35d48c2). The contributors to each spread were found by giving one group of devices its
mismatch at a time (``tools/mismatch_groups.tcl``; ``doc/records/contributors_balance.txt``,
``contributors_quadrature.txt`` and ``contributors_supply.txt``, each before and after).

*Two CB units on one sink.* The kit gives every npn13G2 instance a 10% area factor
whatever its Nx, and the two CB units of a side shared one emitter node and one sink, so
their split followed the log area ratio across about 117 ohm. With only the CB units
mismatched the gain of Q against I ahead of the switching read 0.37 dB rms, and 1.18 dB
at worst with every device mismatched (``iq_balance``, 10 samples at typical). Fix: each
unit its own coupling capacitor from the coupler and its own sink, then two instances a
unit with their own 98 ohm strips, which read 0.07 dB rms and 0.12 dB at worst.

*One large sink a unit behind a 37 ohm strip.* The first DC-isolated split gave each unit
one sink of twice the width behind the shared strip. Its drain capacitance behind the
strip turned the emitter-resistance mismatch into a phase difference between the I and Q
RF currents, 0.54 dB and 0.54 degrees at worst over 10 samples. Fix: a sink for each of
the unit's two instances, each half the width, behind its own strip.

*A sink at the unit's input node.* Placing the unit's sink at its input node, ahead of the
strips, doubled the node capacitance that S11 sees. The sinks moved behind the strips,
which leaves 33 to 38 fF a side on the node (``iq_match``, node_*_ff).

*Quad bases loading the polyphase unequally.* With mismatch, the first polyphase (last
stage 390 ohm and 25 fF) read up to 1.24 degrees over 10 samples at typical, the quad
devices' area factor alone 0.15 degree of standard deviation (``iq_quadrature`` with
``tools/mismatch_groups.tcl``). Fix: the last stage takes the lowest pole, 6.8 GHz, with
54 fF capacitors of twice the bases' load, the first stage falls to 153 ohm to keep the
drive, and the worst of 10 samples fell to 0.94 degrees in the same kind of run, 0.67 to
0.69 degrees on CI's samples. The LO port's return loss fell from 9.7 to 8.4 dB over the
LO band. The quad devices still set most of the spread; the LO amplifiers of the next
step stand between the polyphase and the bases.

*A single PTAT instance and a 4 µm reference.* With the PTAT core's mismatch alone the
followers' current spread by 4.2% (standard deviation), the reference diode's by 1.1% and
the mirrors' by 0.5%, 6.0% in all (``iq_supply`` with ``tools/mismatch_groups.tcl``). The
NMOS pair that holds the two collectors added nothing measurable; by a reading of the
circuit, not a run, its offset moves only the Vce of the eight-unit side. Fix: eight
units at four times the current against 32
(16 times the density, about 74 mV of ΔVbe), the reference diode of four 4 µm fingers at
four times the current, every mirror at L = 1 µm, which read 1.0% in all.

*PTAT resistor set at 27 C.* With the resistor set for 50 µA at 27 C, the core of small
units ran low at slow_cold, where the CB units' input resistance binds. The resistor
(1.47 kohm) sets the core 0.5% above 50 µA at 27 C; the single converter's S11 then read
-12.66 dB at slow_cold (``signoff sim signoff/buckle_quad.toml input_match``, extracted
core, commit 67cb1ac).

*Supply bench over the idle logic.* The first supply bench fed the benches' idle logic
from the IP's logic rail, so the row counted a stand-in for the SAR. The idle logic now
has a rail of its own.

Model over the whole drive
--------------------------

Free fits of the limiter
~~~~~~~~~~~~~~~~~~~~~~~~

A fit of the input transfer over ±0.6 V with the slope, the cubic and the knee all free
put the cubic at -7.6 to -21 V⁻² of the slope, against -4.76 V⁻² from the small-signal
polynomial, which moves IIP3 by 2 dB or more. The slope and the cubic are now taken from
the fifth-order fit over ±80 mV and only the large-signal slope and the knee are fitted
(``tools/modelfit.tcl``). The fit refuses order 1, where knee and cubic merge.

Followers sharper than tanh
~~~~~~~~~~~~~~~~~~~~~~~~~~~

A tanh missed the followers' DC sweep by 6.8% of full scale and the order-2 limiter by
7.1%, because the followers run out of sink current abruptly. Order 4 misses by 2.2%
at typical (``signoff sim signoff/buckle_quad.toml model``).

Parameter sets of another model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first model bench after the new parameters failed in Icarus, because the committed
packages in ``model/corners/`` had no ``FOLLOWER_A3`` and the bench compiles the
committed package as well as its own. ``make model_corners`` now copies each run's
package even from a failed run and asks for a second run, so every committed package is
that of a passing run.

LO amplifiers
~~~~~~~~~~~~~

The polyphase left about 0.17 V of differential drive at the quad bases at 0 dBm, and
the IQ gain fell 2.95 dB from 0 to -6 dBm at typical. Each quad now has its own
differential pair (``bq_lo_amplifier``) between the polyphase and its bases, with a
1.6 mA tail from ``nbias``, 153 ohm loads and a shared 237 ohm strip that holds the
outputs near locm (1.998 to 2.050 V at the three corners). The followers dropped from
3.0 to 2.2 mA a side to pay for it, and the nominal supply stayed at 14.58 mA.

*Load strips in rsil.* With rsil loads the drive at the bases read 0.262 V at typical and
only 0.202 V at slow_cold (a transient of the LO alone at 9.9 GHz, fundamental from
ngspice's ``fourier``, schematic). The tail falls to 1.30 mA at slow_cold and the rsil
strips fall with temperature as well, so the swing falls twice. Fix: rppd loads, which
read 0.275 V at typical and 0.252 V at slow_cold, with the shared strip still in rsil so
that the common mode keeps its PTAT drop.

*Quadrature through the amplifiers.* With one group of devices mismatched at a time at
slow_cold (``tools/mismatch_groups.tcl``, 10 samples of ``iq_quadrature`` each, schematic),
the amplifier pair alone read 0.33 to 1.25 degrees, the quad devices 0.27 to 0.86, the
polyphase resistors 0.29 to 0.45 and the amplifier loads 0.29 to 0.43. The pair's
collector and base capacitance scale with its area factor. Four units a side read 0.32
to 1.12 degrees, and a last stage of 215 ohm and 108 fF read 0.34 to 1.21 degrees with
the drive into the amplifier falling from 0.161 to 0.136 V at slow_cold, so neither was
kept. CI's samples read at most 0.89 degree at slow_cold, 0.68 at typical and 0.60 at
fast_hot, so the row holds with a margin of about 0.1 degree at slow_cold.

*Quadrature under other draws (open).* The locm hold added to ``bq_bias`` sits ahead of
the core in the netlist, so every device after it draws other mismatch values with the
same seeds. CI's 10 samples then read 1.116 degrees at slow_cold and 1.020 at typical.
The nominal error did not move (0.292 degrees at slow_cold before and after), and 30
samples of the same seeds on the cells before the hold read up to 2.84 degrees at
slow_cold, with 4 or 5 samples of 30 above 1 degree at every corner
(``doc/records/iq_quadrature_30.txt``). The amplifier pair's spread therefore misses the
limit in about one sample in seven, which the first 10 draws did not show. The whole run
of commit a7f1441 read the same 1.116 degrees, and the two polyphase faults that this row
judges could not be judged, since the row fails without them. It is not mended, and the
row and both faults stand in ``signoff/pending``.

*Followers cut off before the compression point.* The IQ pair's input 1 dB compression
point at typical fell from -12.59 dBm in the first IQ pair (followers at 3.0 mA a side)
to -15.58 dBm with the followers at 2.2 mA (``make record_iq_compression_typical``,
schematic, commit 519c62a), 3 dB where the plan allows 1, and at slow_cold to -16.73
against -14.06 dBm. The lowest follower current read 0.37 mA at -17 dBm and 0.04 mA at
-14 dBm, so the followers left class A before the gain had fallen by 1 dB. The first IQ
pair's followers were already down to 0.23 mA at its compression point, so the plan's
premise of a 1.8 mA peak does not hold, and the 0.2 mA more a side that the supply
allows gains only 0.8 dB. Fix: an active pull-down. Each sink's gate takes the opposite
output through 3.75 pF and sits at ``nbias`` through 3.2 kohm, so the falling side sinks
more of the load current and the rising side less, on the same 2.2 mA of bias. In a
scratch bench of one follower pair driven through 900 ohm into the 100 ohm load at 100
MHz (schematic, typical), the pair's gain rose from 0.70 to 0.78 and its own 1 dB point
moved from about 0.17 to 0.32 V of input a side, and a 15 mV input step settled to 1% in
25 ns (0.5% for the class A pair). The whole pair now reads -11.21 dBm at typical and
-13.19 dBm at slow_cold (commit 8b6957e), with the lowest follower current at the
compression point 0.24 and 0.19 mA, and the small-signal gain 1.0 dB higher than with the
class A followers.

*The pull-down held the bias down at start-up.* The 20-sample ``iq_chain`` record at
fast_hot (``make record_iq_mismatch``, schematic, the cells of commit 8b6957e, table in
commit ec47fe1) stopped in samples 13 and 14 with a time step too small at a follower,
and sample 16 read 14.5 mV of offset in operation against the specification's 8 mV. A copy of sample 13's deck that saved the
bias nodes showed ``nbias`` at 0.62 V and the supply at 0.6 mA at the end of the supply
ramp, and locm still below 0.4 V at 1.5 µs, where the class A followers' cells bring
locm to 2.0 V by 0.82 µs in the same deck. During the ramp the outputs rise by about
1.9 V, and the four 3.75 pF capacitors pushed that charge through the gate resistors into
``nbias``, which held it above the start-up's threshold, so the kick turned off before
the PTAT core ran. Fix: each buffer mirrors ``nbias`` into a diode of its own (``nsink``,
25 µA through a PMOS pair) and the gate resistors return there, so ``nbias`` drives gates
only. Sample 16 with the old cells reached locm 1.9 V only after 1.6 µs, so its calibration
ran on a bias still rising. With the fix samples 13, 14 and 16 reach locm 1.9 V at 0.82,
0.84 and 0.83 µs (the same copies of their decks to 1.6 µs), and the nominal supply
reads 14.74 mA (``iq_supply`` at typical; 14.84 mA with 50 µA branches).

*A follower run that stops after calibration (open).* Run again at fast_hot on the final
followers (``doc/records/iq_mismatch_fast_hot.txt``, commit 96f4a16), sample 6 stopped
with a time step too small at ``xbufferq.xqn5`` 18 ns after ``done`` and before the LO
switches to 9.9 GHz. The saved IF outputs are steady to within a few mV up to that point,
so no oscillation shows before it, and ngspice reported the self-heating model's
temperature limiter receiving NaN in that run. The same device stopped samples 13 and 14
of the earlier run. The cause was not found in this work; the sample is open in
``signoff/pending`` (iq_records).

Collector-emitter voltage at power-up
-------------------------------------

Read over the whole run from t = 0, ``startup`` found the quad at 1.76 V at typical,
1.86 V at slow_cold and 1.71 V at fast_hot through a 1 µs supply ramp (extracted core),
and ``iq_startup`` found the LO amplifier pairs at 1.76, 1.85 and 1.71 V (schematic),
both at commit 7e5aa17. The PTAT core starts only once vdd passes about 1.6 V, and locm,
which sets the quad bases and, through the polyphase, the amplifiers' bases, then rises
at the replica's current into 5.4 pF. Meanwhile the collectors follow vdd through their
unloaded resistors, and once nbias rises the tail sinks pull the quad emitters to ground
through the saturated common-base pair.

Fix: a PMOS in ``bq_bias`` (``xmhold``) pulls locm to vdd until the core runs. Its gate
is held at ground by 360 kohm of rhigh, which needs no supply, and is lifted by a copy of
the core's mirror current, so the hold lets go as the core's current comes up and sits
near vgs = 0 in operation. locm moved by 21 µV at fast_hot, and the supply rises by
about 7 µA. The highest start-up figure is now the common-base pair's, whose collectors
the quad holds up while the sinks pull its emitters down.

Two earlier holds failed a power cycle (vdd down in 1 µs, off for 10 µs, back in 1 µs) at
slow_cold, in plain ngspice copies of the ``startup`` deck. The fall leaves the quad
emitters at -0.36 V, so the quad reads vdd plus 0.36 V until locm lifts them. A hold
gated by an inverter of the start-up node switched only near 1.3 V of vdd and read
1.57 V. A hold of 20/1 µm gated through the resistor was too weak at -40 C and read
1.56 V. The hold of 40/0.5 µm follows vdd from about 0.9 V.

With the hold (commit c8e759e), the single converter reads 1.09 to 1.20 V through ramps
of 1 and 100 µs at the three corners and at most 1.26 V over the crossings and the power
cycles, and the IQ pair reads 1.10 to 1.25 V and at most 1.30 V
(``signoff sim ... startup``, ``iq_startup`` and ``make startup_crossings``).

