* Unit source, trim DACs and calibration currents
.option num_threads=1 method=gear
* Gear integration keeps trapezoidal ringing out of the source currents.

* supply ramp
VDD VDD 0 PWL(0 0 100n {vdd})

* bias
XBIAS VBN VBD VBT VBC 0 0 0 0 0 VDD 0 bias_gen

* unit source switched on at 1.5 us and off at 1.6 us by a kit inverter
VEN ENS 0 PWL(0 {vdd} 1500n {vdd} 1500.1n 0 1600n 0 1600.1n {vdd})
XEN ENS 0 0 VDD VDD EN sky130_fd_sc_hd__inv_2
VUNIT D 0 0.6
XUNIT D EN VBN 0 unit_source

* trim DAC codes 0 to 31, one every 20 ns from 2 us
VD0 DS0 0 PWL(0 0 2020n 0 2020.1n {vdd} 2040n {vdd} 2040.1n 0 2060n 0 2060.1n {vdd} 2080n {vdd}
+ 2080.1n 0 2100n 0 2100.1n {vdd} 2120n {vdd} 2120.1n 0 2140n 0 2140.1n {vdd} 2160n {vdd}
+ 2160.1n 0 2180n 0 2180.1n {vdd} 2200n {vdd} 2200.1n 0 2220n 0 2220.1n {vdd} 2240n {vdd}
+ 2240.1n 0 2260n 0 2260.1n {vdd} 2280n {vdd} 2280.1n 0 2300n 0 2300.1n {vdd} 2320n {vdd}
+ 2320.1n 0 2340n 0 2340.1n {vdd} 2360n {vdd} 2360.1n 0 2380n 0 2380.1n {vdd} 2400n {vdd}
+ 2400.1n 0 2420n 0 2420.1n {vdd} 2440n {vdd} 2440.1n 0 2460n 0 2460.1n {vdd} 2480n {vdd}
+ 2480.1n 0 2500n 0 2500.1n {vdd} 2520n {vdd} 2520.1n 0 2540n 0 2540.1n {vdd} 2560n {vdd}
+ 2560.1n 0 2580n 0 2580.1n {vdd} 2600n {vdd} 2600.1n 0 2620n 0 2620.1n {vdd})
VD1 DS1 0 PWL(0 0 2040n 0 2040.1n {vdd} 2080n {vdd} 2080.1n 0 2120n 0 2120.1n {vdd} 2160n {vdd}
+ 2160.1n 0 2200n 0 2200.1n {vdd} 2240n {vdd} 2240.1n 0 2280n 0 2280.1n {vdd} 2320n {vdd}
+ 2320.1n 0 2360n 0 2360.1n {vdd} 2400n {vdd} 2400.1n 0 2440n 0 2440.1n {vdd} 2480n {vdd}
+ 2480.1n 0 2520n 0 2520.1n {vdd} 2560n {vdd} 2560.1n 0 2600n 0 2600.1n {vdd})
VD2 DS2 0 PWL(0 0 2080n 0 2080.1n {vdd} 2160n {vdd} 2160.1n 0 2240n 0 2240.1n {vdd} 2320n {vdd}
+ 2320.1n 0 2400n 0 2400.1n {vdd} 2480n {vdd} 2480.1n 0 2560n 0 2560.1n {vdd})
VD3 DS3 0 PWL(0 0 2160n 0 2160.1n {vdd} 2320n {vdd} 2320.1n 0 2480n 0 2480.1n {vdd})
VD4 DS4 0 PWL(0 0 2320n 0 2320.1n {vdd})
RD0 DS0 D0 1k
RD1 DS1 D1 1k
RD2 DS2 D2 1k
RD3 DS3 D3 1k
RD4 DS4 D4 1k
VONE OUT_ONE 0 0.6
XONE OUT_ONE D0 D1 D2 D3 D4 VBN VDD 0 trim_dac thr=0.5
VSTROBE OUT_STROBE 0 0.6
XSTROBE OUT_STROBE D0 D1 D2 D3 D4 VBN VDD 0 trim_dac thr=1.5

