* Supply, clock and reset of the row benches
.include $ROOT/spice/core.sp
.include $ROOT/spice/cdc.sp
.include $ROOT/spice/cal_logic.sp

* Keep the normal truncation tolerance, which XSPICE would cut to 1. The only A devices
* here are logic bridges and d_cosim, which have no analog state to integrate.
.option xtrtol=7

* supply: 100 ns ramp through 1 ohm
Vdd vdd_source 0 pwl(0 0 100n {vdd})
Rdd vdd_source vdd 1

* bench supply for the SPAD models and output loads
Vbench vbench 0 pwl(0 0 100n {vdd})

* clock and reset through 50 ohm with 50 ps edges
Vclk clk_source 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
Rclk clk_source clk 50
Vrst rst_source 0 pwl(0 0 {release} 0 {release+50p} {vdd})
Rrst rst_source rst_n 50
