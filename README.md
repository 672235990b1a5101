# Coincidence front end of one SPAD pixel row (SKY130)

This hard IP decides, for one row of twelve SPAD pixels, whether zero, one, or two or more
photons arrived within about 2.5 ns. Each triggered pixel sinks one unit current (20 uA) from a
shared summing node for 2.5 ns. A double-feedback transimpedance amplifier (TIA) holds that node
at a virtual ground and turns the summed current into a voltage. Two semi-latch comparators hold
this voltage against two replica TIAs that carry the threshold currents of 0.5 and 1.5 units, so
ONE rises for one or more photons and STROBE for two or more. At start-up, SystemVerilog logic
trims a 5-bit DAC in each replica by binary search on calibration currents injected at the main
input, locks the pulse width to the 100 MHz clock through a replica delay line, and raises
CAL_DONE. ONE and STROBE are valid only after CAL_DONE.

```
TRIG0..11 -> pixel_cell x12 --unit pulses--> SUM (0.5 pF) -> tia (main) --OUT_MAIN--+--> comparator --DEC_ONE----> monostable --> ONE
                    pedestal 0.8 u + calibration 0.525 u / 1.525 u ^                  |       ^ OUT_ONE    <- tia (replica) <- 0.5 u + trim_dac
                                                                                     +--> comparator --DEC_STROBE-> monostable --> STROBE
                                                                                             ^ OUT_STROBE <- tia (replica) <- 1.5 u + trim_dac
CLK, RST_N -> cal_fsm (SystemVerilog, Verilator through d_cosim) <- DEC_ONE, DEC_STROBE, WIDTH_DONE
              -> TRIM_ONE[4:0], TRIM_STROBE[4:0], WIDTH[4:0], WIDTH_START, CAL_HALF, CAL_ONE, CAL_DONE
bias_gen -> VBN (unit sources), VBD (delay cells, trimmed by WIDTH), VBT (TIAs), VBC (comparators)
```

## Results

Every figure below comes from `.ci/run` on a clean clone of commit 354750a on 2026-12-21:
`signoff run signoff/coincidence.toml`, and `signoff/window_slow.toml` for the window at slow and
85 C and with mismatch. Every transistor row holds the drawn core (three TIAs with their
followers and the two comparators) as extracted by signoff from its layout, with its parallel
fingers merged (`make extracted`); the other blocks are their schematics with junction areas.
signoff prints such a row as "met on the schematic", because some cells of the bench have no
layout. The model bench fits the Verilog-A model (`model/`, `doc/model.rst`) to block runs of the
extracted core at each corner and compares the two; the logic bench runs the calibration logic
around a stand-in for the analog, the reset test runs it in Icarus, and the flow bench takes it
through the stock OpenROAD flow on sky130hd and times the routed netlist. Corners: tt
(1.8 V, 27 C), slow (ss, 1.62 V, -20 C, high R and C) and fast (ff, 1.98 V, 85 C, low R and C);
the threshold rows run at slow with 16 mismatch samples at -20 C and at 85 C. The rows of the 12.8 u margin and loop gain, recovery, start-up, bias settling, logic and flow still show the figures of the run of c02b407; each of them passed again in this run. Each cell gives
the worst value of that corner, and a range where both ends matter. `signoff/pending` lists what
is not met yet; every row of the specification holds in this run. The run's own table
is `build/signoff/coincidence/spec/table.md`, and the datasheet (`doc/datasheet.rst`) gives every
row of every configuration with the plots of the same run.