* calibration currents, CAL_HALF at 1.7 us and CAL_ONE at 1.8 us
VHALF HALFS 0 PWL(0 0 1700n 0 1700.1n {vdd})
VONECAL ONES 0 PWL(0 0 1800n 0 1800.1n {vdd})
RHALF HALFS CAL_HALF 1k
RONE ONES CAL_ONE 1k
VCAL OUT_CAL 0 0.6
XCAL OUT_CAL CAL_HALF CAL_ONE VBN VDD 0 cal_inject

.control
set num_threads=1
save i(vunit) i(vone) i(vstrobe) i(vcal)
tran 50p 2660n

* unit current
let unit = -1
meas tran unit avg i(vunit) from=1550n to=1595n
let unit = -unit
let unit_ua = unit * 1e6
echo "unit_ua = $&unit_ua"

* edges, from the 10 % crossing until the current stays within 10 % of its final value
let sink = -i(vunit)
let t_on = -1
let t_off = -1
let ten = -0.1 * unit
let ninety = -0.9 * unit
meas tran t_on when i(vunit)=$&ten fall=1 td=1500n
meas tran t_off when i(vunit)=$&ninety rise=1 td=1600n
if t_on > 0 & t_off > 0
  let after_on = (time gt t_on) * (time lt t_on + 10n)
  let outside_on = abs(sink - unit) gt 0.1 * unit
  let rise_edge = (vecmax(time * after_on * outside_on) - t_on) * 1e9
  echo "edge_rise_ns = $&rise_edge"
  let after_off = (time gt t_off) * (time lt t_off + 10n)
  let outside_off = abs(sink) gt 0.1 * unit
  let fall_edge = (vecmax(time * after_off * outside_off) - t_off) * 1e9
  echo "edge_fall_ns = $&fall_edge"
else
  echo "no unit current edge"
end

* trim DAC currents at each code
let one = vector(32)
let strobe = vector(32)
let code = 0
while code < 32
  let from_t = 2000n + code * 20n + 14n
  let to_t = from_t + 5n
  let i_one = 0
  let i_strobe = 0
  meas tran i_one avg i(vone) from=$&from_t to=$&to_t
  meas tran i_strobe avg i(vstrobe) from=$&from_t to=$&to_t
  let one[code] = -i_one / unit
  let strobe[code] = -i_strobe / unit
  let code = code + 1
end
let threshold_one = one[0]
let threshold_strobe = strobe[0]
echo "threshold_one_u = $&threshold_one"
echo "threshold_strobe_u = $&threshold_strobe"
let mean_one = (one[31] - one[0]) / 31
let mean_strobe = (strobe[31] - strobe[0]) / 31
let code = 0
while code < 31
  let step_one = one[code + 1] - one[code]
  let step_strobe = strobe[code + 1] - strobe[code]
  let dnl_one = step_one / mean_one - 1
  let dnl_strobe = step_strobe / mean_strobe - 1
  echo "step_one_u = $&step_one"
  echo "dnl_one = $&dnl_one"
  echo "step_strobe_u = $&step_strobe"
  echo "dnl_strobe = $&dnl_strobe"
  let code = code + 1
end

* settling of the 15 to 16 step, to a quarter step
let edge_at = 2000n + 16 * 20n
let final = -one[16] * unit
let tolerance = 0.25 * mean_one * unit
let window = (time gt edge_at) * (time lt edge_at + 19n)
let outside = abs(i(vone) - final) gt tolerance
let last_outside = vecmax(time * window * outside)
let settle = (last_outside - edge_at) * 1e9
echo "settle_one_ns = $&settle"

* calibration currents
let pedestal = 0
let half = 0
let both = 0
meas tran pedestal avg i(vcal) from=1650n to=1695n
meas tran half avg i(vcal) from=1750n to=1795n
meas tran both avg i(vcal) from=1850n to=1895n
let pedestal_u = -pedestal / unit
let cal_half_u = (pedestal - half) / unit
let cal_both_u = (pedestal - both) / unit
let pedestal_steps = pedestal_u / mean_one
echo "pedestal_u = $&pedestal_u"
echo "pedestal_steps = $&pedestal_steps"
echo "cal_half_u = $&cal_half_u"
echo "cal_both_u = $&cal_both_u"
.endc
.end
