Records
=======

The down-converter holds its conversion gain within 0.5 dB from 8 to 12 GHz at every
corner, loses less than 0.4 dB when the LO drive falls from 0 to -6 dBm, and keeps the
delta-port S11 at -12.7 dB or better across the band. Its IIP3 on the transistors is
-1.05 dBm at typical, 0.21 dB below the model's, and the model's calibration leaves at
most 2.84 mV of IF offset in 1,000 samples. The IQ pair with its LO amplifiers and
the followers' pull-down keeps its image rejection at 51.8 dB or more from 8 to 12 GHz at
every corner and 50.9 dB or more at both passive crossings without mismatch, loses 0.42 dB
of gain from 0 to -6 dBm of LO at typical and 0.29 dB at slow_cold, and compresses at
-11.21 dBm at typical; the first IQ pair, before its LO amplifiers, lost 2.96 dB over the
same fall and compressed at -12.59 dBm. These sweeps are too long for CI. Each is a make
target of ``mk/records.mk`` that writes a table under ``doc/records/``, whose head gives
the command, corner, date and source of its runs, and a failed run stays in the table
as failed and makes the target exit non-zero. Every record below completed without a
failed run except ``iq_mismatch.txt``, whose two failed runs are described with it. The tables of ``iq_gain_rf.txt`` and ``iq_mismatch.txt`` were written from
their finished run folders by the record library after its table step had stopped on a
fault of its own (the loop over run folders overwrote the run's result; mended, with a
test of a whole record in ``tests/records_runs.test``); their runs were not repeated, and
their wall times are those of the runs. The single converter's records were made before
the shared bias gained its PTAT core of many units (commit 67cb1ac), which moved its
supply current from 10.25 to 10.60 mA at typical and its gain by 0.01 to 0.02 dB; its CI rows were
run again on the new bias.

"Extracted core" means that ``bq_core`` was simulated as its extracted layout
(capacitance only) and every other block as its schematic, which is what ``signoff sim``
does with the configuration's layout key. The record reads this from the netlist of each
run rather than assuming it. "Model" means ``model/bq_downconverter.sv`` under Icarus
with the parameter set of the named corner, as written by the model testbench, and a
refitted parameter set needs ``make model_records`` again. No record
uses mismatch except the calibration Monte Carlo, which draws its own offsets with a
fixed seed.

