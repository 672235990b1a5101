Function of the whole row after calibration
.option num_threads=1

* reset released 1 us after the supply ramp ends, the minimum reset time
.param release=1.1u
.include $ROOT/benches/row_fixture.sp
.include $ROOT/benches/stimulus/function_triggers.inc

.tran 0.25n {stop_time}
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save vdd clk rst_n cal_done one strobe vdd#branch
+ v(xrow.xpixel0.pulse) v(xrow.xpixel1.pulse) v(xrow.xpixel2.pulse) v(xrow.xpixel3.pulse) v(xrow.xpixel4.pulse) v(xrow.xpixel5.pulse) v(xrow.xpixel6.pulse) v(xrow.xpixel7.pulse) v(xrow.xpixel8.pulse) v(xrow.xpixel9.pulse) v(xrow.xpixel10.pulse) v(xrow.xpixel11.pulse)
run
wrdata function.dat v(vdd) v(clk) v(rst_n) v(cal_done) v(one) v(strobe) i(vdd)
+ v(xrow.xpixel0.pulse) v(xrow.xpixel1.pulse) v(xrow.xpixel2.pulse) v(xrow.xpixel3.pulse) v(xrow.xpixel4.pulse) v(xrow.xpixel5.pulse) v(xrow.xpixel6.pulse) v(xrow.xpixel7.pulse) v(xrow.xpixel8.pulse) v(xrow.xpixel9.pulse) v(xrow.xpixel10.pulse) v(xrow.xpixel11.pulse)
.endc
.end
