Thresholds before and after trim from current ramps
.option num_threads=1

* reset held through the untrimmed ramps
.param release=1.5u
.include $ROOT/benches/row_fixture.sp
.include $ROOT/benches/stimulus/threshold_ramp.inc

* no photons
Vhit0 hit0 0 0
Vhit1 hit1 0 0
Vhit2 hit2 0 0
Vhit3 hit3 0 0
Vhit4 hit4 0 0
Vhit5 hit5 0 0
Vhit6 hit6 0 0
Vhit7 hit7 0 0
Vhit8 hit8 0 0
Vhit9 hit9 0 0
Vhit10 hit10 0 0
Vhit11 hit11 0 0

* unit meter: a unit source mirrored from VBN, its drain held at the SUM voltage
Xunit meter vbench vbn 0 unit_source
Vunit meter meter_source 0
Emeter meter_source 0 sum 0 1

* ramp into SUM in units of the measured unit current
Bramp sum 0 I = -v(ramp) * i(Vunit)

.tran 1n {stop_time}
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save vdd ramp cal_done xrow.dec_one xrow.dec_strobe
run
wrdata threshold.dat v(vdd) v(ramp) v(cal_done) v(xrow.dec_one) v(xrow.dec_strobe)
.endc
.end
