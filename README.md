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
coupler and the bias of the single converter. Each side of its input has two CB units,
one for the I quad and one for the Q quad, and each unit has its own coupling capacitor
from the coupler, so that no DC path joins two units: a unit is two npn13G2 instances,
each with its own degeneration strip and its own sink, so that the kit's area mismatch
of each instance averages and sets the split between the paths as little as it can. A
three-stage RC polyphase feeds the two quads in quadrature from the LO port through an
LO amplifier a quad, which restores the drive that the polyphase costs, and each path
has its own loads, DAC, followers at 2.2 mA a side with an active pull-down, comparator,
level shifters and SAR. The chip combines the two IF outputs with a 90 degree combiner for the upper
sideband (RF above the LO), for which Q lags I by 90 degrees.

```
                                            bq_iq_core                                 bq_iq_buffer
 rf ─▶ bq_coupler ─┬─ Cc ─▶ I unit (2 × CB, RE, sink) ─▶ I quad ─▶ I loads, I DAC ─▶ followers ─▶ ifip, ifin
     (each side)   └─ Cc ─▶ Q unit (2 × CB, RE, sink) ─▶ Q quad ─▶ Q loads, Q DAC ─▶ followers ─▶ ifqp, ifqn
 lop, lon ─ Cl ─▶ termination ─▶ bq_lo_quadrature (3-stage RC polyphase) ─┬─▶ bq_lo_amplifier ─▶ I quad bases
                                                                        └─▶ bq_lo_amplifier ─▶ Q quad bases
        bq_bias: PTAT core of 8 units against 32, reference diode, mirrors, replicas, shared by both paths
        bq_comparator, bq_levelshift ×7 and a bq_sar for each path (rtl/bq_iq_sar.sv), on one clock and one reset
```

## Results

Figures are from the whole `.ci/run` on a clean clone of commit a7f1441 on 2026-12-25,
with an empty HOME, which ran `signoff run` on `signoff/bq_core.toml`,
`signoff/buckle_quad.toml` and `signoff/bq_iq.toml`. The first two ended `SIGNOFF PASS`.
`signoff/bq_iq.toml` ended `SIGNOFF FAIL`, because iq_quadrature, open in
`signoff/pending`, fails without its two planted faults, so that they could catch
nothing; the two faults have stood in `signoff/pending` since. `make`, the README's first
command, passed on a clone of its own beside it (the chain at typical: 10.36 dB,
0.52 mV, 9 cycles). In the column "from", "extracted core" means that
`bq_core` was simulated as its extracted layout (capacitance only) and every other block
as its schematic, which `signoff` reports as "met on the schematic". "Schematic" means
that every block was simulated as its schematic, as for the whole IQ pair, whose core is
not drawn. "Model" means the real-number model fitted at the same corner in the same
run. Mismatch rows use fixed seeds. `doc/datasheet.rst` gives the same tables with the
curves.

### bq_downconverter

