Thresholds before and after trim from current ramps
.option num_threads=1

.include $ROOT/benches/supply_fixture.sp

.include $ROOT/benches/stimulus/threshold_ramp.inc

* detection core, bias, trim and logic of the row
Xcdc sum vbn vbd one strobe dec_one dec_strobe cal_done cal_half cal_one
+ t_one0 t_one1 t_one2 t_one3 t_one4 t_strobe0 t_strobe1 t_strobe2 t_strobe3 t_strobe4
+ w0 w1 w2 w3 w4 width_start width_sample width_done vdd 0 cdc
Xlogic clk rst_n dec_one dec_strobe width_done
+ t_one0 t_one1 t_one2 t_one3 t_one4 t_strobe0 t_strobe1 t_strobe2 t_strobe3 t_strobe4
+ w0 w1 w2 w3 w4 width_start width_sample cal_half cal_one cal_done vdd 0 cal_logic

* Load SUM with the row's 0.5 pF and the twelve pixel unit sources. They stay off until every
* ramp has run, then switch on one at a time so that the mean of their currents, each taken with
* one unit at the main input, is the unit of the run. The pixel monostables never fire here and
* are left out to save run time.
XCsum sum 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7
Vpixel0 sum drain0 0
Rpixel_on0 pixel_on_source0 pixel_on0 1k
Xpixel0 drain0 pixel_on0 vbn 0 unit_source
Vpixel1 sum drain1 0
Rpixel_on1 pixel_on_source1 pixel_on1 1k
Xpixel1 drain1 pixel_on1 vbn 0 unit_source
Vpixel2 sum drain2 0
Rpixel_on2 pixel_on_source2 pixel_on2 1k
Xpixel2 drain2 pixel_on2 vbn 0 unit_source
Vpixel3 sum drain3 0
Rpixel_on3 pixel_on_source3 pixel_on3 1k
Xpixel3 drain3 pixel_on3 vbn 0 unit_source
Vpixel4 sum drain4 0
Rpixel_on4 pixel_on_source4 pixel_on4 1k
Xpixel4 drain4 pixel_on4 vbn 0 unit_source
Vpixel5 sum drain5 0
Rpixel_on5 pixel_on_source5 pixel_on5 1k
Xpixel5 drain5 pixel_on5 vbn 0 unit_source
Vpixel6 sum drain6 0
Rpixel_on6 pixel_on_source6 pixel_on6 1k
Xpixel6 drain6 pixel_on6 vbn 0 unit_source
Vpixel7 sum drain7 0
Rpixel_on7 pixel_on_source7 pixel_on7 1k
Xpixel7 drain7 pixel_on7 vbn 0 unit_source
Vpixel8 sum drain8 0
Rpixel_on8 pixel_on_source8 pixel_on8 1k
Xpixel8 drain8 pixel_on8 vbn 0 unit_source
Vpixel9 sum drain9 0
Rpixel_on9 pixel_on_source9 pixel_on9 1k
Xpixel9 drain9 pixel_on9 vbn 0 unit_source
Vpixel10 sum drain10 0
Rpixel_on10 pixel_on_source10 pixel_on10 1k
Xpixel10 drain10 pixel_on10 vbn 0 unit_source
Vpixel11 sum drain11 0
Rpixel_on11 pixel_on_source11 pixel_on11 1k
Xpixel11 drain11 pixel_on11 vbn 0 unit_source

* output loads: 20 fF and a kit inverter each
XCload_one one 0 sky130_fd_pr__cap_mim_m3_1 W=3.0 L=3.0
Xload_one one 0 0 vbench vbench one_load sky130_fd_sc_hd__inv_2
XCload_strobe strobe 0 sky130_fd_pr__cap_mim_m3_1 W=3.0 L=3.0
Xload_strobe strobe 0 0 vbench vbench strobe_load sky130_fd_sc_hd__inv_2

* ramp sunk from SUM, in nominal units; the post script divides by the measured unit
Vramp_meter sum ramp_sink 0
Bramp ramp_sink 0 I = v(ramp) * 20u

.tran 0.25n {stop_time} 0 2n
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save vdd cal_done dec_one dec_strobe i(vramp_meter) i(vpixel0) i(vpixel1) i(vpixel2) i(vpixel3) i(vpixel4) i(vpixel5)
+ i(vpixel6) i(vpixel7) i(vpixel8) i(vpixel9) i(vpixel10) i(vpixel11)
run
wrdata threshold.dat v(vdd) i(vramp_meter) v(cal_done) v(dec_one) v(dec_strobe)
+ i(vpixel0) i(vpixel1) i(vpixel2) i(vpixel3) i(vpixel4) i(vpixel5)
+ i(vpixel6) i(vpixel7) i(vpixel8) i(vpixel9) i(vpixel10) i(vpixel11)
.endc
.end
