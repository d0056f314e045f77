Design review
=============

The plan was reviewed before design work by readers who had only the specification and
the plan. Each finding below was shown with a failing case worked by hand, and the plan
was corrected before the first circuit. A second reading of the corrected plan gave R12
and R13. The last column names the test or run that covers the finding now. A finding
marked pending has no covering run yet, and its row stands in ``signoff/pending``.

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
     - pending: the SAR flow script and its elapsed time in the ``sar_flow`` log.
   * - R3
     - Planted faults rerun whole rows last, and the isolation row had no corners.
     - serious
     - Faults aim at rows with three runs, isolation has three corners with 3 samples,
       calibration 6 samples a corner.
     - pending: the whole run with all four planted faults, on 8 cores and on 2. The
       s11 fault is in place.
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
     - pending: the model bench and the model_agreement row.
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
