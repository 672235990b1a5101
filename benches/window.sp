Coincidence window and latency after calibration
.option num_threads=1

.include $ROOT/benches/row_fixture.sp
.include $ROOT/benches/stimulus/window_triggers.inc
.include $ROOT/benches/step_pacer.sp

.tran 0.05n {stop_time} 0 1n
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save vdd cal_done strobe
+ xrow.t_one0 xrow.t_one1 xrow.t_one2 xrow.t_one3 xrow.t_one4 xrow.t_strobe0 xrow.t_strobe1 xrow.t_strobe2 xrow.t_strobe3 xrow.t_strobe4 xrow.w0 xrow.w1 xrow.w2 xrow.w3 xrow.w4
+ v(xrow.xpixel0.pulse) v(xrow.xpixel1.pulse) v(xrow.xpixel2.pulse) v(xrow.xpixel3.pulse) v(xrow.xpixel4.pulse) v(xrow.xpixel5.pulse) v(xrow.xpixel6.pulse) v(xrow.xpixel7.pulse) v(xrow.xpixel8.pulse) v(xrow.xpixel9.pulse) v(xrow.xpixel10.pulse) v(xrow.xpixel11.pulse)
run
wrdata window.dat v(vdd) v(cal_done) v(strobe)
+ v(xrow.t_one0) v(xrow.t_one1) v(xrow.t_one2) v(xrow.t_one3) v(xrow.t_one4) v(xrow.t_strobe0) v(xrow.t_strobe1) v(xrow.t_strobe2) v(xrow.t_strobe3) v(xrow.t_strobe4) v(xrow.w0) v(xrow.w1) v(xrow.w2) v(xrow.w3) v(xrow.w4)
+ v(xrow.xpixel0.pulse) v(xrow.xpixel1.pulse) v(xrow.xpixel2.pulse) v(xrow.xpixel3.pulse) v(xrow.xpixel4.pulse) v(xrow.xpixel5.pulse) v(xrow.xpixel6.pulse) v(xrow.xpixel7.pulse) v(xrow.xpixel8.pulse) v(xrow.xpixel9.pulse) v(xrow.xpixel10.pulse) v(xrow.xpixel11.pulse)
.endc
.end
