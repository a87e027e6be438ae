# SELDRO

SELDRO is a self-calibrating five-phase ring clock for the column ADCs of a
CMOS image sensor. A five-stage ring of negative-skewed-delay cells runs at
1.0 GHz, and its five buffered outputs give ten edges, five rising and five
falling, spaced 100 ps apart, from which the column single-slope ADCs
interpolate a fine time code. The ring is current starved through a cascode
mirror from a 5-bit PMOS current DAC, and a binary search in logic picks the
DAC code at start-up by counting the ring, divided by four, against a 50 MHz
reference. It is a hard block on SKY130 (sky130_fd_pr devices,
sky130_fd_sc_hd for the logic) at 1.8 V (1.62 V to 1.98 V), from -40 C to
85 C.

```
 iref ──► current_dac ──idac──► starve_mirror ──vbn,vbp──► nsd_ring ──r0..r4──► phase_buffer x5 ──┬──► ph0..ph4 (20 fF each)
            │  ▲ code[4:0], pd               ▲ pd                  ▲ pd, pd_b         ▲ vdcc          │
            │  │                             │                     │                  │               │ ph0..ph4
            └──┼── reference line (1 uA) ───────────────────────────────────────► duty_loop ◄─────────┤
               │                                                                                      │ ph0
 ref_clk ──► seldro_cal (SystemVerilog, sky130_fd_sc_hd) ◄──────── div4 ◄──────── tspc_div4 ◄─────────┘
 rst_n, pd, load, trim[4:0] ──► seldro_cal ──► lock, code[4:0]
```

The duty loop sums the five phases through equal poly resistors, compares
their mean with half the supply, and integrates the difference onto a MIM
capacitor as `vdcc`, which sets a PMOS header in each buffer's first
inverter. It holds the phases' mean duty cycle at one half over process,
supply and temperature, so that the ten edges alternate neither long nor
short. In power-down it holds the summed node at the reference and `vdcc`
just below its working level.

In each skewed stage the NMOS switch is driven from the previous output,
r(k-1), and the PMOS switch from r(k+2), the output two stages earlier, so
the output pre-charges before its NMOS switch lets go. The header current is
held at 0.58 of the footer current: low enough that the ring has no second
stable mode (one appears near 0.69), and high enough that the buffers can
read the ring where its rising and falling intervals match.

## Results

The ring, its phase buffers, the divider and the duty loop are drawn as
one cell, `seldro_core` (layout below), and every transistor row below that
uses them is taken from its extraction (Magic, capacitance only). The
mirror and the DAC are simulated from their schematics with estimated wire
loads. Figures come from `signoff run signoff/seldro.toml` as CI runs it,
last on commit cccc9e0 (75.3 minutes on 8 cores; its table is written to
`build/signoff/seldro/spec/table.md`). The lock time and the jitter come
from the Python model, and the model row compares the model with the
extracted ring. `doc/datasheet.md` has every row at every corner.