| row | kind | limit | tt | slow | fast | from | bench |
|---|---|---|---|---|---|---|---|
| wrong decisions (function_typical at tt) | max | 0 events | 0 | 0 | 0 | extracted core | function |
| CAL_DONE after reset release | max | 64 cycles | 49 | 49 | 49 | extracted core | function |
| supply current, no photons | max | 3 mA | 2.82 mA | | | extracted core | function |
| pixel pulse width, function run (own row) | min and max | 2.375 to 2.625 ns | 2.54 to 2.56 | 2.49 to 2.51 | 2.52 to 2.53 | extracted core | function |
| pixel pulse width, window run (own row) | min and max | 2.375 to 2.625 ns | 2.54 to 2.56 | 2.49 to 2.53 | 2.51 to 2.53 | extracted core | window |
| coincidence window, as measured | min and max | 1.5 to 3.5 ns | 2.0 | 1.8 | 2.0 | extracted core | window |
| latency, second current edge to STROBE, at the window bench's skews | max | 2.5 ns | 1.61 | 1.84 | 1.52 | extracted core | window |
| window / latency at slow and 85 C (own rows) | min and max / max | 1.5 to 3.5 / 2.5 ns | | 1.7 / 2.13 | | extracted core | window (`signoff/window_slow.toml`) |
| window / latency / pulse width with mismatch, slow, 2 samples (own rows) | as above | | | 1.7 / 2.01 / 2.47 to 2.59 | | extracted core | window (`signoff/window_slow.toml`) |
| ONE threshold error after trim | min and max | +-0.2 u | | -0.040 to +0.027 | | extracted core | threshold, 2 x 16 samples |
| STROBE threshold error after trim | min and max | +-0.2 u | | -0.048 to +0.041 | | extracted core | threshold, 2 x 16 samples |
| ONE / STROBE error before trim | printed | | | -0.40 to +0.41 / -0.51 to +0.24 | | extracted core | threshold, 2 x 16 samples |
| phase margin, main TIA (0.8 u, 3.8 u) | min | 55 deg | 68.7 | 77.1 | 69.7 | extracted core | stability |
| phase margin, ONE replica (codes 0, 31) | min | 55 deg | 74.7 | 76.6 | 78.5 | extracted core | stability |
| phase margin, STROBE replica (codes 0, 31) | min | 55 deg | 70.8 | 76.5 | 73.0 | extracted core | stability |
| phase margin, main TIA at 12.8 u (own row) | min | 55 deg | 110.2 | 167.6 | 101.6 | extracted core | stability |
| positive loop gain at 12.8 u (own row) | max | 1 | 0.004 | 0.001 | 0.013 | extracted core | stability |
| TIA recovery after 12 units (own row) | max | 10 ns | 2.17 | 3.21 | 1.43 | extracted core | tia |
| unit current after 100 ns and 100 us ramps | min | 5 uA | 21.1 | 19.5 | 23.1 | extracted core | startup |
| bias settling after the supply's final level (own row) | max | 1000 ns | 256 | 276 | 247 | extracted core | startup |
| input-referred noise (stretch) | max | 0.5 uA | 0.24 | 0.22 | 0.26 | extracted core | noise |
| logic bench failures | max | 0 | 0 | | | RTL, analog stand-in | logic |
| outputs unknown after reset (Icarus) | max | 0 | 0 | | | RTL | logic (`make logic-reset`) |
| model against transistors, volts per unit (1, 2, 3 u pulses) | min and max | +-5 % | -1.67 to -0.57 | -1.06 to -0.68 | -1.65 to -0.57 | model, extracted core | model |
| main TIA gain near 1 u (own row) | min and max | 3 to 8 kOhm | 3.19 | 3.13 | 3.14 | extracted core | model |
| statistical window against the swept one (stretch) | min and max | +-10 % | -1.9 | -2.6 | -2.9 | model, extracted core | model |
| routing and antenna violations | max | 0 | 0 | | | routed netlist | flow |
| setup / hold slack, slow Liberty, 5 % derate | min | 0 ns | 5.51 / 0.60 | | | routed netlist | flow |
| setup / hold slack, fast Liberty, 5 % derate | min | 0 ns | 7.21 / 0.11 | | | routed netlist | flow |