.. list-table::
   :header-rows: 1

   * - record
     - make target
     - runs
     - corners
     - source
     - date (UTC)
     - main figure
   * - ``two_tone.txt``
     - ``record_two_tone``
     - ``signoff sim signoff/buckle_quad.toml two_tone --at tone_dbm=-33,-30,-27,-24,-21,-18 -j 2``
     - typical
     - extracted core
     - 2026-12-23 17:00
     - IIP3 -1.05 dBm
   * - ``gain_rf.txt``
     - ``record_gain_rf``
     - ``signoff sim ... conversion --at rf_ghz=8,8.5,9,9.5,10,10.5,11,11.5,12 -j 2``
     - typical, slow_cold, fast_hot
     - extracted core
     - 2026-12-23 15:37
     - least gain 8.58 dB (slow_cold, 12 GHz)
   * - ``gain_lo.txt``
     - ``record_gain_lo``
     - ``signoff sim ... conversion --at lo_dbm=-6,-4.5,-3,-1.5,0,1.5,3 -j 2``
     - typical
     - extracted core
     - 2026-12-23 17:15
     - 9.98 dB at -6 dBm of LO
   * - ``s11.txt``
     - ``record_s11``
     - ``signoff sim ... input_match -j 2``
     - typical, slow_cold, fast_hot
     - extracted core
     - 2026-12-23 15:37
     - worst -12.67 dB (slow_cold, 8.5 GHz)
   * - ``compression.txt``
     - ``record_compression``
     - ``signoff sim ... conversion --at rf_dbm=-30,-20,-17,-14,-12,-10,-8 -j 2``
     - typical
     - extracted core
     - 2026-12-23 17:44
     - input 1 dB compression -11.63 dBm
   * - ``two_tone_slow_cold.txt``
     - ``record_two_tone_slow_cold``
     - ``signoff sim ... two_tone --corner slow_cold --at tone_dbm=-33,-30,-27,-24,-21,-18 -j 1``
     - slow_cold
     - extracted core
     - 2026-12-23 22:00
     - IIP3 not found by the cube-law rule, -2.46 to -3.28 dBm from -33 to -24 dBm a tone
   * - ``compression_slow_cold.txt``
     - ``record_compression_slow_cold``
     - ``signoff sim ... conversion --corner slow_cold --at rf_dbm=-30,-20,-17,-14,-12,-10,-8 -j 1``
     - slow_cold
     - extracted core
     - 2026-12-23 22:19
     - input 1 dB compression -13.21 dBm
   * - ``model_p1db.txt``, ``model_p1db_slow_cold.txt``
     - ``record_model_p1db``
     - Icarus, ``benches/model/tones.sv``, one tone from -40 to 0 dBm
     - typical, slow_cold
     - model
     - 2026-12-23 23:28
     - input 1 dB compression -11.74 and -13.14 dBm
   * - ``model_two_tone.txt``, ``model_two_tone_slow_cold.txt``
     - ``record_model_two_tone``
     - Icarus, ``benches/model/tones.sv``, two tones at the levels of ``two_tone.txt``
     - typical, slow_cold
     - model
     - 2026-12-23 23:28
     - IIP3 -0.84 and -2.07 dBm
   * - ``calibration_mc.txt``
     - ``record_calibration_mc``
     - Icarus, ``benches/records/calibration_mc.sv`` with ``rtl/bq_sar.sv``, 1,000 samples, seed 1
     - typical
     - model
     - 2026-12-23 23:46
     - worst residual offset 2.84 mV
   * - ``iq_gain_rf.txt``
     - ``record_iq_gain_rf``
     - ``signoff sim signoff/bq_iq.toml iq_conversion --at rf_ghz=8,9,10,11,12 -j 2``
     - typical, slow_cold, fast_hot
     - schematic, commit be28aae
     - 2026-12-24 16:53
     - least IRR 51.8 dB (slow_cold, 10 GHz), least gain 9.02 dB (slow_cold, 12 GHz)
   * - ``iq_lo.txt``, ``iq_lo_slow_cold.txt``
     - ``record_iq_lo``
     - ``signoff sim signoff/bq_iq.toml iq_conversion --at lo_dbm=-6,-3,0,3,6 -j 2`` (typical) and ``--at lo_dbm=-6,-4.5,-3,-1.5,0,1.5,3,4.5,6 -j 2`` (slow_cold)
     - typical, slow_cold
     - schematic, commits 2efea0a and d78b9b2
     - 2026-12-24 17:58 and 17:32
     - lesser gain falls 0.42 and 0.29 dB from 0 to -6 dBm of LO
   * - ``iq_compression.txt``, ``iq_compression_slow_cold.txt``
     - ``record_iq_compression``
     - ``signoff sim signoff/bq_iq.toml iq_conversion --at rf_dbm=-30,-20,-17,-14,-12,-10,-8 -j 4``
     - typical, slow_cold
     - schematic, commit 8b6957e
     - 2026-12-24 16:35
     - input 1 dB compression -11.21 and -13.19 dBm, followers at 0.24 and 0.19 mA there
   * - ``iq_mismatch.txt``
     - ``record_iq_mismatch``
     - ``signoff sim signoff/bq_iq.toml iq_chain --samples 20 -j 6``
     - typical, slow_cold, fast_hot
     - schematic, commit be28aae
     - 2026-12-24 16:53
     - 58 of 60 samples ran, IRR 37.44 dB or more; fast_hot samples 13 and 14 failed
   * - ``iq_mismatch_fast_hot.txt``
     - ``make record_iq_mismatch RECORD_CORNERS=fast_hot RECORD_TABLES=build/mm_fh``, table copied here
     - ``signoff sim signoff/bq_iq.toml iq_chain --corner fast_hot --samples 20 -j 6``
     - fast_hot
     - schematic, commit 96f4a16 (cells of 0297421)
     - 2026-12-24 19:46
     - 19 of 20 samples ran, IRR 38.70 dB or more, offset in operation 5.05 mV at most; sample 6 failed
   * - ``iq_crossing.txt``
     - ``record_iq_crossing``
     - ``tools/crossing.tcl`` with ``benches/iq_conversion.sp`` and ``-param rf_ghz=8`` to 12, ss against bcs and ff against wcs
     - ss_bcs, ff_wcs
     - schematic, cells of commit 8b6957e
     - 2026-12-24 18:13
     - least IRR 50.9 dB (ss_bcs, 8 GHz), least gain 8.43 dB (ss_bcs, 12 GHz)

   * - ``first_iq_pair/iq_lo.txt``, ``first_iq_pair/iq_lo_slow_cold.txt``
     - ``record_iq_lo``
     - ``signoff sim signoff/bq_iq.toml iq_conversion --at lo_dbm=-6,-4.5,-3,-1.5,0,1.5,3,4.5,6 -j 3``
     - typical, slow_cold
     - schematic
     - 2026-12-24 14:13 and 14:24
     - lesser gain falls 2.96 and 2.50 dB from 0 to -6 dBm of LO
   * - ``first_iq_pair/iq_compression.txt``, ``first_iq_pair/iq_compression_slow_cold.txt``
     - ``record_iq_compression``
     - ``signoff sim signoff/bq_iq.toml iq_conversion --at rf_dbm=-30,-20,-17,-14,-12,-10,-8 -j 3``
     - typical, slow_cold
     - schematic
     - 2026-12-24 14:41 and 14:57
     - input 1 dB compression -12.59 and -14.06 dBm, followers at 0.23 and 0.16 mA there
   * - ``first_iq_pair/iq_mismatch.txt``, ``first_iq_pair/iq_crossing.txt``
     - ``record_iq_mismatch``, ``record_iq_crossing``
     - as above
     - typical, slow_cold, fast_hot; ss_bcs, ff_wcs
     - schematic
     - 2026-12-24 06:42 and 07:38
     - IRR 34.49 dB or more over 60 samples; least IRR 51.7 dB at the crossings

