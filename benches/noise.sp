Main TIA input noise
.option num_threads=1
* ngspice runs no noise analysis with KLU, which the configurations select: take the sparse solver
.option sparse
.include $ROOT/spice/core.sp

VDD vdd 0 {vdd}
Xbias VBN VBD VBT VBC 0 0 0 0 vdd vdd 0 bias_gen

* main input network at its pedestal
Xcal sum 0 0 VBN vdd 0 cal_inject
XCsum sum 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7
Xpix0 sum 0 VBN 0 unit_source
Xpix1 sum 0 VBN 0 unit_source
Xpix2 sum 0 VBN 0 unit_source
Xpix3 sum 0 VBN 0 unit_source
Xpix4 sum 0 VBN 0 unit_source
Xpix5 sum 0 VBN 0 unit_source
Xpix6 sum 0 VBN 0 unit_source
Xpix7 sum 0 VBN 0 unit_source
Xpix8 sum 0 VBN 0 unit_source
Xpix9 sum 0 VBN 0 unit_source
Xpix10 sum 0 VBN 0 unit_source
Xpix11 sum 0 VBN 0 unit_source

* replicas at code 16
Xtrim_one in_one 0 0 0 0 vdd VBN vdd 0 trim_dac thr=0.5
Xtrim_strobe in_strobe 0 0 0 0 vdd VBN vdd 0 trim_dac thr=1.5

* core with both comparators on the main output
Xcore sum in_one in_strobe dec_one dec_strobe out_main out_one out_strobe VBT VBC vdd 0 core

* test current into the summing node
Itest 0 sum dc 0 ac 1

.control
set num_threads=1
set sqrnoise = false

* transimpedance from the summing node to OUT_MAIN
ac dec 20 1e4 1e10
let transimpedance = mag(v(out_main))
wrdata transimpedance.txt transimpedance

* output noise spectrum, with a summary for each device
noise v(out_main) Itest dec 20 1e4 1e10 1
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum

* list the noise of every device, so that the post script can check each poly resistor by its
* name pattern, which extraction keeps
setplot noise2
print all > noise_devices.txt
.endc
.end
