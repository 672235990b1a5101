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

RESULTS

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