| Quantity | Specification | Result | Netlist | Bench in that run |
|---|---|---|---|---|
| LOCK at typical, whole circuit with the logic in d_cosim | rises | rises at 541 ns, code 7 | extracted core | `calibrate`, tt (also `make calibrate`) |
| LOCK at every corner | rises | rises at tt, slow, fast and slow_cold (codes 7, 8, 7, 9) | extracted core | `calibrate`, four corners |
| Calibrated frequency | 0.95 to 1.05 GHz | 0.977 GHz at tt; 0.975 to 0.981 GHz over the corners | extracted core | `calibrate`, four corners |
| Analog supply power at typical, locked | at most 2.0 mW | **not met**: 2.043 mW (1.839 mW before the duty loop) | extracted core | `calibrate`, tt |
| LOCK after reset release | at most 2.5 us | 2.219 us at every corner | model with the logic in Icarus | `lock`, four corners |
| Frequency at code 0, highest corner | at most 0.85 GHz | 0.772 GHz at fast (0.727 to 0.772) | extracted core | `range`, four corners |
| Frequency at code 31, lowest corner | at least 1.15 GHz | 1.248 GHz at slow (1.248 to 1.631) | extracted core | `range`, four corners, in both configurations |
| Divider ratio at code 31 (project row) | 3.99 to 4.01 | 4.001 to 4.004 | extracted core | `range`, four corners |
| Ring start-up after `pd` release, and from 1, 0, 0, 0, 1 | at most 50 ns | 30.7 ns at slow (1.3 to 30.7 over 12 runs) | extracted core | `startup`, four corners |
| The same with mismatch (project row) | at most 50 ns | 31.2 ns (10 samples) | extracted core | `startup`, slow |
| Duty loop settled after `pd` release and after a 16-code step | at most 500 ns | 447.1 ns at slow_cold (318 to 447) | extracted core | `duty_loop`, four corners |
| Mean split of the phases (high time less T/2), printed | | +0.17 to +3.04 ps over the corners, against -12.8 to +7.2 ps before the loop | extracted core | `edges`, mean of 10 samples a corner |
| Worst buffered interval against T/10 | at most 15 ps | **not met**: 23.6 ps at slow (5.4 to 23.6; 12 of 40 samples over) | extracted core | `edges`, 10 mismatch samples a corner |
| Model frequency against the transistors, 32 codes | within 5% | **not met**: 7.37% at slow_cold, code 0 (5.15% tt, 1.97% slow, 6.38% fast) | model against extracted core | `model`, four corners |
| Speed-up over a conventional ring at equal supply current (stretch) | at least 1.3 | **not met**: at most 0.91, a bound, since the conventional ring at code 31 still draws less current than the skewed ring at code 0 (1.42 at equal code) | schematic rings | `speedup`, tt |
| Period jitter (stretch), an estimate from `.noise` | at most 2 ps rms | 0.50 ps at tt (0.45 to 0.50 over the corners) | model from `.noise` on the extracted core | `jitter`, four corners |
| Logic testbench failures and unknown outputs after reset | 0 and 0 | 0 and 0 | | `logic` (`make -s logic`) |
| Logic through the OpenROAD flow: violations, setup and hold slack at slow and fast with a 5% derate | 0, at least 0, at least 0 | 0, +0.09 ns, +0.13 ns (2062 um2, 188 cells) | sky130_fd_sc_hd | `flow` |
| Drawn core: DRC, LVS, ring-node capacitances | clean, match, within 1% | clean, match, 0.63% apart (12.2 fF of wiring each) | layout | `signoff run signoff/seldro_core.toml`, `make layout-check` |

The drawn core is 72.0 um by 118.2 um (8511 um2, LVS of the drawn cell in
`signoff run signoff/seldro_core.toml`). The ring's five stages sit side by
side, with the node bundle between the PMOS and NMOS switch rows, the
buffers above them and the divider above the buffers; the duty loop's six
poly legs (five summing legs and the power-down leg) stand above them, and
its amplifier, reference, holds and MIM capacitor fill the column to the
right.

![seldro_core layout](doc/seldro_core_layout.png)

The full table, with every corner and the rows that are still open, is
printed by `signoff run signoff/seldro.toml` and written to
`build/signoff/seldro/spec/table.md`. What is not met or not built yet is
listed, with its reason, in `signoff/pending`. The crossing runs outside
the corner grid are recorded in `doc/design_notes.rst`.

## Getting started

You need ngspice 45 with its XSPICE code models and the Icarus Verilog
interface (`ivlng`), Icarus Verilog 13, Yosys with `read_slang`, the sky130A
PDK under `$PDK_ROOT`, Magic, KLayout and its Python module, the OpenROAD
flow scripts under `$FLOW_HOME` with OpenROAD, and the sign-off command
`signoff`. Python 3.11 with numpy and pytest runs the measurement, the
model, the bench scripts and the tests.

Run the whole circuit at typical, calibrating with the logic and printing
the frequency, `lock` and the analog power:

    make calibrate

