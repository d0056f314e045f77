Comparator
==========

``bq_comparator`` decides for the SAR whether ``ifp`` is above ``ifn``. It senses the IF
outputs through an rsil and cap_cmim low-pass, so the followers are inside the
calibration loop, and compares the filtered pair in a StrongARM latch with a PMOS input
pair in sg13_hv devices. Two inverters on the logic rail and an SR latch hold the
decision while the latch is reset. The comparator resets while its ``clk`` is low and
evaluates while ``clk`` is high, as the level shifter delivers it from ``cmp_clk``.

Operation
---------

While ``clkb`` is high the four reset switches hold the input pair drains (``xp``,
``xn``) and the latch outputs (``outp``, ``outn``) at ground and the tail is off. When
``clkb`` falls the reset switches open first, and the tail turns on two inverter delays
later, so no current flows while a switch still conducts. The input pair then charges
``xp`` and ``xn`` until the latch PMOS devices conduct, the outputs rise together to
about 0.85 V, and the NMOS pair regenerates. The winning output goes to vdd and the
other returns to ground.

The pull-down of each output inverter has its source on the opposite output rather
than on ground. It conducts only once the outputs have split by a threshold, so the
common-mode rise before regeneration never reaches the SR latch. The latch output
``cmp`` is 1 when ``ifp`` is above ``ifn``.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - ``ifp``, ``ifn``
     - in
     - IF outputs, through the low-pass to the input pair
   * - ``clk``
     - in
     - level-shifted comparator clock, kept for the shifter pair and not used inside
   * - ``clkb``
     - in
     - its complement, which drives the reset switches and, through two inverters, the
       tail
   * - ``cmp``
     - out
     - decision on the logic rail, held by the SR latch through reset
   * - ``vdd``, ``vlogic``, ``gnd``
     - supply
     - analog rail for the latch, logic rail for the inverters and the SR latch

Sizes
-----

The kit draws four mismatch terms for every MOS: a threshold shift of 4.5 mV um (PMOS)
or 7 mV um (NMOS) over the root of the gate area, a mobility factor, and 3 nm of width
and length spread. The length spread does not shrink with area. On short devices with
a high drain voltage it is the largest term, because the threshold and the current
factor both depend on length. The sizes therefore favour long devices, and the input
pair works near weak inversion, where a current-factor error counts for little against
its threshold error. Currents, time constants and node voltages in this section come
from short transients of the schematic at each corner without mismatch, outside the
project's testbenches.

.. list-table::
   :header-rows: 1

   * - device
     - size (um)
     - reason
   * - ``xfiltrp``, ``xfiltrn``
     - rsil 0.5 / 115
     - 4.2 to 4.4 ns with the filter capacitor and the input gates, so a 32-step change
       of the IF offset settles to 0.2 step in half a 20 MHz period
   * - ``xfiltcp``, ``xfiltcn``
     - cap_cmim 40 x 40
     - large against the input pair's gate charge
   * - ``xtail``
     - 6 / 2
     - 40, 51 and 62 uA at slow_cold, typical and fast_hot, which keeps the input pair
       near weak inversion and the integration long enough for gain before the latch
   * - ``xinp1`` to ``xinp4``, ``xinn1`` to ``xinn4``
     - 20 / 2, 2 fingers, four separate units a side
     - 160 um2 a side for the threshold term, and a length at which the 3 nm spread is
       small beside it
   * - ``xlatchp``, ``xlatchn``
     - 4 / 1.5
     - small load on the outputs for speed, behind enough integration gain that their
       spread counts for little
   * - ``xregp``, ``xregn``
     - 4 / 2
     - area for the NMOS threshold term
   * - ``xresetxp``, ``xresetxn``, ``xresetop``, ``xreseton``
     - 0.5 / 1
     - weak, still clear their nodes in about 4 ns
   * - ``xsetn``, ``xclearn``
     - 0.5 / 1
     - pull-downs sourced on the opposite output, small load on the latch
   * - ``xsetp``, ``xclearp``
     - 2 / 0.4
     - restore ``setb`` and ``clearb`` in reset

Note that the input channels take charge from ``xp`` and ``xn`` as the tail turns on,
which pulls both nodes about 0.45 V below ground at fast_hot. A reset switch with its
gate at ground then conducts in reverse, and its threshold sets how fast its node
recovers. The switches are weak for this reason, not for their on-resistance.

The input pair loads the low-pass with its gate capacitance, which is why the rsil
strips are shorter than a bare RC of the same capacitor would need. In the evaluation
the common mode at the filter nodes moves by 16 to 23 mV, and it recovers in the reset
phase that follows.

