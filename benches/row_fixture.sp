* Whole-row bench fixture
.include $ROOT/benches/supply_fixture.sp
.include $ROOT/spice/pixel_cell.sp
.include $ROOT/spice/coincidence_row.sp
.include $ROOT/benches/spad_model.sp

* SPAD front ends
Xspad0 hit0 trig0 vbench 0 spad_front
Xspad1 hit1 trig1 vbench 0 spad_front
Xspad2 hit2 trig2 vbench 0 spad_front
Xspad3 hit3 trig3 vbench 0 spad_front
Xspad4 hit4 trig4 vbench 0 spad_front
Xspad5 hit5 trig5 vbench 0 spad_front
Xspad6 hit6 trig6 vbench 0 spad_front
Xspad7 hit7 trig7 vbench 0 spad_front
Xspad8 hit8 trig8 vbench 0 spad_front
Xspad9 hit9 trig9 vbench 0 spad_front
Xspad10 hit10 trig10 vbench 0 spad_front
Xspad11 hit11 trig11 vbench 0 spad_front

* row
Xrow trig0 trig1 trig2 trig3 trig4 trig5 trig6 trig7 trig8 trig9 trig10 trig11
+ clk rst_n one strobe cal_done sum vbn vdd 0 coincidence_row

* output loads: 20 fF and a kit inverter each
XCload_one one 0 sky130_fd_pr__cap_mim_m3_1 W=3.0 L=3.0
Xload_one one 0 0 vbench vbench one_load sky130_fd_sc_hd__inv_2
XCload_strobe strobe 0 sky130_fd_pr__cap_mim_m3_1 W=3.0 L=3.0
Xload_strobe strobe 0 0 vbench vbench strobe_load sky130_fd_sc_hd__inv_2
XCload_cal_done cal_done 0 sky130_fd_pr__cap_mim_m3_1 W=3.0 L=3.0
Xload_cal_done cal_done 0 0 vbench vbench cal_done_load sky130_fd_sc_hd__inv_2