Run the tests (the measurement's own tests and the logic testbench):

    make test

Both commands build the logic's simulation model and the core's layout
first. The layout is drawn by `layout/seldro_core.py` into
`build/gds/seldro_core.gds` with KLayout's Python module
(`$PYTHON_EXE`); `make layout-check` extracts it and prints the five
ring-node capacitances. Any one bench can be run at one corner while you
work:

    make bench BENCH=edges CORNER=slow

`make flow` takes the logic through the OpenROAD flow on sky130hd and
prints its violations, slack and area. `make montecarlo` runs the model's
calibration over mismatch samples at the four corners (about 30 minutes on
8 cores, not part of CI); its last run is recorded in
`doc/design_notes.rst`. `make datasheet-plots RUN=build/signoff` remakes the
datasheet's plots and results table from a finished sign-off run.

## Sign-off

The project is signed off by `signoff`, a tool that the project needs and
does not contain. `signoff run signoff/seldro.toml` runs every bench at the
typical, slow, fast and slow_cold corners, with a fixed-seed mismatch run
where the specification asks for one, and holds each figure to the locked
limits in `signoff/seldro.limits.toml`. Only a run whose last line reads
SIGNOFF PASS is signed off. While rows are open in `signoff/pending` the
last line reads SIGNOFF OPEN, and `signoff run signoff/seldro.toml
--release` ends SIGNOFF FAIL, because a release takes no open row; the
drawn core's configuration passes `--release`. CI runs `.ci/run`, which installs what it
uses, builds from source, runs `make test`, runs `signoff run` on each
configuration in `signoff/` and prints `signoff/pending`.

| Corner | Process | Supply | Temperature |
|---|---|---|---|
| tt | tt | 1.8 V | 27 C |
| slow | ss | 1.62 V | 85 C |
| fast | ff | 1.98 V | -40 C |
| slow_cold | ss | 1.62 V | -40 C |

## Layout of the project

| Path | Contents |
|---|---|
| `circuits/` | One hand-written SPICE subcircuit a block, the drawn core `seldro_core.sp` with its named sizes, and the top level `seldro.sp` that only wires them |
| `layout/` | The klayout.db script that draws the core, and the script that makes its picture |
| `design/` | A configuration for the crossing runs outside CI |
| `rtl/seldro_cal.sv` | Calibration logic, synthesisable SystemVerilog |
| `flow/` | The OpenROAD flow script, design configuration and constraints for the logic |
| `tb/` | Self-checking Icarus testbench with a behavioural ring, the lock testbench and the reset test |
| `benches/` | Plain ngspice decks, the bench fixture and the conventional comparison ring |
| `seldro/` | Edge and frequency measurement, the ring model and its block runs, and the bench scripts (trim search, calibration, edges, start-up, model, lock, jitter, Monte Carlo, flow reports) |
| `tests/` | Tests of the measurement, the model, the jitter conversion, the lock bench and the flow reports, with the project's inputs under `tests/cases/` and the planted faults under `tests/faults/` |
| `signoff/` | Sign-off configuration, the locked limits and the list of open items |
| `doc/` | Datasheet and its plot script, design notes and the design review table |

## Ports

| Port | Direction | Function |
|---|---|---|
| `iref` | in | 10 uA reference current, sunk by the source |
| `ref_clk` | in | 50 MHz reference clock |
| `rst_n` | in | Asynchronous reset of the logic, active low |
| `pd` | in | Power-down: ring clamped at 1, 0, 1, 0, 0 with its starving bias off, divider reset, `lock` low. The DAC's units keep running into their dump. |
| `load` | in | Test path: start from `{trim[4:1], 1}` and decide bit 0 only |
| `trim[4:0]` | in | Starting code for the test path |
| `ph0` to `ph4` | out | Buffered phases, 20 fF each |
| `code[4:0]` | out | DAC code |
| `lock` | out | High once the held code's own count lies from 76 to 83 |
| `vdda`, `vssa` | supply | Analog supply, 1.8 V |
| `vccd`, `vssd` | supply | Logic supply, 1.8 V |
