# buckle-quad

buckle-quad is a self-calibrating 8 to 12 GHz Gilbert down-converter IP for the receive
chain of an IHP SG13G2 radio chip. It comes in two variants that share the input network,
the bias and the calibration scheme.

`bq_downconverter` is the single down-converter. The RF signal enters the delta port of
a lumped-distributed phase-inverter rat-race coupler, whose two antiphase outputs drive
the emitters of a common-base npn13G2 pair. An npn13G2 switching quad commutates the
collector currents into rsil loads, and emitter followers drive a 100 ohm differential
IF load at 100 MHz. A PTAT bias holds the input match over temperature. After reset a
SAR nulls the IF offset through a 6-bit current-steering DAC on the load nodes, judged
by a StrongARM comparator that senses the IF outputs through an RC low-pass.

```
             bq_coupler              bq_core                                     bq_buffer
 rf ──▶ Δ ┌──────────┐ p2 ─ Cc ─▶ CB pair, RE, sinks ─▶ quad ─▶ loads ─────────▶ followers ──┬──▶ ifp, ifn
          │ rat-race │ p4 ─ Cc ─▶                        ▲       ▲                           │   (100 ohm diff)
  50 Ω ─ Σ└──────────┘                       lop, lon ─ Cl ┘       │ trim DAC                 RC
      bq_bias: PTAT core, start-up, hv NMOS mirrors,               │                          ▼
               CB base and LO common-mode replicas     bq_levelshift ×7 ◀─ trim, cmp_clk ◀─ bq_sar ◀─ cmp ◀─ bq_comparator
```

`bq_iq_downconverter` is the image-rejecting pair for a low-IF receiver, where the image
lies 200 MHz from the wanted signal and no filter at 10 GHz can remove it. It keeps the
coupler, the bias, the emitter network and the tail sinks of the single converter, and
sends the collectors of one CB unit a side to an I quad and of the other to a Q quad.
A three-stage RC polyphase drives the two quads in quadrature from the LO port, and each
path has its own loads, DAC, followers at 3.2 mA a side, comparator, level shifters and
SAR. The chip combines the two IF outputs with a 90 degree combiner.

```
                                     bq_iq_core                                    bq_iq_buffer
 rf ─▶ bq_coupler ─ Cc ─▶ emitter nodes ─┬─ CB unit a side ─▶ I quad ─▶ I loads, I DAC ─▶ followers ─▶ ifip, ifin
                                         └─ CB unit a side ─▶ Q quad ─▶ Q loads, Q DAC ─▶ followers ─▶ ifqp, ifqn
 lop, lon ─ Cl ─▶ termination ─▶ bq_lo_quadrature (3-stage RC polyphase) ─▶ I and Q quad bases
        bq_comparator, bq_levelshift ×7 and a bq_sar for each path (rtl/bq_iq_sar.sv), on one clock and one reset
```

## Results

Figures are from the whole `.ci/run` on a clean clone of commit 35d48c2 on 2026-12-24,
with an empty HOME, which ran `signoff run` on `signoff/bq_core.toml`,
`signoff/buckle_quad.toml` and `signoff/bq_iq.toml`, and all three ended `SIGNOFF PASS`.
`make`, the README's first command, passed on a clone of its own beside it (the chain at
typical: 10.34 dB, 0.52 mV, 9 cycles). In the column "from", "extracted core" means that
`bq_core` was simulated as its extracted layout (capacitance only) and every other block
as its schematic, which `signoff` reports as "met on the schematic". "Schematic" means
that every block was simulated as its schematic, as for the whole IQ pair, whose core is
not drawn. "Model" means the real-number model fitted at the same corner in the same
run. Mismatch rows use fixed seeds. `doc/datasheet.rst` gives the same tables with the
curves.

### bq_downconverter