| row | limit | worst figure | where | from | status |
|---|---|---|---|---|---|
| gain | at least 6 dB | 8.90 dB | slow_cold | extracted core | met |
| s11 | at most -9 dB, 8 to 12 GHz | -12.67 dB | slow_cold | extracted core | met |
| lo_isolation | at least 30 dB | 103.1 dB | typical, LO at 12 GHz, sample 2 | extracted core | met |
| supply_current | at most 16 mA | 10.60 mA | typical | extracted core | met |
| vce_max | at most 1.5 V, in operation (10 GHz RF, 9.9 GHz LO) | 1.082 V | slow_cold | extracted core | met |
| offset | at most 8 mV | 1.29 mV | fast_hot, sample 4 | extracted core | met |
| calibration_cycles | at most 10 | 9 | every corner and sample | extracted core | met |
| offset_before_trim | reported | 0.29 to 5.78 mV | 18 samples | extracted core | reported |
| function_typical | at least 6 dB | 10.36 dB | typical | extracted core | met |
| function | at least 6 dB | 8.93 dB | slow_cold | extracted core | met |
| startup | at least 0.5 mA | 0.825 mA | slow_cold, 1 us ramp | extracted core | met |
| vce_max_startup | at most 1.5 V, from t = 0 through ramps of 1 and 100 us to operation | 1.203 V | fast_hot, 1 us ramp | extracted core | met |
| bias_stability | at most 1000 ns | 114 ns | slow_cold | extracted core | met |
| iip3 | at least -8 dBm | -2.05 dBm | slow_cold | model | met |
| model_agreement | at most 0.5 dB | 0.047 dB | slow_cold | model and extracted core | met |
| sar_bench | 0 failures | 0 of 300 calibrations and 32 of the pair | one run | logic and model | met |
| sar_reset | 0 unknown outputs | 0, the SAR and the pair | one run | logic and model | met |
| sar_setup_slack | at least 0 ns | 3.49 ns | slow Liberty corner, 5% derate | routed SAR | met |
| sar_hold_slack | at least 0 ns | 0.139 ns | fast Liberty corner, 5% derate | routed SAR | met |
| sar_violations | 0 | 0 | one run | routed SAR | met |
| nf_dsb (stretch) | at most 14 dB | 6.51 dB, an estimate from .noise with the LO frozen | fast_hot | extracted core | met |
| iip3_stretch (stretch) | at least -4 dBm | -2.05 dBm | slow_cold | model | met |

`signoff/buckle_quad.toml` adds four rows of its own for cases found in review.

| row | limit | worst figure | where | from | status |
|---|---|---|---|---|---|
| offset_signed | -8 to 8 mV | -0.73 to 1.29 mV | fast_hot | extracted core | met |
| chain_offset | at most 8 mV | 0.66 mV | fast_hot | extracted core | met |
| chain_cycles | at most 10 | 9, and 8 at fast_hot | every corner | extracted core | met |
| sink_margin | at least 0.1 V | 0.180 V | slow_cold | extracted core | met |

The chain releases `rst` on a rising clock edge, and the reset synchronizer takes that
edge at fast_hot, so the count there is one lower (`doc/sar.rst`). The model's iip3 fell
from +0.09 to -2.04 dBm at slow_cold when its input stage was fitted over the whole
drive, and now lies within 1 dB of the transistor two-tone at every level
(`doc/records.rst`). The shared bias gained its PTAT core of eight units against 32 and
a reference of four fingers at 200 uA for the IQ pair's matching, which raised the single
converter's supply from 10.25 to 10.60 mA at typical; the other figures above are this
run's, with mismatch samples drawn on the new bias.

vce_max_startup reads every npn13G2 from t = 0 through a supply ramp of 1 or 100 us,
with every node at zero, to operation; vce_max reads them in operation. The bias holds
locm at vdd until the PTAT core's current comes up (commit c8e759e), so the quad's bases
lift its emitters while its collectors follow vdd. Without the hold the quad read 1.76
to 1.86 V through a 1 us ramp (commit 7e5aa17). The hold leaves the operating point as it
was and moves the mismatch draws, so the rows with samples above read other samples
than the earlier runs'. Outside CI, `make startup_crossings` ran the start-up and a power
cycle (down in 1 us, off for 10 us, back in 1 us) at the crossings, where every npn13G2
stayed at or below 1.26 V (`doc/crossings.rst`).

`signoff/bq_core.toml` signs off the drawn core alone: DRC and LVS passed, and its rows
were met at every corner on the extracted layout.

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| core_rin | 55 to 60 ohm | 55.7 to 59.9 ohm | fast_hot, slow_cold | met |
| core_node | at most 80 fF | 66.6 fF | fast_hot | met |
| core_pairs | at most 2 fF | 1.06 fF (loadp, loadn) | typical | met |

### bq_iq_downconverter

