TIA block response
.option num_threads=1 method=gear
.include $ROOT/spice/core.sp

VDD vdd 0 {vdd}
Vcore vdd_core 0 {vdd}

* bias and input network of the main TIA
Xbias VBN VBD VBT VBC 0 0 0 0 vdd vdd 0 bias_gen
Xcal sum 0 0 VBN vdd 0 cal_inject
XCsum sum 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7
Vsense sum pix 0

* one pixel for 40 ns, then one for 2.5 ns, then all twelve for 2.5 ns
Vone en_one_src 0 pwl(0 0 10n 0 10.08n {vdd} 50n {vdd} 50.08n 0 70n 0 70.08n {vdd} 72.5n {vdd} 72.58n 0 100n 0 100.08n {vdd} 102.5n {vdd} 102.58n 0)
Ren_one en_one_src en_one 1k
Vall en_all_src 0 pwl(0 0 100n 0 100.08n {vdd} 102.5n {vdd} 102.58n 0)
Ren_all en_all_src en_all 1k
Xpix0 pix en_one VBN 0 unit_source
Xpix1 pix en_all VBN 0 unit_source
Xpix2 pix en_all VBN 0 unit_source
Xpix3 pix en_all VBN 0 unit_source
Xpix4 pix en_all VBN 0 unit_source
Xpix5 pix en_all VBN 0 unit_source
Xpix6 pix en_all VBN 0 unit_source
Xpix7 pix en_all VBN 0 unit_source
Xpix8 pix en_all VBN 0 unit_source
Xpix9 pix en_all VBN 0 unit_source
Xpix10 pix en_all VBN 0 unit_source
Xpix11 pix en_all VBN 0 unit_source

* replicas at code 16
Xtrim_one in_one 0 0 0 0 vdd VBN vdd 0 trim_dac thr=0.5
Xtrim_strobe in_strobe 0 0 0 0 vdd VBN vdd 0 trim_dac thr=1.5

* the main TIA under test inside the core, its decisions each loaded by 20 fF and a kit inverter
Xcore sum in_one in_strobe dec_one dec_strobe out out_one out_strobe VBT VBC vdd_core 0 core
XCdec_one dec_one 0 sky130_fd_pr__cap_mim_m3_1 W=3.0 L=3.0
Xload_one dec_one 0 0 vdd vdd load_one sky130_fd_sc_hd__inv_1
XCdec_strobe dec_strobe 0 sky130_fd_pr__cap_mim_m3_1 W=3.0 L=3.0
Xload_strobe dec_strobe 0 0 vdd vdd load_strobe sky130_fd_sc_hd__inv_1

.save v(out) v(sum) i(Vsense) i(Vcore)

.control
set num_threads=1
tran 5p 125n 0 20p

* idle level and current
meas tran idle_out avg v(out) from=6n to=9.5n
meas tran idle_in avg v(sum) from=6n to=9.5n
meas tran idle_current avg i(Vcore) from=6n to=9.5n
let core_idle_ma = -idle_current*1e3

* settled response to one unit
meas tran unit_current avg i(Vsense) from=45n to=49.5n
meas tran one_out avg v(out) from=45n to=49.5n
meas tran one_in avg v(sum) from=45n to=49.5n
let unit_ua = unit_current*1e6
let transimpedance_kohm = (idle_out - one_out)/unit_current/1e3
let zin_ohm = (idle_in - one_in)/unit_current
let volts_per_unit = idle_out - one_out

* one-unit 2.5 ns pulse
meas tran one_edge when i(Vsense)=10u rise=1 from=69n
meas tran one_low min v(out) from=70n to=76n
let one_swing = idle_out - one_low
let one_10 = idle_out - 0.1*one_swing
let one_50 = idle_out - 0.5*one_swing
let one_90 = idle_out - 0.9*one_swing
meas tran one_t10 when v(out)=one_10 fall=1 from=70n
meas tran one_t50 when v(out)=one_50 fall=1 from=70n
meas tran one_t90 when v(out)=one_90 fall=1 from=70n
let rise_one_ns = (one_t90 - one_t10)*1e9
let delay_one_ns = (one_t50 - one_edge)*1e9
let time_constant_ns = rise_one_ns/2.2
let peak_one_units = one_swing/volts_per_unit

* twelve-unit 2.5 ns pulse
meas tran full_edge when i(Vsense)=120u rise=1 from=99n
meas tran full_fall when i(Vsense)=120u fall=1 from=101n
meas tran full_low min v(out) from=100n to=106n
let full_swing = idle_out - full_low
let full_10 = idle_out - 0.1*full_swing
let full_50 = idle_out - 0.5*full_swing
let full_90 = idle_out - 0.9*full_swing
meas tran full_t10 when v(out)=full_10 fall=1 from=99n
meas tran full_t50 when v(out)=full_50 fall=1 from=99n
meas tran full_t90 when v(out)=full_90 fall=1 from=99n
let rise_full_ns = (full_t90 - full_t10)*1e9
let delay_full_ns = (full_t50 - full_edge)*1e9

* recovery to within 0.1 unit of idle after the twelve-unit pulse
let deviation = abs(v(out) - idle_out) - 0.1*volts_per_unit
let recovered = -1
meas tran recovered when deviation=0 cross=last from=full_fall
let recovery_ns = (recovered - full_fall)*1e9

if recovered > 0
  echo core_idle_ma = $&core_idle_ma
  echo idle_in_v = $&idle_in
  echo idle_out_v = $&idle_out
  echo unit_ua = $&unit_ua
  echo transimpedance_kohm = $&transimpedance_kohm
  echo zin_ohm = $&zin_ohm
  echo rise_one_ns = $&rise_one_ns
  echo delay_one_ns = $&delay_one_ns
  echo time_constant_ns = $&time_constant_ns
  echo peak_one_units = $&peak_one_units
  echo rise_full_ns = $&rise_full_ns
  echo delay_full_ns = $&delay_full_ns
  echo recovery_ns = $&recovery_ns
else
  echo error: the output never settled after the twelve-unit pulse
  quit 1
end
.endc
.end