| row | limit | worst figure | where | from | status |
|---|---|---|---|---|---|
| gain | at least 6 dB | 8.91 dB | slow_cold | extracted core | met |
| s11 | at most -9 dB, 8 to 12 GHz | -12.67 dB | slow_cold | extracted core | met |
| lo_isolation | at least 30 dB | 89.7 dB | typical, LO at 12 GHz, sample 1 | extracted core | met |
| supply_current | at most 16 mA | 10.25 mA | typical | extracted core | met |
| vce_max | at most 1.5 V | 1.082 V | slow_cold | extracted core | met |
| offset | at most 8 mV | 2.15 mV | fast_hot, sample 2 | extracted core | met |
| calibration_cycles | at most 10 | 9 | every corner and sample | extracted core | met |
| offset_before_trim | reported | 0.06 to 7.09 mV | 18 samples | extracted core | reported |
| function_typical | at least 6 dB | 10.34 dB | typical | extracted core | met |
| function | at least 6 dB | 8.93 dB | slow_cold | extracted core | met |
| startup | at least 0.5 mA | 0.826 mA | slow_cold, 1 us ramp | extracted core | met |
| bias_stability | at most 1000 ns | 128 ns | slow_cold | extracted core | met |
| iip3 | at least -8 dBm | -2.04 dBm | slow_cold | model | met |
| model_agreement | at most 0.5 dB | 0.047 dB | slow_cold | model and extracted core | met |
| sar_bench | 0 failures | 0 of 300 calibrations and 32 of the pair | one run | logic and model | met |
| sar_reset | 0 unknown outputs | 0, the SAR and the pair | one run | logic and model | met |
| sar_setup_slack | at least 0 ns | 3.49 ns | slow Liberty corner, 5% derate | routed SAR | met |
| sar_hold_slack | at least 0 ns | 0.139 ns | fast Liberty corner, 5% derate | routed SAR | met |
| sar_violations | 0 | 0 | one run | routed SAR | met |
| nf_dsb (stretch) | at most 14 dB | 6.51 dB, an estimate from .noise with the LO frozen | fast_hot | extracted core | met |
| iip3_stretch (stretch) | at least -4 dBm | -2.04 dBm | slow_cold | model | met |

`signoff/buckle_quad.toml` adds four rows of its own for cases found in review.

| row | limit | worst figure | where | from | status |
|---|---|---|---|---|---|
| offset_signed | -8 to 8 mV | -0.76 to 2.15 mV | fast_hot | extracted core | met |
| chain_offset | at most 8 mV | 0.66 mV | fast_hot | extracted core | met |
| chain_cycles | at most 10 | 9, and 8 at fast_hot | every corner | extracted core | met |
| sink_margin | at least 0.1 V | 0.180 V | slow_cold | extracted core | met |

The chain releases `rst` on a rising clock edge, and the reset synchronizer takes that
edge at fast_hot, so the count there is one lower (`doc/sar.rst`). The model's iip3 fell
from +0.09 to -2.04 dBm at slow_cold when its input stage was fitted over the whole
drive, and now lies within 1 dB of the transistor two-tone at every level
(`doc/records.rst`).

`signoff/bq_core.toml` signs off the drawn core alone: DRC and LVS passed, and its rows
were met at every corner on the extracted layout.

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| core_rin | 55 to 60 ohm | 55.8 to 59.9 ohm | fast_hot, slow_cold | met |
| core_node | at most 80 fF | 66.7 fF | fast_hot | met |
| core_pairs | at most 2 fF | 1.06 fF (loadp, loadn) | typical | met |

### bq_iq_downconverter

`signoff/bq_iq.toml` repeats the corners of the locked limits and keeps the
specification's limit on every row that has a counterpart there. Image rejection and
quadrature error have limits of the project's own. Every figure is from the schematic.

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| iq_gain | at least 6 dB, lesser path | 7.46 dB | slow_cold, sample 1 | met |
| iq_irr | at least 30 dB | 34.39 dB | slow_cold, sample 1 | met |
| iq_offset | at most 8 mV, after done at 1 GHz | 1.66 mV | typical, sample 1 | met |
| iq_operating_offset | at most 8 mV, at 9.9 GHz | 1.78 mV | typical, sample 1 | met |
| iq_cycles | at most 10 | 9 | fast_hot, sample 1 | met |
| iq_supply | at most 16 mA | 15.20 mA | typical, sample 2 | met |
| iq_vce_max | at most 1.5 V | 1.082 V | typical, sample 1 | met |
| iq_quadrature | at most 1 degree, 8 to 12 GHz | 0.452 degrees | typical | met |
| iq_s11 | at most -9 dB, 8 to 12 GHz | -12.88 dB | slow_cold | met |

Q lags I by 90 degrees for the wanted upper sideband. The 20-sample mismatch record at
typical, outside CI, finds two cases that the rows' two samples do not: the image
rejection falls below 30 dB in 4 of 20 samples (worst 27.43 dB) and the supply current
exceeds 16 mA in 5 (up to 17.42 mA). Both are open in `signoff/pending` and in the
design review (R31, R32).

All five planted faults were caught: `tests/faults/coupling_cap_digit.patch` by s11
(-1.56 dB), `tests/faults/lo_coupling_cap_digit.patch` by model_agreement (8.42 dB at
fast_hot), `tests/faults/sar_keep_polarity.patch` by sar_bench (364 failures),
`tests/faults/degeneration_strap.patch` by the core's LVS, and
`tests/faults/polyphase_wrong_phase.patch` by iq_quadrature (4.18 degrees at typical).
The records too long for CI are in `doc/records.rst`.

### Run time

The whole `.ci/run` took 24 min 2 s of wall time on 8 cores, against an aim of 30
minutes, and about 150 core-minutes, against a budget of 180 with the IQ configuration
at 50. `make check` ran the three configurations one after the other while `make` ran
beside them. The core-minutes below are printed by `make check` (`make minutes`) from
each run folder's first and last file.

