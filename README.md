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

RESULTS_TABLE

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
| `make check` | everything CI runs: the tcltest suites, the Icarus compile of the SAR, `signoff run signoff/buckle_quad.toml`, and a print of `signoff/pending` |
| `make blocks` | the block testbenches at the corners that bind them, outside CI |

`.ci/run` installs the system packages it uses and calls `make check`.

## Tools

ngspice 45 with its XSPICE code models and d_cosim, Icarus Verilog 13 (with ngspice's
ivlng bridge), tclsh 8.6 with tcltest, GNU make, the IHP SG13G2 PDK under `$PDK_ROOT`
(`ihp-sg13g2`, with its compiled OSDI models and `sg13g2_stdcell`), and `signoff`, the
project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is
signed off. `SIGNOFF OPEN` means that every open item is listed in `signoff/pending`.

## Folders

| folder | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block, and the generated coupler model |
| `rtl/` | the SAR in SystemVerilog |
| `benches/` | ngspice testbenches, the SAR co-simulation fragment, and `post/` with the Tcl measurement scripts |
| `tools/` | the coupler generator, the HBT probe generator and the waveform measurement library |
| `tests/` | tcltest suites, `cases/` with the inputs they use, `faults/` with the planted faults |
| `signoff/` | the sign-off configuration, the copy of the locked limits, and the pending list |
| `doc/` | the design review table and the design notes |