The function and window benches hold their time step near 40 ps while the row times anything
and cap it at 1 ns elsewhere (`benches/step_pacer.sp`). With every step cut five-fold (`make
convergence`, record in `doc/records/convergence.txt`, run on the schematic before the core was
extracted) the width lock at tt took the next code, so the window there read 2.0 ns instead of
2.1 ns and the pulses 2.49 to 2.50 ns instead of 2.53 to 2.56 ns; latencies moved by at most
0.006 ns.

The crossed corners of `signoff/crossed.toml` (stability, tia and core benches at eight
corners, extracted core) all passed in the same `.ci/run`; the worst main-TIA phase margin there
is 62.4 deg, at ff, 1.98 V, -20 C with high R and C. Each of the four planted faults (the ONE
comparator's inputs swapped, the TIA feedback resistor at a tenth of its length, the STROBE
search's decision turned over, and a follower well on VDD in the layout) failed its row in the
same run. That `.ci/run` ended with status 0 but took 48 minutes on 8 cores, 233.9 CPU-minutes
of signoff runs and 294.3 minutes of bench time, over the aims of 30 minutes and 200 minutes
(`signoff/pending`: ci_budget); other simulations shared the machine during its first minutes.

## Longer runs

These make targets are too long for CI. Each writes its record to `doc/records/`, failures too.

| target | what it runs | record |
|---|---|---|
| `make schematic-margins` | window bench at tt, slow, fast and slow at 85 C, every cell as its schematic, the core with the wire budgets of its timing nets | `schematic_margins.txt` |
| `make convergence` | window bench at tt as CI runs it and with every time step cut five-fold | `convergence.txt` |
| `make function-slow-ramp` | function bench after a 100 us supply ramp at tt, slow and fast | `function_slow_ramp.txt` |
| `make offset-spread` | untrimmed thresholds of the core at slow, 20 mismatch samples | `offset_spread.txt` |
| `make pulse-spread` | pixel pulses against the width replica at slow, 3 mismatch samples | `pulse_spread.txt` |
| `make operating-points` | V_DS - V_DSAT of the TIA and comparator at 11 corners | `operating_points.txt` |
| `make wire-table` | the extracted wiring of each timing net against its wire budget (seconds) | `wire_budget.txt` |
| `make width-lock` | the width search through the calibration logic at 13 corners and crossings, with the pixel pulse at the locked code | `width_lock.txt` |
| `make poisson` | the model, fitted at tt, under seeded Poisson streams on the twelve pixels at 0.25 to 4 MHz | `poisson.txt` |

## Set-up

You need the machine's tools: ngspice 45 with d_cosim, OpenVAF, Verilator 5, Icarus Verilog 13,
OpenROAD-flow-scripts under `$FLOW_HOME` (with OpenROAD and Yosys on the path, and Debian's
`time`), KLayout with its Python under `$PYTHON_EXE`, Python 3 with NumPy, matplotlib and pytest,
the SKY130 PDK under `$PDK_ROOT`, and the sign-off command `signoff`, which judges every row of
the specification. Only a run whose last line is `SIGNOFF PASS` is
signed off; `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

Run the whole row at the typical corner and print its decisions:

    make row

Run the tests:

    make test

`bash .ci/run` does what CI does: it installs what it uses, builds the co-simulation library,
the stimulus, the core layout and its extraction, runs `signoff run` on each configuration in
`signoff/` (on 8 cores or more the row configuration on most cores and the others one after the
other beside it, on fewer cores each in turn on all of them), prints `signoff/pending`, writes the
datasheet's tables and plots from these runs (`make datasheet`), runs the
tests beside the signoff runs, and prints each bench's run time, the CPU time of the signoff runs
and the CI wall time.

## Instantiating the row

- **Subcircuit**: `coincidence_row` in `spice/coincidence_row.sp`, ports in this order:
  `TRIG0 ... TRIG11 CLK RST_N ONE STROBE CAL_DONE SUM VBN VDD VSS`. Include the block files of
  `spice/` (every cell listed in `signoff/coincidence.toml`) and the kit's
  `sky130_fd_sc_hd__inv_2`, `__buf_1`, `__buf_2` and `__dfxtp_1` netlists from `$PDK_ROOT`.
  For the core, include either its extraction `build/layout/core_extracted.spice` (`make
  extracted`) or its schematic `spice/core.sp` with `spice/tia.sp` and `spice/comparator.sp`,
  which carries the wire budget of each timing net as an ideal capacitor (`Cwire_*`) and is
  faster than the drawn core.
- **Co-simulation library**: `make all` builds `build/cosim/cal_fsm_cosim.so` from `rtl/` with
  Verilator. `spice/cal_logic.sp` loads it through ngspice's `d_cosim` as
  `$ROOT/build/cosim/cal_fsm_cosim.so`; replace `$ROOT` by the project folder where signoff
  does not. The row needs ngspice 45 with XSPICE. The benches integrate with gear and set
  `.option xtrtol=7`, because the only A devices are logic bridges and `d_cosim`.
- **Triggers**: a rising edge on TRIGn starts that pixel's 2.5 ns unit pulse. The benches drive
  each line from the SPAD model of `benches/spad_model.sp`: two kit `inv_2` into 10 fF, edges
  near 0.1 ns, high for 5 ns. Shorter triggers were not simulated.
- **Outputs**: every bench loads ONE, STROBE and CAL_DONE with 20 fF and a kit `inv_2` each.
- **Clock and reset**: 100 MHz, 50 ps edges through 50 Ohm. Release RST_N at least 1 us after
  VDD has reached its final level; the benches hold it low from power-up and clock two cycles
  after the supply ramp so that the co-simulated logic sees the reset. CAL_DONE
  rises 49 cycles after the release; ONE and STROBE are valid from then on. The window and
  threshold benches stop the clock two cycles after CAL_DONE; the function bench keeps it
  running.

## Ports

| port | direction | function |
|---|---|---|
| TRIG0..TRIG11 | in | pixel triggers, a rising edge starts a 2.5 ns unit pulse |
| CLK | in | 100 MHz calibration clock |
| RST_N | in | reset, low active; release it at least 1 us after VDD has reached its final level |
| ONE | out | 2.5 ns pulse for one or more photons, valid after CAL_DONE |
| STROBE | out | 2.5 ns pulse for two or more photons within the window, valid after CAL_DONE |
| CAL_DONE | out | calibration finished |
| SUM | test | summing node |
| VBN | test | unit source bias |
| VDD, VSS | supply | 1.62 to 1.98 V |

## Files

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit a block |
| `layout/` | KLayout Python script of the drawn core, its device and router modules, and the core's decision deck |
| `rtl/` | calibration logic and its co-simulation wrapper |
| `benches/` | ngspice benches, the SPAD front-end model, stimulus and measurement scripts |
| `tb/` | self-checking Verilator bench of the logic and its reset test in Icarus |
| `model/` | Verilog-A model of the row, its bench (block runs, fit, comparison) and the Poisson target |
| `flow/` | OpenROAD flow of the calibration logic on sky130hd and its timing and check scripts |
| `signoff/` | sign-off configurations (row, window at slow and 85 C and with mismatch, crossed corners, drawn core), locked limits and the pending list |
| `mk/` | make rules, and configurations of the longer make targets (pulse spread, offset spread, convergence) |
| `doc/` | datasheet (`datasheet.rst`, tables and plots by `make datasheet`), model, logic description, design review, design notes, the layout picture (`make layout-picture`) and the records of the make targets |
| `tools/` | scripts of `make row` and its plot, the finger merge of the extracted core, the CI time table, the pulse-spread table, the deck copies of the longer runs and the datasheet generator |
| `tests/` | tests of the measurement scripts, the model fit, the flow's report readers, the datasheet generator and the logic benches; planted faults in `tests/faults/` |
