Comparator response inside the core
.option num_threads=1 method=gear
.include $ROOT/spice/core.sp

* The ONE comparator is measured where the row uses it: inside the core, between the main TIA and
* the ONE replica, so that the drawn core runs here as extracted. Ideal current sinks stand in
* for the pixels and the trim DAC; one unit is 20 uA.

VDD vdd 0 {vdd}
Vcore vdd_core 0 {vdd}
Xbias VBN VBD VBT VBC 0 0 0 0 vdd vdd 0 bias_gen

* ONE reference at 1.3 u, STROBE reference far above every level here so that it stays idle
Iref in_one 0 26u
Istrobe in_strobe 0 66u

* main input: 0.5 u either side of the reference with 50 ps edges, then steps of 0.05 u either
* side, then ramps of 0.1 u in 500 ns up and down across the reference
Imain sum 0 pwl(0 16u 20n 16u 20.05n 36u 40n 36u 40.05n 16u 60n 16u 60.05n 25u 80n 25u 80.05n 27u
+ 100n 27u 100.05n 25u 120n 25u 620n 27u 640n 27u 1140n 25u)
XCsum sum 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7

* core with its decision loads: 20 fF and a kit inverter each
Xcore sum in_one in_strobe dec_one dec_strobe out_main out_one out_strobe VBT VBC vdd_core 0 core
XCdec_one dec_one 0 sky130_fd_pr__cap_mim_m3_1 W=3.0 L=3.0
Xload_one dec_one 0 0 vdd vdd load_one sky130_fd_sc_hd__inv_1
XCdec_strobe dec_strobe 0 sky130_fd_pr__cap_mim_m3_1 W=3.0 L=3.0
Xload_strobe dec_strobe 0 0 vdd vdd load_strobe sky130_fd_sc_hd__inv_1

.save v(vdd) v(sum) v(out_main) v(out_one) v(dec_one) v(dec_strobe) i(Vcore)

.control
set num_threads=1
tran 10p 1150n 0 0.5n

* levels and current
meas tran volts_low avg v(out_main) from=5n to=19n
meas tran volts_high avg v(out_main) from=30n to=39n
let volts_per_unit = volts_low - volts_high
meas tran supply avg v(vdd) from=5n to=15n
let half = supply/2
meas tran idle_current avg i(Vcore) from=5n to=15n
let core_ma = -idle_current*1e3

* delays from the crossing of OUT_MAIN and OUT_ONE to DEC_ONE at mid-rail
let diff = v(out_one) - v(out_main)
meas tran cross_half_rise when diff=0 rise=1 from=19n
meas tran dec_half_rise when v(dec_one)=half rise=1 from=19n
meas tran cross_half_fall when diff=0 fall=1 from=39n
meas tran dec_half_fall when v(dec_one)=half fall=1 from=39n
meas tran cross_step_rise when diff=0 rise=1 from=79n
meas tran dec_step_rise when v(dec_one)=half rise=1 from=79n
meas tran cross_step_fall when diff=0 fall=1 from=99n
meas tran dec_step_fall when v(dec_one)=half fall=1 from=99n
let delay_half_rise_ns = (dec_half_rise - cross_half_rise)*1e9
let delay_half_fall_ns = (dec_half_fall - cross_half_fall)*1e9
let delay_step_rise_ns = (dec_step_rise - cross_step_rise)*1e9
let delay_step_fall_ns = (dec_step_fall - cross_step_fall)*1e9

* decision levels 0.5 u either side, and STROBE never set
meas tran dec_high_v avg v(dec_one) from=35n to=39n
meas tran dec_low_v avg v(dec_one) from=55n to=59n
meas tran strobe_max max v(dec_strobe) from=5n to=1140n

* slow ramps across the threshold; the main input current is known from the PWL
meas tran trip_rise when v(dec_one)=half rise=1 from=125n
meas tran trip_fall when v(dec_one)=half fall=1 from=645n
let excess_rise = (25u + 2u*(trip_rise - 120n)/500n - 26u)/20u
let excess_fall = (27u - 2u*(trip_fall - 640n)/500n - 26u)/20u
let hysteresis_units = excess_rise - excess_fall
let offset_units = (excess_rise + excess_fall)/2

echo core_ma = $&core_ma
echo volts_per_unit = $&volts_per_unit
echo delay_half_rise_ns = $&delay_half_rise_ns
echo delay_half_fall_ns = $&delay_half_fall_ns
echo delay_step_rise_ns = $&delay_step_rise_ns
echo delay_step_fall_ns = $&delay_step_fall_ns
echo dec_high_v = $&dec_high_v
echo dec_low_v = $&dec_low_v
echo strobe_max_v = $&strobe_max
echo hysteresis_units = $&hysteresis_units
echo offset_units = $&offset_units
.endc
.end
