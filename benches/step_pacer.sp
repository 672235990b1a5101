* Step pacer of the function and window benches
* The delay cells turn slow ramps into times, and truncation control alone steps over them: with
* only a 1 ns cap the twelve identical pixel pulses at tt scattered by 0.12 ns. Two capacitors
* driven in quadrature at pace_hz hold the time step at about a tenth of its period (31 to 48 ps
* at 2 GHz, from their truncation error) whenever a trigger, ONE, STROBE or a width trial is
* high after the supply ramp, which is whenever the row times anything. WIDTH_SAMPLE counts only
* while the replica's end is also high: its edge captures that end, and the replica resets once
* WIDTH_START falls, so the rest of the sample times nothing.
* Elsewhere (supply ramp, reset, threshold search, idle row) the step follows the circuit, up to
* the deck's cap.
* The ramp is left out because ONE and STROBE float up to a third of the supply while it rises.
* The pacer reads nodes of the bench and the row and loads none of them. doc/design_notes.rst
* gives the runs.
.param pace_hz=2e9
Bpace_gate pace_gate 0 V = u(time - {supply_ramp}) * u(v(trig0) + v(trig1) + v(trig2) + v(trig3) + v(trig4) + v(trig5)
+ + v(trig6) + v(trig7) + v(trig8) + v(trig9) + v(trig10) + v(trig11) + v(one) + v(strobe)
+ + v(xrow.width_start) + v(xrow.width_sample) * v(xrow.xcdc.width_end) / {vdd} - 0.2 * {vdd})
Bpace_sin pace_sin 0 V = v(pace_gate) * sin(6.283185307 * {pace_hz} * time)
Bpace_cos pace_cos 0 V = v(pace_gate) * cos(6.283185307 * {pace_hz} * time)
Cpace_sin pace_sin 0 1p
Cpace_cos pace_cos 0 1p