| configuration or command | wall time | bench | runs | core-minutes | longest run, minutes |
|---|---|---|---|---|---|
| `signoff/bq_core.toml` | under 1 min | DRC, LVS, extraction, core, layout fault | 7 | 0.3 | 0.1 |
| `signoff/buckle_quad.toml` | about 18 min | calibration | 18 | 41.6 | 2.9 |
| | | lo_leakage | 27 | 16.2 | 0.8 |
| | | model, with the model fault's reruns | 6 | 15.3 | 2.9 |
| | | chain | 3 | 12.6 | 4.7 |
| | | conversion | 3 | 9.2 | 3.2 |
| | | faults (s11, sar_bench) | 3 | 6.0 | 4.9 |
| | | noise | 3 | 5.0 | 1.8 |
| | | sar_bench, sar_flow | 3 | 2.9 | 1.1 |
| | | startup, bias_loop, sink_margin, input_match | 18 | 2.4 | 0.3 |
| `signoff/bq_iq.toml` | about 6 min | iq_chain | 6 | 30.9 | 5.7 |
| | | iq_quadrature, iq_match, polyphase fault | 10 | 0.8 | 0.1 |
| `make` on its own clone | beside `make check` | chain at typical | 1 | 5.8 | 5.8 |
| total | 24 min 2 s | | | 149.6 | |

Calibration took 41.6 core-minutes over its 18 runs, 2.3 minutes a run on average and
2.9 at most, where the whole run of commit f7f5ed0 on this machine had runs of up to 4.5
minutes. Each run now holds ngspice's trtol at 2 under the SAR's bridges instead of the 1
that XSPICE forces, starts at a 100 ps step and releases `rst` 4 ns ahead of a clock
edge, which took 27% off the Newton iterations of two fast_hot samples
(`doc/design_notes.rst`). A second whole `.ci/run`
on a clean clone of commit 8db1c98, which differs from 35d48c2 in documents, the plot
script and the line of `.ci/run` that prints the chain's rows, also ended `SIGNOFF PASS`
on all three configurations, in 26 min 30 s with 156.0 core-minutes in the three
configurations (39.2 in the IQ configuration, iq_chain's longest run 7.1 minutes) and
5.8 in the chain of `make`. The whole run was not
made on a 2-core machine. At 150 to 162 core-minutes it would take about 75 to 81 minutes
there plus the serial parts, inside CI's 120 minutes, and its longest runs (under
8 minutes) do not bind.

## Ports of bq_downconverter

| port | direction | description |
|---|---|---|
| `rf` | in | delta port, 50 ohm, 8 to 12 GHz |
| `lop`, `lon` | in | LO, AC-coupled, 100 ohm differential on-chip termination, 0 dBm available |
| `ifp`, `ifn` | out | IF, drives 100 ohm differential at 100 MHz |
| `trim0` to `trim5` | in | DAC code from the SAR, logic levels; a higher code lowers `ifp` - `ifn` by about 1 mV a step |
| `cmp_clk` | in | comparator clock from the SAR, logic levels, evaluates while high |
| `cmp` | out | comparator decision, logic level, 1 when `ifp` is above `ifn`, held by the SR latch |
| `vdd` | supply | analog rail, 2.5 V ±5% |
| `vlogic` | supply | logic rail, 1.2 V ±5% |
| `gnd` | supply | common ground |

The SAR (`rtl/bq_sar.sv`) takes `clk` at 20 MHz, `rst` (active high) and `cmp`, and
drives `trim[5:0]`, `cmp_clk` and `done`. `rst` is asserted asynchronously and its release
passes a two-flop synchronizer, so calibration starts at the third rising clock edge
after `rst` falls and sets `done` at the ninth (`doc/sar.rst`).

`rst` must be held asserted until the circuit it calibrates has settled: at least 1 us
after `vdd` has reached its final value, and at least 100 ns after the LO is applied at
its operating drive. A code decided on a rising supply or a moving PTAT loop stays in
force until the next reset. The `chain` testbench ramps `vdd` over 1 us and releases
`rst` exactly at that minimum.

## Ports of bq_iq_downconverter

| port | direction | description |
|---|---|---|
| `rf` | in | delta port, 50 ohm, 8 to 12 GHz |
| `lop`, `lon` | in | LO, AC-coupled, 100 ohm differential on-chip termination, 0 dBm available |
| `ifip`, `ifin` | out | I path IF, drives 100 ohm differential at 100 MHz |
| `ifqp`, `ifqn` | out | Q path IF, drives 100 ohm differential at 100 MHz, 90 degrees behind I for RF above the LO |
| `trimi0` to `trimi5`, `trimq0` to `trimq5` | in | each path's DAC code from its SAR, logic levels; a higher code lowers that path's IF offset by about 1 mV a step |
| `cmpi_clk`, `cmpq_clk` | in | each path's comparator clock, logic levels, evaluates while high |
| `cmpi`, `cmpq` | out | each path's comparator decision, logic level, 1 when its positive output is above its negative |
| `vdd` | supply | analog rail, 2.5 V ±5% |
| `vlogic` | supply | logic rail, 1.2 V ±5% |
| `gnd` | supply | common ground |

