# buckle-quad

buckle-quad is a self-calibrating 8 to 12 GHz Gilbert down-converter IP for the receive
chain of an IHP SG13G2 radio chip. The RF signal enters the delta port of a
lumped-distributed phase-inverter rat-race coupler, whose two antiphase outputs drive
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

## Results

Figures are from the whole `signoff run signoff/buckle_quad.toml` that `.ci/run` made on a
clean clone on 2026-12-23, which ended in `SIGNOFF OPEN`. Every figure comes from the
schematic with estimated wire loads, since no block is drawn yet. The whole `.ci/run`
took 12 min 21 s of wall time on 8 cores (79 core-minutes), against a target of 30
minutes. Mismatch rows use fixed seeds.

| row | limit | worst figure | where | from | status |
|---|---|---|---|---|---|
| gain | at least 6 dB | 8.49 dB | slow_cold | schematic | met |
| s11 | at most -9 dB, 8 to 12 GHz | -12.36 dB (at 12 GHz) | slow_cold | schematic | met |
| lo_isolation | at least 30 dB | 95.2 dB | slow_cold, LO at 12 GHz, sample 1 | schematic | met |
| supply_current | at most 16 mA | 10.24 mA | typical | schematic | met |
| vce_max | at most 1.5 V | 1.218 V | slow_cold | schematic | met |
| offset | at most 8 mV | 2.43 mV | fast_hot, sample 1 | schematic | met |
| calibration_cycles | at most 10 | 7 | every corner and sample | schematic | met |
| offset_before_trim | reported | 0.03 to 4.89 mV | 18 samples | schematic | reported |
| function_typical | at least 6 dB | 9.50 dB | typical | schematic | met |
| function | at least 6 dB | 8.51 dB | slow_cold | schematic | met |
| startup | at least 0.5 mA | 0.862 mA | slow_cold, 1 us ramp | schematic | met |
| bias_stability | at most 1000 ns | 113 ns | slow_cold | schematic | met |
| iip3 | at least -8 dBm | not measured | | model | pending (model not built) |
| model_agreement | at most 0.5 dB | not measured | | model | pending (model not built) |
| sar_bench, sar_reset | 0 failures, 0 unknown outputs | not measured | | logic | pending (SAR bench not built) |
| sar_setup_slack, sar_hold_slack, sar_violations | at least 0 ns, 0 violations | not measured | | logic | pending (SAR flow not built) |
| nf_dsb (stretch) | at most 14 dB | 8.01 dB, an estimate from .noise with the LO frozen | fast_hot | schematic | met |
| iip3_stretch (stretch) | at least -4 dBm | not measured | | model | pending (model not built) |

The configuration adds three rows of its own for cases found in review.

| row | limit | worst figure | where | from | status |
|---|---|---|---|---|---|
| offset_signed | -8 to 8 mV | -1.50 to 2.43 mV | fast_hot | schematic | met |
| chain_offset | at most 8 mV | 0.62 mV | fast_hot | schematic | met |
| chain_cycles | at most 10 | 7 | every corner | schematic | met |

The one planted fault (`tests/faults/coupling_cap_digit.patch`) was caught by the s11
row, at -1.55 dB worst. The layout, the model, the SAR's own bench and flow, the other
planted faults, the two-tone record and the datasheet are not built yet and stand in
`signoff/pending`.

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
drives `trim[5:0]`, `cmp_clk` and `done`. Calibration starts at the first rising clock
edge after `rst` falls and sets `done` at the seventh.

`rst` must be held asserted until the circuit it calibrates has settled: at least 1 us
after `vdd` has reached its final value, and at least 100 ns after the LO is applied at
its operating drive. A code decided on a rising supply or a moving PTAT loop stays in
force until the next reset. The `chain` testbench ramps `vdd` over 1 us and releases
`rst` exactly at that minimum.

## Commands

| command | what it does |
|---|---|
| `make` | builds the generated files and the SAR's Icarus image, then runs the whole circuit at typical (`signoff sim signoff/buckle_quad.toml chain --corner typical`) and prints its figures |
| `make layout` | runs `layout/bq_core.tcl` in Magic and writes `build/layout/bq_core.gds` |
| `make check` | everything CI runs: the tcltest suites, the Icarus compile of the SAR, the layout, `signoff run` on `signoff/bq_core.toml` and on `signoff/buckle_quad.toml`, and a print of `signoff/pending` |
| `make blocks` | the block testbenches at the corners that bind them, outside CI |
| `make crossings` | each block's shortest testbench at the crossings of the supply, process and passive corners, outside CI (`doc/crossings.rst`) |
| `make layout_png` | the picture of the drawn core in `doc/`, from its GDS |

`.ci/run` installs the system packages it uses and calls `make check`.

## Tools

ngspice 45 with its XSPICE code models and d_cosim, Icarus Verilog 13 (with ngspice's
ivlng bridge), tclsh 8.6 with tcltest and tcllib, GNU make, Magic 8.3 for the layout,
Netgen and KLayout as `signoff` calls them, KLayout's Python module for the layout
picture, the IHP SG13G2 PDK under `$PDK_ROOT` (`ihp-sg13g2`, with its compiled OSDI
models, its Magic device generators, `sg13g2_pr` and `sg13g2_stdcell`), and `signoff`,
the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is
signed off. `SIGNOFF OPEN` means that every open item is listed in `signoff/pending`.

## Folders

| folder | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block, and the generated coupler model |
| `layout/` | the Magic script that draws `bq_core` |
| `rtl/` | the SAR in SystemVerilog |
| `benches/` | ngspice testbenches, the SAR co-simulation fragment, the core's command bench, and `post/` with the Tcl measurement scripts |
| `tools/` | the coupler generator, the HBT probe generator, the waveform measurement library, the extracted-capacitance reader, the crossing deck writer and the layout picture script |
| `tests/` | tcltest suites, `cases/` with the inputs they use, `faults/` with the planted faults |
| `signoff/` | the sign-off configurations of the whole circuit and of the drawn core, the copy of the locked limits, and the pending list |
| `doc/` | the design review table, the design notes, the layout, the comparator and the crossing runs |