Results
-------

Every figure below comes from ``comparator_cm`` on the schematic, with 12 mismatch
samples at each corner (sample seeds 10001 to 10012). The run was
``signoff sim signoff/buckle_quad.toml comparator_cm --corner CORNER --samples 12 --seed 1
-j 2 --out build/comparator/CORNER``. The offset is referred to ``ifp``/``ifn``. The
decision delay is the longest over the samples, from the level-shifted clock to the SR
latch input, for an input 1 mV from the sample's own trip point. The kickback is the
largest deviation at ``ifp`` or ``ifn`` from the applied input.

.. list-table::
   :header-rows: 1

   * - corner
     - offset rms (mV)
     - offset mean (mV)
     - worst offset (mV)
     - decision delay (ns)
     - kickback (mV)
     - decision errors
   * - typical
     - 0.705
     - -0.017
     - 1.55
     - 11.39
     - 0.433
     - 0
   * - slow_cold
     - 0.659
     - -0.017
     - 1.45
     - 12.22
     - 0.354
     - 0
   * - fast_hot
     - 0.774
     - -0.009
     - 1.85
     - 10.96
     - 0.544
     - 0

The offset stays below the 1.2 mV rms for which the residual after calibration is
budgeted. The worst sample (1.85 mV at fast_hot) with one DAC step leaves about 2.9 mV
against the 4.6 mV allowed for a 3-sigma sample. The rms of 12 samples is uncertain by
about 20% (one standard deviation), so the margin to 1.2 mV is real but not large at
fast_hot. The decision and the shifter's slowest edge (1.59 ns at slow_cold,
``signoff sim signoff/buckle_quad.toml levelshift_edge --corner slow_cold``, schematic)
take at most 14 ns of the 25 ns half period.

Outside the configured corners the bench was run once at each crossing, on the
schematic and without mismatch.

.. list-table::
   :header-rows: 1

   * - crossing
     - command
     - offset (mV)
     - decision delay (ns)
     - kickback (mV)
     - decision errors
   * - fast_hot at vdd 2.375 V and vlogic 1.14 V
     - ``signoff sim signoff/buckle_quad.toml comparator_cm --corner fast_hot --at
       vdd=2.375 --at vlogic=1.14``
     - -0.05
     - 12.44
     - 0.448
     - 0
   * - slow_cold at vdd 2.625 V
     - ``signoff sim signoff/buckle_quad.toml comparator_cm --corner slow_cold --at
       vdd=2.625``
     - 0.05
     - 10.31
     - 0.440
     - 0

A comparator_cm run takes about 2.7 minutes on one thread, and 12 samples took 16
minutes on two cores.

Testbench
---------

``comparator_cm`` drives ``ifp`` and ``ifn`` as two 15 ohm sources into the 100 ohm
differential load, at a common mode of 1.22 V + 0.72 (vdd - 2.5 V), and clocks the
comparator from a standard cell through ``bq_levelshift``. The input is a staircase
from -4.0 to +3.9 mV in 0.1 mV steps, one step a period, which changes 2 ns into each
reset so that every evaluation sees a settled, constant input. Each decision is read
from ``cmp`` 20 ns into the reset that follows it, as the SAR reads it. The offset is
the first step decided as 1 after a 0, less half a step. A sample whose offset lies
outside the staircase finds no trip and fails the run.

The run is then repeated for 470 ns with three periods each at -1, +1 and -1 mV about
the sample's own trip point, in the same mismatch draw. cmp_errors counts wrong
decisions there, and decision_ns is timed there, so both judge whether one DAC step is
resolved in time rather than how large the sample's offset is.

Note that the common mode follows vdd alone. At fast_hot on 2.375 V the bench applies
1.13 V, while the IF outputs sit near 1.03 V there, so that crossing was also run with
``--at vcm=1.03``: -0.05 mV of offset without mismatch, a 12.47 ns decision, 0.50 mV of
kickback and no decision error (schematic). Noise is not simulated.

Calibration with these sizes
----------------------------

``calibration`` was run at fast_hot with 12 mismatch samples of seed 7, which CI does not
use (``signoff sim signoff/buckle_quad.toml calibration --corner fast_hot --samples 12
--seed 7 -j 4``, extracted core, other blocks schematic). Before trim the IF offset was
0.82 to 9.45 mV. After calibration it was 0.01 to 2.27 mV, -0.36 to +2.27 mV signed,
with a mean of 0.77 mV and an rms of 1.10 mV, and every sample finished in 7 cycles. The
first cut had left 7.0 mV in a sample of such a run. A run took 2.2 to 2.4 minutes with
four runs at once.
