Crossing runs
=============

Each block's shortest testbench was run once outside CI where the specification's
ranges cross the configured corners, with ``make crossings`` on the extracted core and
the other blocks as schematics, without mismatch. There are four crossings.

.. list-table::
   :header-rows: 1

   * - crossing
     - MOS
     - res, cap, hbt
     - temperature
     - vdd
     - vlogic
     - run by
   * - slow_cold high
     - ss
     - wcs
     - -40 C
     - 2.625 V
     - 1.14 V
     - ``signoff sim ... --corner slow_cold --at vdd=2.625``
   * - fast_hot low
     - ff
     - bcs
     - 85 C
     - 2.375 V
     - 1.14 V
     - ``signoff sim ... --corner fast_hot --at vdd=2.375 --at vlogic=1.14``
   * - ss_bcs
     - ss
     - bcs
     - -40 C
     - 2.375 V
     - 1.14 V
     - ``tclsh tools/crossing.tcl -mos ss -passives bcs ...``
   * - ff_wcs
     - ff
     - wcs
     - 85 C
     - 2.625 V
     - 1.26 V
     - ``tclsh tools/crossing.tcl -mos ff -passives wcs ...``

``signoff sim`` takes no override of res, cap and hbt, so the two crossings of passives
against transistors run as plain ngspice decks that ``tools/crossing.tcl`` writes from
the same benches with the kit's corner sections, and the extracted core from ``signoff
extract``. They keep the temperature and supplies of the MOS corner. Benches that do not
use vlogic take no vlogic at the fast_hot low crossing. Every figure below comes from the
run named in its column, with the extracted core.

Results
-------

.. list-table::
   :header-rows: 1

   * - bench
     - figure
     - slow_cold high
     - fast_hot low
     - ss_bcs
     - ff_wcs
   * - ``conversion``
     - gain, dB
     - 8.93
     - 11.05
     - 8.58
     - 11.24
   * -
     - highest Vce in operation, V
     - 1.184
     - 1.067
     - 1.076
     - 1.078
   * -
     - highest Vce at the operating point, V
     - 1.148
     - 1.036
     - 1.075
     - 1.046
   * -
     - LO common-mode source, drain voltage above saturation, V
     - 0.435
     - 0.104
     - 0.176
     - 0.388
   * -
     - supply current, mA
     - 8.59
     - 12.23
     - 11.14
     - 9.35
   * - ``input_match``
     - S11, worst from 8 to 12 GHz, dB
     - -12.68
     - -17.17
     - -13.82
     - -10.08
   * - ``core_block``
     - input resistance at 10 GHz, ohm
     - 59.7
     - 55.9
     - 44.3
     - 72.5
   * -
     - emitter-node capacitance at 10 GHz, fF
     - 63.9
     - 66.7
     - 67.3
     - 63.9
   * - ``sink_margin``
     - sink drain voltage above saturation, V
     - 0.181
     - 0.181
     - 0.149
     - 0.200
   * -
     - tail current per side, mA
     - 0.828
     - 1.206
     - 1.085
     - 0.915
   * -
     - cbb and locm, V
     - 1.409, 2.007
     - 1.425, 2.009
     - 1.404, 1.997
     - 1.410, 1.999
   * - ``bias_start``
     - PTAT reference after the 1 us ramp, uA
     - 42.8
     - 58.9
     - 56.0
     - 44.6
   * - ``follower_drive``
     - small-signal gain at 44 to 64 mV, and 1 dB compression at the input
     - 0.761, 0.467 V
     - 0.810, above 0.69 V
     - 0.776, 0.449 V
     - 0.802, 0.711 V
   * - ``comparator_cm``
     - offset without mismatch, mV, decision delay, ns
     - 0.05, 10.31
     - -0.05, 12.44
     - 0.05, 12.21
     - -0.05, 10.83
   * -
     - kickback, mV, and decision errors
     - 0.44, 0
     - 0.45, 0
     - 0.50, 0
     - 0.37, 0
   * - ``levelshift_edge``
     - slowest edge, ns, both outputs at full swing
     - 1.56
     - 1.22
     - 1.59
     - 1.02

``comparator_cm`` sets the common mode from vdd alone, 1.13 V at 2.375 V, while the IF
outputs sit near 1.03 V at the fast_hot low crossing. A second run there with ``--at
vcm=1.03`` decided in 12.47 ns with no error. ``calibration`` at that crossing without
mismatch left 0.61 mV after 7 cycles (``signoff sim signoff/buckle_quad.toml calibration
--corner fast_hot --at vdd=2.375 --at vlogic=1.14 --samples 0``).

At the slow_cold high crossing every npn13G2 stays below 1.35 V at the operating point
(1.148 V) and below 1.5 V in operation (1.184 V). At the fast_hot low crossing the LO
common-mode source keeps 0.104 V of drain voltage above its saturation voltage.

Cases listed
------------

