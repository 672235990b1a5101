Thresholds before and after trim from current ramps
.option num_threads=1

* reset held through the untrimmed ramps
.param release=850n
.include $ROOT/benches/supply_fixture.sp
.include $ROOT/benches/stimulus/threshold_ramp.inc

* detection core, bias, trim and logic of the row
Xcdc sum vbn vbd one strobe dec_one dec_strobe cal_done cal_half cal_one
+ t_one0 t_one1 t_one2 t_one3 t_one4 t_strobe0 t_strobe1 t_strobe2 t_strobe3 t_strobe4
+ w0 w1 w2 w3 w4 width_start width_done vdd 0 cdc
Xlogic clk rst_n dec_one dec_strobe width_done
+ t_one0 t_one1 t_one2 t_one3 t_one4 t_strobe0 t_strobe1 t_strobe2 t_strobe3 t_strobe4
+ w0 w1 w2 w3 w4 width_start cal_half cal_one cal_done vdd 0 cal_logic

* Load SUM with the row's 0.5 pF and the pixels' idle unit sources. No pixel fires here, so
* the pixel monostables are left out to save run time.
XCsum sum 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7
Rpixel_off vss_off 0 1
Xpixel0 sum vss_off vbn 0 unit_source
Xpixel1 sum vss_off vbn 0 unit_source
Xpixel2 sum vss_off vbn 0 unit_source
Xpixel3 sum vss_off vbn 0 unit_source
Xpixel4 sum vss_off vbn 0 unit_source
Xpixel5 sum vss_off vbn 0 unit_source
Xpixel6 sum vss_off vbn 0 unit_source
Xpixel7 sum vss_off vbn 0 unit_source
Xpixel8 sum vss_off vbn 0 unit_source
Xpixel9 sum vss_off vbn 0 unit_source
Xpixel10 sum vss_off vbn 0 unit_source
Xpixel11 sum vss_off vbn 0 unit_source

* output loads: 20 fF and a kit inverter each
XCload_one one 0 sky130_fd_pr__cap_mim_m3_1 W=3.0 L=3.0
Xload_one one 0 0 vbench vbench one_load sky130_fd_sc_hd__inv_2
XCload_strobe strobe 0 sky130_fd_pr__cap_mim_m3_1 W=3.0 L=3.0
Xload_strobe strobe 0 0 vbench vbench strobe_load sky130_fd_sc_hd__inv_2

* unit meter: a unit source mirrored from VBN, its drain held at the SUM voltage
Xunit meter vbench vbn 0 unit_source
Vunit meter meter_source 0
Emeter meter_source 0 sum 0 1

* ramp into SUM in units of the measured unit current
Bramp sum 0 I = -v(ramp) * i(Vunit)

.tran 0.25n {stop_time}
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save vdd ramp cal_done dec_one dec_strobe
run
wrdata threshold.dat v(vdd) v(ramp) v(cal_done) v(dec_one) v(dec_strobe)
.endc
.end
