Start-up of the whole cdc on fast and slow supply ramps
.include $ROOT/spice/pixel_cell.sp
.include $ROOT/spice/core.sp
.include $ROOT/spice/cdc.sp

* cdc with every bias load, logic inputs at their reset levels
.subckt held VDD VSS VBN
Xcdc SUM VBN VBD ONE STROBE DEC_ONE DEC_STROBE LOW LOW LOW
+ LOW LOW LOW LOW HIGH LOW LOW LOW LOW HIGH
+ LOW LOW LOW LOW HIGH LOW LOW WIDTH_DONE VDD VSS cdc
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

* supply ramp through 1 ohm, 100 ns in the first run and 100 us in the second
.param ramp_time=100n
Vdd vdd_source 0 pwl(0 0 {ramp_time} {vdd})
Rdd vdd_source vdd 1
Xheld vdd 0 vbn held

* unit current meter: a unit source mirrored from VBN into 0.6 V
Xunit meter vdd vbn 0 unit_source
Vmeter meter 0 0.6

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save vdd i(vmeter) xheld.xcdc.out_main xheld.xcdc.out_one xheld.xcdc.out_strobe

* fast ramp, then 2 us at the final level
tran 0.1n 2.1u 0 1n
wrdata startup_fast.dat v(vdd) i(vmeter) v(xheld.xcdc.out_main) v(xheld.xcdc.out_one) v(xheld.xcdc.out_strobe)

* slow ramp in a run of its own, with the same mismatch
alterparam ramp_time=100u
reset
tran 1n 102u 0 50n
wrdata startup_slow.dat v(vdd) i(vmeter) v(xheld.xcdc.out_main) v(xheld.xcdc.out_one) v(xheld.xcdc.out_strobe)
.endc
.end