`signoff/bq_iq.toml` repeats the corners of the locked limits and keeps the
specification's limit on every row that has a counterpart there. Image rejection,
quadrature error and path balance have limits of the project's own. Every figure in the
table below is from the schematic, in the whole `.ci/run` of commit a7f1441 named above,
whose run time is given under the run-time table. That commit's locm hold in the shared
bias left the operating point as it was but moved the mismatch draws of every device
after it in the netlist, so the rows with samples read other samples than the earlier
runs' (0297421: image rejection 45.97 dB, quadrature error 0.888 degrees). Every row is read against the wanted upper sideband, for which Q lags I
by 90 degrees at the IF (Q leads I at the quad bases), so a pair with I and Q crossed
reads a phase error near 180 degrees and fails.

| row | limit | worst figure | where | runs | status |
|---|---|---|---|---|---|
| iq_gain | at least 6 dB, lesser path | 9.09 dB | slow_cold, sample 1 | `iq_chain`, 3 corners × 2 samples | met |
| iq_irr | at least 30 dB | 36.52 dB | slow_cold, sample 1 | same runs | met |
| iq_offset | at most 8 mV, after done at 1 GHz | 1.26 mV | typical, sample 2 | same runs | met |
| iq_operating_offset | at most 8 mV, at 9.9 GHz | 3.58 mV | fast_hot, sample 2 | same runs | met |
| iq_cycles | at most 10 | 9 | slow_cold, sample 1 | same runs | met |
| iq_vce_max | at most 1.5 V, in operation, 9.9 GHz LO and 10 GHz RF | 1.152 V | fast_hot, sample 2 | same runs | met |
| iq_vce_max_startup | at most 1.5 V, from t = 0 through ramps of 1 and 100 us to operation | 1.251 V | fast_hot, 1 us ramp | `iq_startup`, 3 corners × 2 ramps | met |
| iq_supply | at most 16 mA | 15.49 mA (14.47 to 15.49) | typical, sample 8 | `iq_supply`, typical × 10 samples | met |
| iq_supply_nominal | at most 16 mA | 14.75 mA | typical, no mismatch | `iq_supply` | met |
| iq_quadrature | at most 1 degree, 7.9 to 12 GHz, through the LO amplifiers | 1.116 degrees | slow_cold, sample 9 | `iq_quadrature`, 3 corners × 10 samples | unmet, in `signoff/pending` |
| iq_balance | at most 0.4 dB, 8 to 12 GHz | 0.308 dB | slow_cold, sample 10 | `iq_balance`, 3 corners × 10 samples | met |
| iq_balance_phase | at most 1 degree, 8 to 12 GHz | 0.539 degrees | slow_cold, sample 2 | same runs | met |
| iq_s11 | at most -9 dB, 8 to 12 GHz | -11.90 dB | slow_cold, sample 8 | `iq_match`, 3 corners × 10 samples | met |
| iq_lo_isolation | at least 30 dB, LO at 8, 10 and 12 GHz | 98.18 dB | typical, 12 GHz, sample 2 | `iq_lo_isolation`, 3 corners × 3 LO × 2 samples | met |
| iq_nf_dsb (stretch) | at most 14 dB, estimate from .noise with the LO frozen | 9.20 dB | fast_hot | `iq_noise`, 3 corners | met |

iq_quadrature is unmet on the draws of commit c8e759e and later: 1.116 degrees at
slow_cold (2 of 10 samples above 1 degree) and 1.020 at typical, and the same samples
bring the least image rejection down to 36.52 dB. The nominal error did not move, and
the cells before the hold read up to 2.84 degrees over 30 samples of the same seeds at
slow_cold, with 4 or 5 of 30 above 1 degree at every corner
(`doc/records/iq_quadrature_30.txt`), so the LO amplifiers' spread misses the limit in
about one sample in seven, which CI's first draws did not show. The row stands in
`signoff/pending`, with the two polyphase faults that it judges, which catch nothing
while the row fails without them, so `signoff/bq_iq.toml` ends `SIGNOFF OPEN` until the
row is mended.

