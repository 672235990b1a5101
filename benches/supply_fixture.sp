* Supply, clock and reset of the row benches
.include $ROOT/spice/core.sp
.include $ROOT/spice/cdc.sp
.include $ROOT/spice/cal_logic.sp

* Keep the normal truncation tolerance, which XSPICE would cut to 1. The only A devices
* here are logic bridges and d_cosim, which have no analog state to integrate.
.option xtrtol=7

* Integrate with gear, because trapezoidal steps ring on the pixel pulse edges. The function
* and window decks cap the step at 1 ns and hold it near 40 ps with a step pacer
* (benches/step_pacer.sp) whenever the row times anything, because truncation control alone let
* the pixel pulses scatter by 0.12 ns at tt; the threshold deck, which times no pulse, caps the
* step at 2 ns alone.
* The absolute tolerances of 0.1 nA and 10 uV lie far below a trim step (1 uA), a TIA step
* (3.5 mV) and the delay cell ramp current (a few uA). doc/design_notes.rst gives the runs.
.option method=gear abstol=1e-10 vntol=1e-5

* supply: ramp through 1 ohm, 100 ns unless the stimulus file sets a slower one
Vdd vdd_source 0 pwl(0 0 {supply_ramp} {vdd})
Rdd vdd_source vdd 1

* bench supply for the SPAD models and output loads
Vbench vbench 0 pwl(0 0 {supply_ramp} {vdd})

* clock and reset through 50 ohm with 50 ps edges
* A few cycles after the supply ramp apply the asynchronous reset; the clock then runs from
* shortly before the release for as many cycles as the bench's stimulus file sets.
Vclk_reset clk_source clk_run pulse(0 {vdd} {reset_clock_start} 50p 50p 4.95n 10n {reset_cycles})
Vclk_run clk_run 0 pulse(0 {vdd} {clock_start} 50p 50p 4.95n 10n {clock_cycles})
Rclk clk_source clk 50
Vrst rst_source 0 pwl(0 0 {release} 0 {release+50p} {vdd})
Rrst rst_source rst_n 50
