Untrimmed thresholds from a slow DC sweep
.option num_threads=1
.include $ROOT/spice/core.sp

VDD vdd 0 {vdd}
Rhigh vdd high 1k
Rlow low 0 1k
Xbias VBN VBD VBT VBC low low low low high vdd 0 bias_gen

* main input network at its pedestal, twelve idle pixels
Xcal sum low low VBN vdd 0 cal_inject
XCsum sum 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7
Xpix0 sum low VBN 0 unit_source
Xpix1 sum low VBN 0 unit_source
Xpix2 sum low VBN 0 unit_source
Xpix3 sum low VBN 0 unit_source
Xpix4 sum low VBN 0 unit_source
Xpix5 sum low VBN 0 unit_source
Xpix6 sum low VBN 0 unit_source
Xpix7 sum low VBN 0 unit_source
Xpix8 sum low VBN 0 unit_source
Xpix9 sum low VBN 0 unit_source
Xpix10 sum low VBN 0 unit_source
Xpix11 sum low VBN 0 unit_source

* replicas at code 16, as in reset
Xtrim_one in_one low low low low high VBN vdd 0 trim_dac thr=0.5
Xtrim_strobe in_strobe low low low low high VBN vdd 0 trim_dac thr=1.5

* core with its decision loads
Xcore sum in_one in_strobe dec_one dec_strobe out_main out_one out_strobe VBT VBC vdd 0 core
XCdec_one dec_one 0 sky130_fd_pr__cap_mim_m3_1 W=3.0 L=3.0
Xload_one dec_one 0 0 vdd vdd load_one sky130_fd_sc_hd__inv_1
XCdec_strobe dec_strobe 0 sky130_fd_pr__cap_mim_m3_1 W=3.0 L=3.0
Xload_strobe dec_strobe 0 0 vdd vdd load_strobe sky130_fd_sc_hd__inv_1

* unit meter: a unit source mirrored from VBN, its drain at the input level
Xunit meter high VBN 0 unit_source
Vmeter meter 0 0.45

* test current sunk from SUM, from a sourced 1.2 u so that a threshold below zero is found
Itest sum 0 dc 0

.control
set num_threads=1
dc Itest -24u 48u 0.05u
let half = v(vdd)[0] / 2
let unit = -i(vmeter)[0]
* a measure that finds no crossing leaves its 1 A mark, far outside the sweep
let trip_one = 1
let trip_strobe = 1
meas dc trip_one when v(dec_one)=half rise=1
meas dc trip_strobe when v(dec_strobe)=half rise=1
if trip_one > 0.5 | trip_strobe > 0.5 | unit <= 0
  echo error: a decision never switches in the sweep
  quit 1
end
let untrimmed_one = trip_one / unit - 0.5
let untrimmed_strobe = trip_strobe / unit - 1.5
let unit_ua = unit * 1e6
echo "unit_ua = $&unit_ua"
echo "untrimmed_one = $&untrimmed_one"
echo "untrimmed_strobe = $&untrimmed_strobe"
.endc
.end
