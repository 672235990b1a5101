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

Every figure below comes from the schematic (no layout is drawn yet), run by `signoff run
signoff/coincidence.toml` in CI at the three corners of the specification: tt (1.8 V, 27 C),
slow (ss, 1.62 V, -20 C, high R and C) and fast (ff, 1.98 V, 85 C, low R and C). The threshold
rows run at slow with 16 mismatch samples at -20 C and 85 C. `signoff/pending` lists what is not
met yet.

| row | limit | tt | slow | fast | bench |
|---|---|---|---|---|---|
| function (function_typical at tt) | 0 wrong events | 0 | 0 | 0 | function |
| CAL_DONE after reset release | 64 cycles | 49 | 49 | 49 | function |
| supply current, no photons | 3 mA | 1.39 mA | | | function |
| pixel pulse width (own row) | 2.375 to 2.625 ns | 2.42 to 2.49 | 2.32 to 2.39 (unmet) | 2.39 to 2.47 | function |
| coincidence window | 1.5 to 3.5 ns | 2.0 | 1.6 | 1.9 | window |
| latency, second current edge to STROBE | 2.5 ns | 1.67 | 2.13 | 1.52 | window |
| ONE threshold error after trim | +-0.2 u | | -0.030 to +0.036 | | threshold, 2 x 16 samples |
| STROBE threshold error after trim | +-0.2 u | | -0.060 to +0.058 | | threshold, 2 x 16 samples |
| ONE / STROBE error before trim (printed) | | | -0.66 to +0.51 / -0.33 to +0.79 | | threshold, 2 x 16 samples |
| phase margin, main TIA (0.8 u, 3.8 u) | 55 deg | 62.4 | 83.3 | 61.8 | stability |
| phase margin, ONE replica (codes 0, 31) | 55 deg | 71.0 | 80.8 | 73.2 | stability |
| phase margin, STROBE replica (codes 0, 31) | 55 deg | 65.7 | 79.5 | 66.8 | stability |
| phase margin, main TIA at 12.8 u (own row) | 55 deg | 102.9 | 126.7 | 69.4 | stability |
| positive loop gain at 12.8 u (own row) | 1 | 0.018 | 0.002 | 0.33 | stability |
| TIA recovery after 12 units (own row) | 10 ns | 6.0 | 6.6 | 5.5 | tia |
| unit current after 100 ns and 100 us ramps | 5 uA | 21.1 | 19.5 | 23.1 | startup |
| bias settling after the supply's final level (own row) | 1000 ns | 272 | 279 | 251 | startup |
| input-referred noise (stretch) | 0.5 uA | 0.34 | 0.30 | 0.36 | noise |
| logic bench failures | 0 | 0 | | | logic |

Each cell gives the worst value of that corner. The run's own table is
`build/signoff/coincidence/spec/table.md`. The whole CI run took about 55 minutes on 8 cores,
over the 30 minutes it aims at: the window bench alone takes about 35 minutes a corner, and the
threshold bench 32 runs of 5 minutes.

## Set-up

You need the machine's tools: ngspice 45 with d_cosim, Verilator 5, Icarus Verilog, Python 3
with NumPy and pytest, the SKY130 PDK under `$PDK_ROOT`, and the sign-off command `signoff`,
which judges every row of the specification. Only a run whose last line is `SIGNOFF PASS` is
signed off; `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

Run the whole row at the typical corner and print its decisions:

    make row

Run the tests:

    make test

`bash .ci/run` does what CI does: it installs what it uses, builds the co-simulation library
and the stimulus, runs `signoff run` on each configuration in `signoff/`, prints
`signoff/pending` and each bench's wall time, and runs the tests.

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
| `rtl/` | calibration logic and its co-simulation wrapper |
| `benches/` | ngspice benches, the SPAD front-end model, stimulus and measurement scripts |
| `tb/` | self-checking Verilator bench of the logic |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | design review, design notes, logic description |
| `tests/` | tests of the measurement scripts and the logic bench |
