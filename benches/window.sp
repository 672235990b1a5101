Coincidence window and latency after calibration
.option num_threads=1

* reset released once the bias has settled after the 100 ns ramp
.param release=600n
.include $ROOT/benches/row_fixture.sp
.include $ROOT/benches/stimulus/window_triggers.inc

.tran 0.25n {stop_time}
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save vdd cal_done strobe
+ v(xrow.xpixel0.pulse) v(xrow.xpixel1.pulse) v(xrow.xpixel2.pulse) v(xrow.xpixel3.pulse) v(xrow.xpixel4.pulse) v(xrow.xpixel5.pulse) v(xrow.xpixel6.pulse) v(xrow.xpixel7.pulse) v(xrow.xpixel8.pulse) v(xrow.xpixel9.pulse) v(xrow.xpixel10.pulse) v(xrow.xpixel11.pulse)
run
wrdata window.dat v(vdd) v(cal_done) v(strobe)
+ v(xrow.xpixel0.pulse) v(xrow.xpixel1.pulse) v(xrow.xpixel2.pulse) v(xrow.xpixel3.pulse) v(xrow.xpixel4.pulse) v(xrow.xpixel5.pulse) v(xrow.xpixel6.pulse) v(xrow.xpixel7.pulse) v(xrow.xpixel8.pulse) v(xrow.xpixel9.pulse) v(xrow.xpixel10.pulse) v(xrow.xpixel11.pulse)
.endc
.end