``make records`` runs the transistor records of the single converter, ``make
model_records`` those on the model and ``make iq_records`` those of the IQ pair, all
through ``tools/records.tcl``. ``make plots`` draws the pictures below from the tables alone with
``tools/plot_records.tcl``, which needs gnuplot (Debian package gnuplot-nox, pngcairo
terminal). Each picture names its generator, its record and its source at its foot.

Gain against RF
---------------

The ``conversion`` testbench takes ``rf_ghz`` (default 10) and places the LO 100 MHz below
it, so the IF stays at 100 MHz. Gain is flat to 0.05 dB from 8 to 10.5 GHz and falls by
0.16 to 0.33 dB from there to 12 GHz.

.. list-table::
   :header-rows: 1

   * - RF, GHz
     - 8
     - 9
     - 10
     - 11
     - 12
   * - typical, dB
     - 10.29
     - 10.30
     - 10.32
     - 10.30
     - 10.11
   * - slow_cold, dB
     - 8.87
     - 8.88
     - 8.91
     - 8.86
     - 8.58
   * - fast_hot, dB
     - 11.04
     - 11.06
     - 11.07
     - 11.04
     - 10.90

The 0.5 GHz points lie between their neighbours (``doc/records/gain_rf.txt``). Supply
current and the highest Vce do not move with frequency: 10.25, 8.48 and 12.36 mA, and
1.069, 1.082 and 1.064 V at typical, slow_cold and fast_hot.

.. image:: records_gain_rf.png

Gain against LO drive
---------------------

The ``conversion`` testbench takes ``lo_dbm`` (default 0), the LO power available into the
100 ohm differential port. At typical the gain is 9.98, 10.22, 10.32 and 10.35 dB at -6, -3,
0 and +3 dBm, so the quad is close to full switching at the nominal drive.

.. image:: records_gain_lo.png

S11 against frequency
---------------------

``input_match`` already sweeps 8 to 12 GHz in 41 points with the LO held, and the record
reads its ``match.txt`` from each run folder. The worst point of each corner agrees with
the testbench's own ``s11_db`` figure: -14.27 dB at 8.7 GHz (typical), -12.67 dB at
8.5 GHz (slow_cold) and -17.19 dB at 8.9 GHz (fast_hot), against the specification's
-9 dB.

.. image:: records_s11.png

Two-tone intermodulation
------------------------

