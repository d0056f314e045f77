Design review
=============

The plan was reviewed before design work by readers who had only the specification and
the plan. Each finding below was shown with a failing case worked by hand, and the plan
was corrected before the first circuit. A second reading of the corrected plan gave R12
and R13. The first cut was then read as netlists and waveforms and run again outside CI,
which gave R14 to R18, and a reading of the plan revised for them gave R19 to R22. A
crossing run gave R23. The signed-off converter was then read again, its whole CI was
run on a clean clone, and its README was followed on a clean clone, which gave R24 to
R26, and the plan of the IQ pair was read by a reviewer who had no part in it, which
gave R27 to R30. The 20-sample mismatch record of the built IQ pair gave R31 and R32. The landed IQ pair was then read as netlists, benches and records by a reviewer who had no part in it and run outside CI with other seeds, which gave R33 to R38, and a reading of the revised plan gave R39 to R44. R36 and R41, the LO drive's, are closed by the LO amplifiers, and R44, the drawn IQ core's, stays open. The last column names the test or run that covers the finding now.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A chain run calibrating at a 9.9 GHz LO needs 4,500 LO periods for the SAR,
       about 30 minutes a run.
     - serious
     - The chain calibrates at a 1 GHz LO and switches the generator to 9.9 GHz once
       ``done`` is set.
     - ``chain`` run time at slow_cold, printed by the ``chain`` testbench as
       run_minutes in the whole run.
   * - R2
     - The SAR flow, at the first estimate, could not finish inside a bench's 30-minute
       limit.
     - serious
     - The flow is budgeted at under 5 minutes and its bench sets ``minutes``.
     - ``sar_flow``, which prints its elapsed time beside its slack and violation
       figures (61 s on one thread in the whole run of commit f7f5ed0).
   * - R3
     - Planted faults rerun whole rows last, and the isolation row had no corners.
     - serious
     - Faults aim at rows with three runs, isolation has three corners with 3 samples,
       calibration 6 samples a corner.
     - The whole run on 8 cores with all four planted faults (s11, model_agreement,
       sar_bench, core LVS). The run on 2 cores was not made.
   * - R4
     - One follower unit at 1.94 mA gives a buffer gain of 0.46 at slow_cold, so the
       conversion gain falls below 6 dB.
     - serious
     - Six units at about 4 mA a side.
     - ``conversion`` at slow_cold, and ``follower_drive`` (followers alone into 50 ohm
       a side) at slow_cold.
   * - R5
     - One input unit a side gives 73 ohm of input resistance at slow_cold.
     - serious
     - Two units a side, with rsil degeneration, aimed at 55 to 60 ohm.
     - ``input_match`` and ``conversion`` at slow_cold.
   * - R6
     - The emitter-node capacitance takes delta-port S11 above -9 dB at 12 GHz.
     - serious
     - The node capacitance is absorbed in the coupler's shunt capacitance at p2 and p4
       (a generator parameter), and the input resistance is aimed high.
     - ``input_match`` at 12 GHz at every corner, and the coupler-only sweep in
       ``tests/coupler.test`` with the known answer of -11.9 dB at 12 GHz.
   * - R7
     - The comparator's low-pass tapped the load nodes, where a PMOS-input StrongARM has
       no headroom at slow_cold.
     - serious
     - The low-pass takes ``ifp`` and ``ifn``.
     - ``calibration`` at slow_cold, and ``comparator_cm`` at its operating common
       mode at slow_cold.
   * - R8
     - The offset before trim is near 5.5 mV rms, and the trim range was not stated at
       the IF.
     - moderate
     - Step about 1.0 mV and range about 31 mV at ``ifp``/``ifn``.
     - ``calibration``: offset_before_trim and offset rows, 6 samples a corner.
   * - R9
     - A model built from DC sweeps alone misses 2.5 to 6 dB of gain terms.
     - serious
     - The model takes those terms from short block runs at the same corner.
     - ``model`` at every corner: its model_agreement row, and the planted LO
       coupling slip that the row catches.
   * - R10
     - The AC-coupled LO port cannot hold a switch state, so S11 and .noise see a
       balanced quad.
     - moderate
     - ``input_match`` and ``noise`` hold the quad bases DC-coupled at 0.3 V either side
       of the LO common mode.
     - The quad current ratio printed by ``input_match`` at every corner, and the
       ``noise`` bench.
   * - R11
     - With ``cmp_clk`` in the clock's own phase, each decision judges the previous code.
     - moderate
     - ``cmp_clk`` is NOT ``clk`` AND ``running``, so the comparator evaluates while
       ``clk`` is low.
     - ``calibration`` at slow_cold with a negatively offset sample, and ``sar_loop``
       with a -10 mV offset.
   * - R12
     - The offset row has only a maximum. An IF left at -15 mV by a systematic error
       reads -15 and passes, although the limit means within 8 mV.
     - serious
     - calibration.offset_mv is the magnitude of the mean of ``ifp`` - ``ifn`` over
       whole LO periods. The signed figure is printed beside it and bound on both
       sides by the row offset_signed of the configuration.
     - ``offset-negative`` in ``tests/measure.test`` (a -20 mV input reads 20), and the
       row offset_signed.
   * - R13
     - Nothing said when reset may be released. A reset released while vdd ramps leaves
       a code judged on a moving IF. A run at slow_cold that released reset halfway up
       a 1 us ramp of vdd left 11.3 mV at the IF once vdd had settled, against 0.34 mV
       with the release at the minimum below (``chain`` at slow_cold, both outside CI).
     - serious
     - The port description requires reset held for 1 us after vdd reaches its final
       value and 100 ns after the LO is applied, and the chain releases it exactly then.
     - ``chain``, which ramps vdd over 1 us and releases reset at the minimum time, with
       the rows chain_offset and chain_cycles of the configuration.
   * - R14
     - The tail sinks sat near 0.27 V of drain voltage against 0.37 V of saturation
       voltage, so each loaded its emitter node with about 280 ohm and 80 fF and 1 to
       1.5 dB of gain was lost.
     - serious
     - cbb comes from a Vbe multiplier over a PTAT drop, so the emitter nodes sit at a
       constant plus a PTAT part, 0.49 to 0.61 V from slow_cold to fast_hot.
     - The row sink_margin (``sink_margin``), at least 0.1 V at every corner, and
       ``core_block``.
   * - R15
     - A calibration at fast_hot with other seeds left 7.0 mV against the 8 mV limit,
       because the comparator's own offset was 2.5 to 3 mV rms.
     - serious
     - The comparator is resized for an offset below 1.2 mV rms at every corner.
     - ``comparator_cm`` with 12 samples a corner and ``calibration`` at fast_hot with
       12 samples, both outside CI and recorded in the comparator section, and the rows
       offset and offset_signed.
   * - R16
     - The crossing of passives against transistors was not run, because ``signoff sim``
       takes no override of res, cap and hbt.
     - moderate
     - ``tools/crossing.tcl`` writes plain ngspice decks with the kit's corner sections,
       res, cap and hbt at bcs with MOS at ss and at wcs with MOS at ff.
     - The crossing runs, each with its result and command.
   * - R17
     - Calibration runs took 3.4 to 5.2 minutes and chain runs 7.0 to 7.6, against 3
       and 6, and the extracted core, DRC, LVS and extraction were not budgeted.
     - moderate
     - Calibration runs at reltol 1e-3, whose offsets read the same to 0.2 uV as at
       1e-4. The chain holds the clock low through the supply ramp and measures 15 ns
       after the LO change instead of 30. Each run was timed on the extracted core.
     - The wall time of the whole ``.ci/run``, recorded in the README.
   * - R18
     - The follower gain of 0.734 was read at 0.6 V peak to peak, a large-signal figure.
     - moderate
     - ``follower_drive`` reads the small-signal gain at the level of the gain row and
       the followers' own 1 dB compression point.
     - ``follower_drive`` at slow_cold.
   * - R19
     - The sinks were 24 times the reference because they ran in triode, and in
       saturation would carry 1.2 mA.
     - serious
     - The sinks are 86/1 um, 21.5 times the reference, which gives 20 times its current
       with their drains 0.6 V below the reference's.
     - The tail currents printed by ``sink_margin``, the row core_rin of the core's own
       configuration, ``input_match`` and ``conversion``.
   * - R20
     - The rsil and cap_cmim corners leave about 60 fF of node capacitance before S11
       reaches -9 dB at 12 GHz at slow_cold.
     - moderate
     - The degeneration holds the input resistance at 55 to 60 ohm at every corner, and
       the extracted emitter nodes were checked at slow_cold first.
     - The rows core_rin and core_node on the extracted core, and s11 on the extracted
       core at every corner.
   * - R21
     - The LO common-mode source has about 0.37 V at fast_hot with vdd at 2.375 V.
     - moderate
     - locm is its own replica at 2.0 V, and the bias cell's mirror PMOS are four times
       wider, so the source saturates at 0.26 V there.
     - ``conversion`` at that crossing, which prints the source's margin.
   * - R22
     - Dummies with a terminal on a second net appear as devices in LVS, and one mirror
       axis cannot serve both an interleaved CB row and interdigitated loads.
     - moderate
     - Every dummy has all its terminals on gnd, the CB pair is a cross-coupled 2 x 2
       with the sinks on the axis, and each matched pair is routed to equal extracted
       capacitance.
     - LVS of ``bq_core`` in its own configuration, and the row core_pairs.
   * - R23
     - The chain releases ``rst`` 50 ps after a rising clock edge, and at fast_hot on
       2.375 V the cycle count read 6 instead of 7.
     - moderate
     - A two-flop reset synchronizer in ``bq_sar``.
     - ``sar_bench`` (releases between edges, at an edge, 150 ps before and 300 ps
       after one, and a reset asserted mid-calibration), the ``sar_flow`` timing of
       ``rst``, and ``chain`` and ``calibration`` at typical giving one code.
   * - R24
     - ``make``, the README's first command, fails on a clean clone, because its target
       builds the generated files and the SAR image but not ``build/layout/bq_core.gds``,
       which the chain simulates.
     - serious
     - The default target depends on the drawn core's GDS, and ``.ci/run`` runs ``make``
       on a clone of its own beside ``make check``.
     - ``.ci/run``, which fails where either command fails.
   * - R25
     - The model's IIP3 read +1.35 dBm at typical against -1.05 dBm on the transistors,
       and its P1dB -13.4 against -11.6 dBm, because the input drive was held at the end
       of a ±80 mV fit and the followers' compression was missing.
     - serious
     - The input stage is fitted over ±0.6 V with a smooth limiter that keeps the slope
       and the cubic of the small-signal fit, and the followers' DC transfer from the
       ``model`` testbench joins the model.
     - The model records beside the transistor two-tone and compression records at
       typical and slow_cold (``doc/records.rst``), and model_agreement at every corner.
   * - R26
     - The whole CI took 34.5 minutes on 8 cores on a slower machine, 220 core-minutes,
       120 of them in calibration, and the IQ pair adds about 80, which a 2-core machine
       cannot finish inside CI's 120 minutes.
     - moderate
     - Calibration's cost per run comes down by a quarter (``xtrtol`` 2 under the SAR's
       bridges, a 100 ps first step, the release 4 ns ahead of a clock edge), the IQ
       configuration is built around one chain bench, and each bench's core-minutes are
       printed by ``make check``.
     - The whole run's wall time and core-minutes in the README.
   * - R27
     - A 1 GHz calibration LO gives the IQ quads 3.7 dB more base drive than 0 dBm at
       9.9 GHz, and with the 90 and 270 degree inputs at the common mode the Q quad sees
       only 0.06 V, so a code found at 1 GHz misses the offset in operation.
     - serious
     - Both inputs of each polyphase pair come from one LO side, the ``iq_chain``
       testbench sets its 1 GHz generator so that the quads see the base amplitude of
       0 dBm at 9.9 GHz at that corner, and each path's offset is read at 9.9 GHz too.
     - The rows iq_offset and iq_operating_offset.
   * - R28
     - Two polyphase stages with rsil lose quadrature at the passive crossings, up to 12
       degrees at 8 GHz, so the image rejection falls to about 20 dB.
     - serious
     - Three stages of rppd and cap_cmim, whose RC product moves by 0.80 to 1.22 of
       typical against 0.61 to 1.48 with rsil.
     - The row iq_quadrature at every corner, and the polyphase at both passive
       crossings (``doc/lo_quadrature.rst``).
   * - R29
     - Two follower pairs at 4 mA a side put the IQ pair at about 18.3 mA, over the
       specification's 16 mA.
     - serious
     - The IQ pair's followers run at 3.0 mA a side (``bq_iq_buffer``), 3.2 in the first IQ pair.
     - The row iq_supply.
   * - R30
     - Eight CB units of 0.25 mA would give 54.9 ohm of input resistance at slow_cold and
       about 95 fF on each emitter node.
     - moderate
     - ``bq_iq_core`` keeps the signed-off emitter network of four units and sends the
       collectors of one unit a side to each quad.
     - The row iq_s11.
   * - R31
     - In 20 mismatch samples at typical the first IQ pair's image rejection fell below
       30 dB in 4, worst 27.43 dB with a gain ratio of 0.74 dB between the paths, while
       the two samples of the iq_irr row read 34.4 dB and more.
     - serious
     - The paths' split is matched by design (R34, R39, R43), and the 20-sample records
       run at all three corners.
     - ``make record_iq_mismatch`` (``doc/records/iq_mismatch.txt``, 60 samples), and
       iq_balance and iq_balance_phase with 10 samples a corner in CI.
   * - R32
     - In the same 20 samples the supply current spread from 13.38 to 17.42 mA at
       typical, above 16 mA in 5, while the two samples of the iq_supply row read at most
       15.20 mA.
     - serious
     - The PTAT core and the reference are matched by design (R35, R40), and the supply
       comes from a short bench with 10 samples (R42).
     - The rows iq_supply (10 samples) and iq_supply_nominal, and ``make
       record_iq_mismatch``.
   * - R33
     - The image rejection was read against whichever sideband the pair gave, so a pair
       with ``loqp`` and ``loqn`` crossed, or ``ifqp`` and ``ifqn`` crossed, read the
       same 34 to 60 dB and passed every row.
     - serious
     - Gain ratio, phase error and image rejection are read against the fixed
       upper-sideband relation (Q lags I by 90 degrees at the IF), and the polyphase's
       error against Q leading I at the quad bases (``tools/measure.tcl``).
     - ``tests/iq.test`` (a swapped pair, the RF below the LO, crossed LO bases and
       swapped IF outputs read near 180 degrees and below 0 dB; the 1 degree and 0.1 dB
       known answers read 41.2 and 44.8 dB), and the planted fault
       ``tests/faults/polyphase_crossed_outputs.patch``, which fails iq_quadrature.
   * - R34
     - The two CB units of a side shared one sink, so the I/Q split followed their area
       factor across about 117 ohm: 0.37 dB rms with the CB units' mismatch alone.
     - serious
     - Each unit has its own coupling capacitor and its own sinks, and is two instances,
       each with its own 98 ohm strip and sink (``bq_iq_core``).
     - iq_balance, 3 corners × 10 samples, and ``doc/records/contributors_balance.txt``.
   * - R35
     - The supply current's spread came from a single-instance PTAT diode against eight
       and a 4 µm reference diode.
     - serious
     - Eight PTAT units at four times the current against 32, a reference diode of four
       fingers at four times the current, a larger holding pair (``bq_bias``).
     - iq_supply with 10 samples at typical, ``doc/records/contributors_supply.txt``,
       and the single converter's rows on the shared bias.
   * - R36
     - The LO drive at the IQ quads is short by about 3 dB: the gain falls 2.96 dB from 0
       to -6 dBm of LO at typical.
     - serious
     - An LO amplifier for each quad between the polyphase and the bases
       (``bq_lo_amplifier``), about 0.25 to 0.30 V of drive at 0 dBm, and the
       calibration drive read back from the chain's waveform.
     - The IQ records of gain against LO drive at typical and slow_cold
       (``doc/records/iq_lo.txt``, ``doc/records/iq_lo_slow_cold.txt``) and the chain's
       printed drives (quad_drive_*).
   * - R37
     - With mismatch the polyphase's quadrature error exceeded 1 degree at slow_cold,
       while CI ran the row at nominal only and from 8 GHz.
     - serious
     - The row runs 3 corners × 10 samples from 7.9 to 12 GHz, and the last stage takes
       the lowest pole with capacitors of twice the bases' load.
     - iq_quadrature, and ``doc/records/contributors_quadrature.txt``.
   * - R38
     - Two samples a corner could not see failures of a few percent.
     - moderate
     - The cheap rows carry 10 samples a corner, and 20-sample chain records stand at
       every corner.
     - The IQ configuration (iq_balance, iq_balance_phase, iq_quadrature, iq_s11,
       iq_supply) and ``make record_iq_mismatch``.
   * - R39
     - A sink per CB unit does not isolate the units while their strips meet at one
       AC-coupled input node.
     - serious
     - Each unit has its own coupling capacitor from the coupler's output
       (``bq_iq_downconverter``), so that no DC path joins two units.
     - iq_balance, and ``doc/records/contributors_balance.txt``.
   * - R40
     - A long reference diode would move every sink, and the PTAT's holding pair was
       thought to add 4%.
     - serious
     - Every mirror at L = 1 µm, the reference matched by more fingers at a higher
       current. The holding pair was enlarged; its mismatch alone read no measurable
       spread (by a reading of the circuit, its offset moves only one side's Vce).
     - iq_supply, ``doc/records/contributors_supply.txt``, and the single converter's
       s11, sink_margin and startup rows.
   * - R41
     - A higher LO termination cannot restore the drive, and an LO amplifier needs current
       from the followers.
     - serious
     - The followers run at 2.2 mA a side and pay for two amplifiers of 1.6 mA, each with
       153 ohm rppd loads whose pole with the bases lies far above 12 GHz. An active
       pull-down on each follower sink keeps the input compression point at or above
       the first IQ pair's on the lower current.
     - iq_supply and iq_supply_nominal, the slow_cold LO record
       (``doc/records/iq_lo_slow_cold.txt``), and the compression records at typical and
       slow_cold (``doc/records/iq_compression.txt``, ``doc/records/iq_compression_slow_cold.txt``).
   * - R42
     - A supply row on the conversion bench would break the time budget.
     - serious
     - ``benches/iq_supply.sp``: a transient of 1.22 ns after the operating point with both
       quads switching at 9.9 GHz, 0.1 core-minute a run.
     - The IQ configuration's core-minutes in the README: 54.0 in the whole run of
       commit a3febca against 50, open in ``signoff/pending`` (iq_run_time).
   * - R43
     - A shunt capacitance behind each unit's strip turns emitter-resistance mismatch into
       an RF phase difference that no row read.
     - serious
     - iq_balance reads the complex ratio from 8 to 12 GHz with a phase row beside the
       gain row, and each instance's sink is small.
     - iq_balance_phase, 3 corners × 10 samples.
   * - R44
     - ABBA/BAAB is not a common centroid for p against n, and one-instance quad devices
       cannot share one.
     - moderate
     - Open: the drawn IQ core's, not drawn yet.
     - Not yet covered.
   * - R45
     - Through a 1 µs supply ramp locm lags while the quad collectors follow vdd: 1.86 V
       at slow_cold, LO amplifiers 1.85.
     - serious
     - A PMOS holds locm at vdd until the PTAT core's current comes up.
     - vce_max_startup, iq_vce_max_startup, ``make startup_crossings``.