The input resistance leaves the 55 to 60 ohm of the core's own row core_rin at both
crossings of passives against transistors (44.3 ohm at ss_bcs, 72.5 ohm at ff_wcs). It
is 1/gm plus the units' emitter resistance plus the degeneration, and with the PTAT tail
set by ΔVbe over rsil all three follow the rsil and HBT corners together. At the
configured corners the rsil corner and its temperature coefficient pull against each
other, and these crossings put them on one side. The specification's rows that the input
resistance serves stay met there (S11 -13.82 and -10.08 dB, gain 8.58 and 11.24 dB), so
the case is listed rather than mended. Holding the input resistance at these crossings
would need a tail whose resistor does not track rsil, which the bias plan does not have.

IQ pair
-------

The IQ pair's polyphase and its whole conversion were run at the crossings of passives
against transistors as plain decks through ``tools/crossing.tcl``, as schematic. The
polyphase (``benches/iq_quadrature.sp``) holds 0.452 degrees of quadrature error at ss
against bcs and 0.433 degrees at ff against wcs, with the LO return loss at 8.09 and
10.50 dB (``doc/lo_quadrature.rst``). The conversion (``benches/iq_conversion.sp``,
``make record_iq_crossing``) reads a lesser gain of 7.44 and 9.69 dB and 48.7 and
51.4 dB of image rejection there (``doc/records/iq_crossing.txt``).

At the supply crossings the three IQ benches ran without mismatch through ``signoff sim
signoff/bq_iq.toml BENCH --samples 0`` with ``--corner slow_cold --at vdd=2.625`` and
``--corner fast_hot --at vdd=2.375 --at vlogic=1.14`` (schematic, 2026-12-24).

.. list-table::
   :header-rows: 1

   * - figure
     - slow_cold, 2.625 V
     - fast_hot, 2.375 V
   * - lesser path gain, dB
     - 7.66
     - 9.42
   * - image rejection, dB
     - 56.3
     - 48.1
   * - larger path offset after ``done`` and in operation, mV
     - 0.31 and 0.34
     - 0.59 and 0.61
   * - cycles
     - 8
     - 8
   * - supply current, mA
     - 12.60
     - 17.81
   * - highest Vce, V
     - 1.178
     - 1.066
   * - quadrature error, degrees
     - 0.439
     - 0.451
   * - S11, dB
     - -12.87
     - -16.14

Every row of the IQ configuration is met at both, except the supply current, whose
limit the specification states at typical alone, and which reads 17.81 mA at fast_hot as
it does at the corner itself (18.1 to 18.3 mA). The highest Vce, 1.178 V at slow_cold on
2.625 V, stays below the 1.35 V that the headroom plan allows for DC.

Start-up and power cycle
------------------------

``make startup_crossings`` ran ``startup`` and ``iq_startup`` at the crossings, with
ramps of 1 and 100 µs, and the power cycles ``power_cycle`` and ``iq_power_cycle`` (vdd up
in 1 µs, down in 1 µs, off for 10 µs, back in 1 µs) at the corners and the crossings, on
the cells of commit c8e759e (2026-12-25), without mismatch. Each reads the highest
collector-emitter voltage of every npn13G2 from t = 0. The single converter ran on the
extracted core and the IQ pair on the schematic. The corners' ramps are the CI rows'
(``signoff sim``, same cells).

.. list-table::
   :header-rows: 1

   * - highest Vce, V
     - typical
     - slow_cold
     - fast_hot
     - slow_cold high
     - fast_hot low
     - ss_bcs
     - ff_wcs
   * - ``startup``, 1 µs
     - 1.141
     - 1.092
     - 1.203
     - 1.150
     - 1.166
     - 1.076
     - 1.197
   * - ``startup``, 100 µs
     - 1.052
     - 1.082
     - 1.092
     - 1.150
     - 1.092
     - 1.076
     - 1.105
   * - ``power_cycle``
     - 1.137
     - 1.221
     - 1.203
     - 1.257
     - 1.166
     - 1.076
     - 1.195
   * - ``iq_startup``, 1 µs
     - 1.219
     - 1.163
     - 1.251
     - 1.168
     - 1.240
     - 1.152
     - 1.260
   * - ``iq_startup``, 100 µs
     - 1.114
     - 1.096
     - 1.128
     - 1.142
     - 1.128
     - 1.091
     - 1.134
   * - ``iq_power_cycle``
     - 1.219
     - 1.280
     - 1.251
     - 1.298
     - 1.240
     - 1.244
     - 1.260

Every unit stays below the 1.5 V limit everywhere. Through the ramps the highest units
are the common-base pair, whose collectors the quad holds up while the sinks pull its
emitters down, and at ff_wcs an IQ follower. Through the power cycles they are the quad
and the LO amplifiers as the supply returns, after the fall has left the quad emitters
below ground. The
bias and the tail current recover after every cycle (``power_cycle`` reads the same tail
as ``startup`` at each corner, and ``iq_power_cycle`` the same output common mode as
``iq_startup``). Before the locm hold (commit 7e5aa17) the quad read 1.76,
1.86 and 1.71 V at typical, slow_cold and fast_hot through a 1 µs ramp, and the LO
amplifiers 1.76, 1.85 and 1.71 V.