``benches/two_tone.sp`` drives the delta port with two generators in series behind 50 ohm
at 10.00 and 10.05 GHz, ``tone_dbm`` each (default -25), with the LO at 9.9 GHz and
0 dBm. The run lasts 60 ns and its post script reads the last 40 ns, which hold whole
periods of the tones at 100 and 150 MHz and of the IM3 products at 50 and 200 MHz. The
IIP3 at each level is the lesser of the two sides' intercepts from ``twotone::iip3``, and
the record's IIP3 is its mean over the levels where both IM3 products grow at 3 dB/dB
within 0.3 with each neighbouring level (``records::cube_law``).

.. list-table::
   :header-rows: 1

   * - dBm a tone
     - -33
     - -30
     - -27
     - -24
     - -21
     - -18
   * - IF tones, dBm
     - -22.7
     - -19.7
     - -16.7
     - -13.8
     - -10.9
     - -8.3
   * - IM3 at 50 MHz, dBm
     - -89.1
     - -79.0
     - -69.2
     - -59.6
     - -49.7
     - -39.1
   * - IIP3 at this level, transistors, typical, dBm
     - -0.49
     - -0.76
     - -0.93
     - -1.17
     - -1.65
     - -2.59
   * - IIP3 at this level, model, typical, dBm
     - -0.72
     - -0.75
     - -0.84
     - -1.03
     - -1.48
     - -2.56
   * - IIP3 at this level, transistors, slow_cold, dBm
     - -2.46
     - -2.67
     - -2.89
     - -3.28
     - -4.04
     - -5.05
   * - IIP3 at this level, model, slow_cold, dBm
     - -1.96
     - -2.04
     - -2.20
     - -2.52
     - -3.22
     - -4.46

On the transistors the IM3 slopes between neighbouring levels are 3.1 to 3.5 dB/dB, so
the intercept falls slowly as the level rises. At typical only -27 and -24 dBm meet the
0.3 tolerance on both sides, which gives an IIP3 of -1.05 dBm. At slow_cold the slopes
are 3.13 to 3.48 dB/dB and no two neighbouring levels meet the tolerance, so the record
gives no single IIP3, and the intercepts run from -2.46 to -3.28 dBm over -33 to -24 dBm
a tone. At -33 dBm the IM3 product lies only 5 dB above the empty line at 25 MHz
(-94 dBm), which sets the floor of these runs. Every level meets the specification's
-8 dBm and its stretch of -4 dBm except the two highest at slow_cold, which lie beyond
the range where an intercept is defined.

The model's input stage is fitted to the DC transfer of the input pair and quad together
over ±0.6 V of drive, and its followers to their own DC transfer (``doc/model.rst``). It
gives -0.84 dBm at typical and -2.07 dBm at slow_cold, and at every level it lies within
0.23 dB of the transistors at typical and within 0.50 to 0.83 dB at slow_cold.

.. image:: records_two_tone.png

The spectrum is of the -24 dBm run (``doc/records/two_tone_spectrum.txt`` holds every
level).

Compression
-----------

The ``conversion`` testbench takes ``rf_dbm`` (default -30). On the transistors the gain
falls from 10.32 dB at -30 dBm to 9.47 dB at -12 dBm and 8.68 dB at -10 dBm at typical, an
input 1 dB compression point of -11.63 dBm, with the highest Vce rising to 1.20 V at
-8 dBm. At slow_cold the point is -13.21 dBm, and at -8 dBm the gain has fallen to
4.91 dB, which the record lists as a missed gain row, because the gain row is judged at
-30 dBm only. The model compresses at -11.74 dBm at typical and -13.14 dBm at slow_cold,
within 0.11 and 0.07 dB of the transistors.

.. image:: records_compression.png

.. image:: records_compression_slow_cold.png

Calibration Monte Carlo
-----------------------

``benches/records/calibration_mc.sv`` places 1,000 copies of the model, each with its own
SAR (``rtl/bq_sar.sv``) and its own drawn offsets, in one Icarus run. The LO runs at 1 GHz
and 0 dBm, ``rst`` is released between clock edges, and the offset is the mean of
``ifp`` - ``ifn`` over 20 ns starting 20 ns after ``done``, as in the ``calibration``
testbench. ``tools/records.tcl`` draws the offsets with Tcl's own generator:

- Offset before trim, normal with a mean of 1.40 mV and a sigma of 2.72 mV (seed 1), from
  the 18 signed ``offset_before_signed_mv`` values of the calibration row in a whole
  ``signoff run signoff/buckle_quad.toml`` (three corners, six samples each, fixed seeds,
  extracted core), the run whose 0.13 to 6.87 mV is in the project's results table.