The two paths are matched by design: each CB unit is DC-isolated with its own coupling
capacitor and sinks, and is two instances with their own 98 ohm strips; the PTAT core is
eight units against 32; the polyphase's last stage is sized against the quad bases'
mismatch (`doc/design_notes.rst`, Matching of the two paths). The contributors to each
spread are in `doc/records/contributors_balance.txt`, `contributors_quadrature.txt` and
`contributors_supply.txt`. Outside CI, the 20-sample chain records at each corner
(`make record_iq_mismatch`, `doc/records/iq_mismatch.txt`, schematic, 2026-12-24) ran on
the pull-down with its gates at `nbias` (commit be28aae): fast_hot samples 13 and 14 did
not finish and sample 16 read 14.5 mV of offset in operation, because that version
delayed the bias at start-up. The local sink reference of commit 0297421 fixes the start-up;
the 58 samples that ran read image rejection of at least 37.44 dB. Run again at fast_hot
on the final followers (`doc/records/iq_mismatch_fast_hot.txt`), 19 of 20 samples finished
with at least 38.70 dB and at most 5.05 mV in operation, and sample 6 stopped with a time
step too small at a follower, cause not found; typical and slow_cold were not run again.
Both are open in `signoff/pending` (iq_records).
With seeds other than CI's, the quadrature error read up to 0.94 degrees at typical
(`doc/lo_quadrature.rst`). With the LO amplifiers the lesser path's gain falls 0.29 dB
from 0 to -6 dBm of LO at slow_cold and 0.42 dB at typical, where the first IQ pair lost
2.50 and 2.95 dB, and the input 1 dB compression point is -11.21 dBm at typical and
-13.19 dBm at slow_cold, against the first IQ pair's -12.59 and -14.06 dBm
(`doc/records/iq_lo_slow_cold.txt`, `doc/records/iq_lo.txt`,
`doc/records/iq_compression.txt`, schematic, cells of commit 8b6957e). The amplifier
pair's own area mismatch now sets most of the quadrature spread, 0.89 degree at worst on
CI's samples at slow_cold (`doc/design_notes.rst`, LO amplifiers).