The SAR pair (`rtl/bq_iq_sar.sv`) takes `clk`, `rst`, `cmpi` and `cmpq` and drives
`trimi[5:0]`, `trimq[5:0]`, `cmpi_clk`, `cmpq_clk` and `done`, which rises once both
paths are done. Its reset and its timing are those of `bq_sar`.

## Commands

| command | what it does |
|---|---|
| `make` | builds the generated files, the SAR images and the drawn core's GDS, then runs the whole single converter at typical (`signoff sim signoff/buckle_quad.toml chain --corner typical`) and prints its figures |
| `make iq` | runs the whole IQ pair at typical with its two mismatch samples (`signoff sim signoff/bq_iq.toml iq_chain --corner typical`) and prints its figures |
| `make layout` | runs `layout/bq_core.tcl` in Magic and writes `build/layout/bq_core.gds` |
| `make check` | everything CI runs: the tcltest suites, the Icarus compile of the SAR and of the SAR pair, the layout, `signoff run` on `signoff/bq_core.toml`, `signoff/buckle_quad.toml` and `signoff/bq_iq.toml`, a print of `signoff/pending`, and each bench's core-minutes (`make minutes`) |
| `make blocks` | the block testbenches at the corners that bind them, outside CI |
| `make crossings` | each block's shortest testbench at the crossings of the supply, process and passive corners, outside CI (`doc/crossings.rst`) |
| `make layout_png` | the picture of the drawn core in `doc/`, from its GDS |
| `make model_corners` | the `model` testbench at each corner, copying the fitted parameter sets into `model/corners/` |
| `make sar_bench`, `make sar_flow` | the SAR's Icarus testbenches, and the SAR through the stock OpenROAD flow |
| `make records`, `make model_records`, `make iq_records` | the long records outside CI, on the transistors, on the model and on the IQ pair, as tables in `doc/records/` (`doc/records.rst`), all through `tools/records.tcl` |
| `make plots` | the datasheet's curves in `doc/`, drawn by gnuplot from the record tables |

`.ci/run` installs the system packages it uses, runs `make check`, and runs `make` on a
clone of its own beside it, failing if either fails.

## Tools

ngspice 45 with its XSPICE code models and d_cosim, Icarus Verilog 13 (with ngspice's
ivlng bridge, and for the model), tclsh 8.6 with tcltest and tcllib, GNU make, Magic 8.3
for the layout, Netgen and KLayout as `signoff` calls them, KLayout's Python module for
the layout picture, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` and Yosys for
the SAR's flow, gnuplot (Debian's gnuplot-nox, outside CI) for the plots, the IHP SG13G2
PDK under `$PDK_ROOT` (`ihp-sg13g2`, with its compiled OSDI models, its Magic device
generators, `sg13g2_pr` and `sg13g2_stdcell`), and `signoff`, the project's sign-off
command. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF
OPEN` means that every open item is listed in `signoff/pending`.

## Folders

| folder | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block, and the generated coupler model |
| `layout/` | the Magic script that draws `bq_core` |
| `rtl/` | the SAR and the SAR pair of the IQ variant in SystemVerilog |
| `model/` | the real-number model of `bq_downconverter`, and `corners/` with its generated parameter set for each corner |
| `flow/` | the SAR's configuration, constraints and script for the stock OpenROAD flow |
| `benches/` | ngspice testbenches of both variants, the co-simulation fragments of the SAR and the SAR pair, the command testbenches of the core, the model and the SAR, `model/` with the model's block decks, `sar/` with the Icarus testbenches of the SAR and the pair, `records/` with the Monte Carlo testbench of the model, and `post/` with the Tcl measurement scripts |
| `tools/` | the coupler generator, the HBT probe generator, the waveform measurement library, the extracted-capacitance reader, the crossing deck writer, the model fit and two-tone scripts, the record library and the plot script, the core-minutes reader and the layout picture script |
| `tests/` | tcltest suites, `cases/` with the inputs they use, `faults/` with the planted faults |
| `signoff/` | the sign-off configurations of the single converter, of the drawn core and of the IQ pair, the copy of the locked limits, and the pending list |
| `doc/` | the datasheet of both variants, the design review table, the design notes, the model, the SAR, the layout, the comparator, the LO polyphase, the crossing runs and the records with their plots |