- Comparator offset, normal with a mean of 0 and a sigma of 0.774 mV (seed 2), the widest
  of the three corners of ``comparator_cm`` (12 samples, seed 1, schematic), as given in
  the design notes under "Comparator offset from the length spread".

The trim step is the typical parameter set's 0.973 mV. The residual offset has a mean of
0.47 mV and a sigma of 0.81 mV, the worst sample leaves 2.84 mV, and no sample exceeds the
specification's 8 mV. Every sample set ``done`` at the ninth clock edge after release. The
run took 4.2 minutes, since the limiter of the refitted model takes real powers at every step.

.. image:: records_offset_histogram.png

IQ pair
-------

The IQ records run ``bq_iq_downconverter`` as its schematic. Those with the LO amplifiers
were run on the followers' pull-down with its gates returned to ``nbias`` (the cells of
commit 8b6957e), before each buffer got the local sink reference of commit 0297421, which
mirrors the same DC current and passes the same differential signal; they were not run
again on it. ``benches/iq_conversion.sp``
holds both paths' trim at mid-scale, drives the LO at ``lo_dbm`` (default 0) 100 MHz below
the RF at ``rf_ghz`` (default 10), and reads each path's gain, the ratio and phase error of
Q against I, and the image rejection of an ideal 90 degree combiner, as ``iq_chain``
does. It has no mismatch, so its image rejection is that of the polyphase and the two
paths' nominal balance.

Over 8 to 12 GHz the image rejection stays at 51.8 dB or more at every corner, with the
two paths' gains within 0.002 dB of each other and the phase error within 0.30 degrees.
The gain falls from 11.17 dB (fast_hot, 8 and 9 GHz) to 9.02 dB (slow_cold, 12 GHz), 1.07
to 1.51 dB above the first IQ pair's at every corner and RF (``doc/records/iq_gain_rf.txt``,
schematic, commit be28aae, beside ``doc/records/first_iq_pair/iq_gain_rf.txt``).

.. image:: records_iq_irr_rf.png

.. image:: records_iq_gain_rf.png

Against LO drive, with the LO amplifiers and the followers' active pull-down, the
lesser path's gain at typical reads 10.17 dB at -6 dBm, 10.59 dB at 0 dBm and 10.69 dB at
+6 dBm, 0.42 dB from 0 to -6 dBm (``doc/records/iq_lo.txt``, commit 2efea0a), and at
slow_cold 9.11 dB at -6 dBm against 9.40 dB at 0 dBm, 0.29 dB
(``doc/records/iq_lo_slow_cold.txt``, commit d78b9b2), both from the schematic. The first
IQ pair, whose polyphase drove the quads directly with about 170 mV, lost 2.95 dB at
typical and 2.50 dB at slow_cold over the same fall. The image rejection stays at 51.5 dB
or more at both corners.

.. image:: records_iq_irr_lo.png

At the crossings of passives against transistors (ss against bcs at -40 C and 2.375 V,
ff against wcs at 85 C and 2.625 V) the image rejection stays at 50.9 dB or more and
51.9 dB or more from 8 to 12 GHz, and the lesser gain falls to 8.43 dB (ss_bcs, 12 GHz)
and 11.36 dB (ff_wcs, 12 GHz), where the first IQ pair read 51.7 dB and 7.37 dB at worst
(``doc/records/iq_crossing.txt`` and ``doc/records/first_iq_pair/iq_crossing.txt``).