Five of the seven planted faults were caught in the run of a7f1441:
`tests/faults/coupling_cap_digit.patch` by s11 (-1.56 dB),
`tests/faults/lo_coupling_cap_digit.patch` by model_agreement (8.45 dB at fast_hot),
`tests/faults/sar_keep_polarity.patch` by sar_bench (364 failures) and
`tests/faults/degeneration_strap.patch` by the core's LVS. The two polyphase faults,
`tests/faults/polyphase_wrong_phase.patch` and
`tests/faults/polyphase_crossed_outputs.patch` (which crosses `loqp` and `loqn` at the
polyphase's outputs), could not be judged there, because iq_quadrature fails without
them; both stand in `signoff/pending`. In the run of 0297421 iq_quadrature caught them
at 2.42 degrees at slow_cold (11 of its 30 samples above 1 degree, where the first
polyphase read 4.18 degrees) and at 179.7 to 180 degrees in all 30 samples. The
records too long for CI are in `doc/records.rst`.

### Run time

The whole `.ci/run` of commit a7f1441 took 36 min 16 s of wall time on 8 cores, against
an aim of 30 minutes, with 221.8 CPU minutes by `time`, and nothing else ran beside it.
`make check` ran the three configurations one after the other while `make` ran beside
them. The core-minutes below are printed by `make check` (`make minutes`) from each run
folder's first and last file, and add up to 234.3 in the three configurations, against
a budget of 180. The IQ configuration took 98.5 against its budget of 65. Both misses
stand in `signoff/pending` (iq_run_time). The wall time of each configuration is the sum
of its check times as `signoff run` printed them.

| configuration or command | wall time | bench | runs | core-minutes | longest run, minutes |
|---|---|---|---|---|---|
| `signoff/bq_core.toml` | under 1 min | DRC, LVS, extraction, core, layout fault | 7 | 0.3 | 0.1 |
| `signoff/buckle_quad.toml` | 22.1 min | calibration | 18 | 55.4 | 3.4 |
| | | model, with the model fault's reruns | 6 | 20.4 | 3.5 |
| | | chain | 3 | 16.4 | 6.1 |
| | | lo_leakage | 27 | 14.7 | 0.6 |
| | | conversion | 3 | 8.4 | 3.0 |
| | | faults (s11, model_agreement, sar_bench) | 3 | 8.1 | 6.7 |
| | | noise | 3 | 5.1 | 1.9 |
| | | startup | 6 | 2.9 | 0.6 |
| | | sar_bench, sar_flow | 3 | 3.3 | 1.3 |
| | | bias_loop, input_match, sink_margin | 12 | 0.9 | 0.2 |
| `signoff/bq_iq.toml` | 13.8 min | iq_chain | 6 | 58.6 | 12.1 |
| | | iq_quadrature, with the two polyphase faults' 60 reruns | 90 | 18.7 | 0.3 |
| | | iq_match | 30 | 5.0 | 0.2 |
| | | iq_startup | 6 | 4.9 | 0.9 |
| | | faults (polyphase_wrong_phase, polyphase_crossed_outputs) | 2 | 3.3 | 1.7 |
| | | iq_balance | 30 | 3.1 | 0.2 |
| | | iq_lo_isolation | 18 | 2.4 | 0.2 |
| | | iq_supply | 11 | 1.5 | 0.2 |
| | | iq_noise | 3 | 1.1 | 0.4 |
| `make` on its own clone | beside `make check` | chain at typical | 1 | not read | |
| total | 36 min 16 s | | | 234.3 in the configurations | |

`iq_startup` was timed at each corner before it joined (commit fc03789, beside other
runs): 1.6 to 1.7 core-minutes a corner for its two ramps, and `startup` with the probes
of every npn13G2 took 0.9 to 1.0 a corner. Most of the rise over the earlier whole runs
is the IQ chain with the LO amplifiers. The run of commit 0297421 read 227.9
core-minutes in all and 91.3 in the IQ configuration, and the runs of a3febca, cce261d
and d9e6cfd, before the LO amplifiers, read 163.1, 169.2 and 188.1 in all (54.0, 57.6 and
58.5 in the IQ configuration), so the run-folder figure also moves by about a tenth with
the machine's load. The whole run was not made on a 2-core machine. At about 240
core-minutes with the chain of `make` it would take about 120 minutes there plus the
serial parts, so it would reach or pass CI's 120 minutes; the longest run (12.1 minutes)
does not bind.

## Ports of bq_downconverter

| port | direction | description |
|---|---|---|
| `rf` | in | delta port, 50 ohm, 8 to 12 GHz |
| `lop`, `lon` | in | LO, AC-coupled, 100 ohm differential on-chip termination, 0 dBm available |
| `ifp`, `ifn` | out | IF, DC-coupled emitter followers at 1.12 to 1.24 V DC over the three corners (`startup`, commit fc03789); drives a 100 ohm load at 100 MHz connected between `ifp` and `ifn`, floating or AC-coupled; a load with a DC path to ground is not supported |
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
| `ifip`, `ifin` | out | I path IF, DC-coupled emitter followers at 1.13 to 1.25 V DC over the three corners (`iq_startup`, commit fc03789); drives a 100 ohm load at 100 MHz connected between `ifip` and `ifin`, floating or AC-coupled; a load with a DC path to ground is not supported |
| `ifqp`, `ifqn` | out | Q path IF, as `ifip` and `ifin`, with its 100 ohm load between `ifqp` and `ifqn`; the wanted sideband is the upper one (RF above the LO), for which Q is 90 degrees behind I, and every IQ row is read against that relation |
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
| `make startup_crossings` | `startup` and `iq_startup` at the crossings, and the power cycles `power_cycle` and `iq_power_cycle` at the corners and crossings, outside CI (`doc/crossings.rst`) |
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
