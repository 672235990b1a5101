Start-up of the whole cdc on fast and slow supply ramps
.include $ROOT/spice/pixel_cell.sp
.include $ROOT/spice/core.sp
.include $ROOT/spice/cdc.sp

* cdc with every bias load, logic inputs at their reset levels
.subckt held VDD VSS VBN
Xcdc SUM VBN VBD ONE STROBE DEC_ONE DEC_STROBE LOW LOW LOW
+ LOW LOW LOW LOW HIGH LOW LOW LOW LOW HIGH
+ LOW LOW LOW LOW HIGH LOW WIDTH_DONE VDD VSS cdc
Xpixel0 LOW LOW SUM VBN VBD VDD VSS pixel_cell
Xpixel1 LOW LOW SUM VBN VBD VDD VSS pixel_cell
Xpixel2 LOW LOW SUM VBN VBD VDD VSS pixel_cell
Xpixel3 LOW LOW SUM VBN VBD VDD VSS pixel_cell
Xpixel4 LOW LOW SUM VBN VBD VDD VSS pixel_cell
Xpixel5 LOW LOW SUM VBN VBD VDD VSS pixel_cell
Xpixel6 LOW LOW SUM VBN VBD VDD VSS pixel_cell
Xpixel7 LOW LOW SUM VBN VBD VDD VSS pixel_cell
Xpixel8 LOW LOW SUM VBN VBD VDD VSS pixel_cell
Xpixel9 LOW LOW SUM VBN VBD VDD VSS pixel_cell
Xpixel10 LOW LOW SUM VBN VBD VDD VSS pixel_cell
Xpixel11 LOW LOW SUM VBN VBD VDD VSS pixel_cell
XCsum SUM VSS sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 $ 0.5 pF summing wire
Rlow LOW VSS 1k
Rhigh HIGH VDD 1k
.ends held

* supplies: 100 ns and 100 us ramps through 1 ohm
Vdd_fast vdd_fast_src 0 pwl(0 0 100n {vdd})
Rdd_fast vdd_fast_src vdd_fast 1
Vdd_slow vdd_slow_src 0 pwl(0 0 100u {vdd})
Rdd_slow vdd_slow_src vdd_slow 1
Xfast vdd_fast 0 vbn_fast held
Xslow vdd_slow 0 vbn_slow held

* unit current meters: a unit source mirrored from VBN into 0.6 V
Xunit_fast meter_fast vdd_fast vbn_fast 0 unit_source
Vmeter_fast meter_fast 0 0.6
Xunit_slow meter_slow vdd_slow vbn_slow 0 unit_source
Vmeter_slow meter_slow 0 0.6

.tran 1n 102u 0 10n
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata startup.dat v(vdd_fast) v(vdd_slow) i(vmeter_fast) i(vmeter_slow)
+ v(xfast.xcdc.out_main) v(xfast.xcdc.out_one) v(xfast.xcdc.out_strobe)
+ v(xslow.xcdc.out_main) v(xslow.xcdc.out_one) v(xslow.xcdc.out_strobe)
.endc
.end