``record_iq_mismatch`` runs ``iq_chain`` at each corner with 20 mismatch samples, each
with its own calibration by both SARs at 1 GHz and its conversion at 9.9 GHz. On the
LO amplifiers with the pull-down's gates at ``nbias`` (commit be28aae), fast_hot samples
13 and 14 stopped with a time step too small and sample 16 read 14.5 mV of offset in
operation, all three because the bias started late (design notes, LO amplifiers). The 58
samples that ran kept the image rejection at 37.44 dB or more (typical 39.21, slow_cold
37.44, fast_hot 38.86 dB at worst, each in sample 3), with a gain ratio of at most 0.21 dB
and a phase error of at most 1.33 degrees (slow_cold, sample 3), where the first IQ pair
read 0.46 degrees; the amplifier pair's own mismatch sets it. The supply at typical read
14.27 to 14.98 mA, every lesser gain 9.11 dB or more. On the final followers (the local sink
reference, cells of commit 0297421) the record was run again at fast_hot only
(``doc/records/iq_mismatch_fast_hot.txt``, commit 96f4a16): samples 13, 14 and 16 now
finish and read 52.36, 43.49 and 40.50 dB with 2.59, 4.14 and 2.48 mV of offset in
operation, and the 19 samples that finished kept 38.70 dB or more, at most 5.05 mV in
operation and a phase error of at most 1.23 degrees. Sample 6 stopped with a time step
too small at ``xbufferq.xqn5`` 18 ns after ``done``, with the IF outputs steady up to that
point; its cause was not found. A run at typical and slow_cold was started and stopped
unfinished for time. Both stand in ``signoff/pending`` (iq_records). The first IQ pair kept 34.49 dB or more in its 60 samples
(``doc/records/first_iq_pair/iq_mismatch.txt``). The contributors to each spread, one
group of devices mismatched at a time, are in ``doc/records/contributors_balance.txt``,
``contributors_quadrature.txt`` and ``contributors_supply.txt``, all run before the LO
amplifiers.

.. image:: records_iq_irr_histogram.png

First IQ pair
~~~~~~~~~~~~~

The first IQ pair is the design whose polyphase drives the quad bases directly, before
the LO amplifiers. Its records are kept in ``doc/records/first_iq_pair/`` so that those of
the pair with LO amplifiers, which the same make targets write to ``doc/records/``, can
stand beside them. Every figure below is from the schematic (every block of
``bq_iq_downconverter`` as its schematic, no mismatch) of commit 5b9c9b1, run on
2026-12-24 with three runs at a time and one ngspice thread a run, RF at 10 GHz and LO at
9.9 GHz. The gain is that of the lesser path, and the follower current is the lowest
emitter current of the four follower sides over the 20 ns window, which stays above zero
while the followers are in class A. The copy of ``iq_gain_rf.txt`` in the same folder is
the record given above. Its header has no commit line because it was written before the
records gained one, and neither the cells nor the ``iq_conversion`` testbench changed
between the commit that added it (d24757f) and 5b9c9b1.

.. list-table::
   :header-rows: 1

   * - record
     - command
     - started (UTC)
     - wall time, min
     - core-minutes
   * - LO drive, typical
     - ``make IQ_RECORD_JOBS=3 IQ_RECORD_TABLES=doc/records/first_iq_pair record_iq_lo_typical``
     - 14:13
     - 10.9
     - 32.4
   * - LO drive, slow_cold
     - ``make IQ_RECORD_JOBS=3 IQ_RECORD_TABLES=doc/records/first_iq_pair record_iq_lo_slow_cold``
     - 14:24
     - 12.9
     - 37.2
   * - compression, typical
     - ``make IQ_RECORD_JOBS=3 IQ_RECORD_TABLES=doc/records/first_iq_pair record_iq_compression_typical``
     - 14:41
     - 15.8
     - 37.9
   * - compression, slow_cold
     - ``make IQ_RECORD_JOBS=3 IQ_RECORD_TABLES=doc/records/first_iq_pair record_iq_compression_slow_cold``
     - 14:57
     - 14.3
     - 34.0

The core-minutes are the sum of the runs' own times in each table's ``run_min`` column.

.. list-table::
   :header-rows: 1

   * - LO, dBm
     - -6
     - -3
     - 0
     - +3
     - +6
   * - lesser gain, typical, dB
     - 6.35
     - 8.26
     - 9.31
     - 9.77
     - 9.97
   * - lesser gain, slow_cold, dB
     - 5.76
     - 7.46
     - 8.27
     - 8.61
     - 8.75
   * - image rejection, typical, dB
     - 61.9
     - 61.2
     - 60.1
     - 59.4
     - 59.3
   * - image rejection, slow_cold, dB
     - 54.3
     - 54.1
     - 53.7
     - 53.5
     - 53.5
   * - lowest follower current, typical, mA
     - 2.64
     - 2.56
     - 2.52
     - 2.50
     - 2.48
   * - lowest follower current, slow_cold, mA
     - 2.12
     - 2.05
     - 2.01
     - 2.00
     - 1.99

