Comparator block response
.option num_threads=1

VDD vdd 0 {vdd}
Vcmp vdd_cmp 0 {vdd}
Xbias VBN VBD VBT VBC 0 0 0 0 vdd vdd 0 bias_gen

* TIA output levels, in units of 20 uA at the main input
Xref in_ref ref VBT vdd 0 tia
Iref in_ref 0 26u
Xlow in_low level_low VBT vdd 0 tia
Ilow in_low 0 16u
Xhigh in_high level_high VBT vdd 0 tia
Ihigh in_high 0 36u
Xstep_low in_step_low level_step_low VBT vdd 0 tia
Istep_low in_step_low 0 25u
Xstep_high in_step_high level_step_high VBT vdd 0 tia
Istep_high in_step_high 0 27u

* weights that pick one level at a time, with 50 ps edges, then ramps at 0.002 u/ns
Vw_low w_low 0 pwl(0 1 20n 1 20.05n 0 40n 0 40.05n 1 60n 1 60.05n 0 120n 0 120.05n 1 620n 0 640n 0 1140n 1)
Vw_high w_high 0 pwl(0 0 20n 0 20.05n 1 40n 1 40.05n 0 80n 0 80.05n 1 100n 1 100.05n 0 120.05n 0 620n 1 640n 1 1140n 0)
Vw_step_high w_step_high 0 pwl(0 0 60n 0 60.05n 1 80n 1 80.05n 0)
Vw_step_low w_step_low 0 pwl(0 0 100n 0 100.05n 1 120n 1 120.05n 0)
Bstim stim 0 V=v(level_low)*v(w_low) + v(level_high)*v(w_high) + v(level_step_high)*v(w_step_high) + v(level_step_low)*v(w_step_low)
Rstim stim inn 1k

* device under test with its output load
Xdut ref inn dec VBC vdd_cmp 0 comparator
Cdec dec 0 20f
Xload dec 0 0 vdd vdd load sky130_fd_sc_hd__inv_1

.save v(vdd) v(ref) v(inn) v(dec) v(level_low) v(level_high) i(Vcmp)

.control
set num_threads=1
tran 10p 1150n

* levels and current
meas tran volts_low avg v(level_low) from=5n to=15n
meas tran volts_high avg v(level_high) from=5n to=15n
let volts_per_unit = volts_low - volts_high
meas tran supply avg v(vdd) from=5n to=15n
let half = supply/2
meas tran idle_current avg i(Vcmp) from=5n to=15n
let idle_ma = -idle_current*1e3

* delays from the threshold crossing to DEC at mid-rail
meas tran cross_half_rise when v(inn)=v(ref) cross=1 from=19n
meas tran dec_half_rise when v(dec)=half rise=1 from=19n
meas tran cross_half_fall when v(inn)=v(ref) cross=1 from=39n
meas tran dec_half_fall when v(dec)=half fall=1 from=39n
meas tran cross_step_rise when v(inn)=v(ref) cross=1 from=59n
meas tran dec_step_rise when v(dec)=half rise=1 from=59n
meas tran cross_step_fall when v(inn)=v(ref) cross=1 from=99n
meas tran dec_step_fall when v(dec)=half fall=1 from=99n
let delay_half_rise_ns = (dec_half_rise - cross_half_rise)*1e9
let delay_half_fall_ns = (dec_half_fall - cross_half_fall)*1e9
let delay_step_rise_ns = (dec_step_rise - cross_step_rise)*1e9
let delay_step_fall_ns = (dec_step_fall - cross_step_fall)*1e9

* swing at 0.5 u either side
meas tran dec_high_v avg v(dec) from=35n to=39n
meas tran dec_low_v avg v(dec) from=55n to=59n

* slow ramps across the threshold
let excess = (v(ref) - v(inn))/volts_per_unit
meas tran trip_rise when v(dec)=half rise=1 from=125n
meas tran trip_fall when v(dec)=half fall=1 from=640n
meas tran excess_rise find excess at=trip_rise
meas tran excess_fall find excess at=trip_fall
let hysteresis_units = excess_rise - excess_fall
let offset_units = (excess_rise + excess_fall)/2

echo idle_ma = $&idle_ma
echo volts_per_unit = $&volts_per_unit
echo delay_half_rise_ns = $&delay_half_rise_ns
echo delay_half_fall_ns = $&delay_half_fall_ns
echo delay_step_rise_ns = $&delay_step_rise_ns
echo delay_step_fall_ns = $&delay_step_fall_ns
echo dec_high_v = $&dec_high_v
echo dec_low_v = $&dec_low_v
echo hysteresis_units = $&hysteresis_units
echo offset_units = $&offset_units
.endc
.end