From 0 to -6 dBm of LO the lesser gain falls 2.96 dB at typical and 2.50 dB at
slow_cold, against 0.34 dB for the single converter at typical, and at slow_cold it
ends at 5.76 dB, below the specification's 6 dB. From 0 to +6 dBm it still rises
0.66 and 0.48 dB, so the quads are short of full switching at the nominal drive. The two
paths stay within 0.002 dB of each other at every drive, and the image rejection moves
by less than 3 dB over the sweep. The followers' lowest current falls slightly as the
drive rises, as the IF swing grows with the gain.

.. image:: records_gain_lo_variants.png

The picture reads the tables of the pair with LO amplifiers (``doc/records/iq_lo.txt``
and ``iq_lo_slow_cold.txt``) through ``IQ_PLOT_TABLES`` in ``mk/iq.mk``. The single
converter's line is its extracted core at typical, the only corner of its LO record.

``iq_compression`` sweeps ``rf_dbm`` over the levels of the single converter's
compression record with the LO at 0 dBm. The 1 dB point is taken from the lesser path's
gain and interpolated linearly as for the single converter, and the table's header gives
the lowest follower current at that point, interpolated between the levels around it.

.. list-table::
   :header-rows: 1

   * - RF, dBm
     - -30
     - -20
     - -17
     - -14
     - -12
     - -10
     - -8
   * - lesser gain, typical, dB
     - 9.31
     - 9.19
     - 9.04
     - 8.69
     - 8.15
     - 7.03
     - 5.45
   * - lesser gain, slow_cold, dB
     - 8.27
     - 8.09
     - 7.86
     - 7.26
     - 6.26
     - 4.74
     - 2.99
   * - lowest follower current, typical, mA
     - 2.52
     - 1.61
     - 1.10
     - 0.48
     - 0.13
     - 0.01
     - cut off
   * - lowest follower current, slow_cold, mA
     - 2.01
     - 1.12
     - 0.64
     - 0.15
     - 0.02
     - cut off
     - cut off

The input 1 dB compression point is -12.59 dBm at typical and -14.06 dBm at slow_cold,
0.96 and 0.85 dB below the single converter's -11.63 and -13.21 dBm. The followers are
still in class A at the point, but with little to spare. Their lowest current there is
0.23 mA at typical and 0.16 mA at slow_cold, since the IF swing takes about 2.3 and
1.9 mA of the 2.52 and 2.01 mA that they carry at -30 dBm. From -10 dBm up they are cut
off or nearly so ("cut off" stands for the table's figures of -0.008 to -0.002 mA), and
there the gain falls fastest. The two paths compress together, within 0.002 dB, and the image
rejection moves by less than 0.6 dB over the sweep.

Records not run
~~~~~~~~~~~~~~~

The first IQ pair's records of gain against LO drive and of compression were run at
typical and slow_cold only, and none at fast_hot or at the crossings of passives against
transistors. Neither record carries mismatch, and none ran on an extracted layout, since
the IQ core is not drawn. The gain against RF was not run again for the first IQ pair's
folder, which holds a copy of the earlier record. The pair with LO amplifiers was recorded
on the cells of commit 8b6957e, before the followers' local sink reference, and its
records of LO drive and compression likewise cover typical and slow_cold only.

Run times
---------

Times are per run on this machine with two runs at once, from the run folders' file
times.

.. list-table::
   :header-rows: 1

   * - testbench
     - typical, min
     - slow_cold, min
     - fast_hot, min
   * - ``conversion`` (40 ns)
     - 1.6 to 2.6
     - 2.2 to 3.0
     - 2.2 to 2.8
   * - ``two_tone`` (60 ns)
     - 2.9 to 3.3
     -
     -
   * - ``input_match``
     - under 0.1
     - under 0.1
     - under 0.1

A ``conversion`` run alone took 1.7 minutes at typical. The whole ``record_gain_rf`` took
33 minutes of wall time, ``record_two_tone`` 9.4, ``record_gain_lo`` 9.2 and
``record_compression`` 9.4. The model's power sweep took 10 s and its two-tone 6 s. An ``iq_conversion`` run of the IQ pair took 3.0 to 6.1 minutes
with three runs at once, and the first IQ pair's four records of LO drive and compression
took 53.9 minutes of wall time and 141.5 core-minutes together.
