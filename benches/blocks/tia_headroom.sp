TIA and comparator operating point headroom
.option num_threads=1
.include $ROOT/spice/core.sp

VDD vdd 0 {vdd}

* static logic levels
Rhigh vdd high 1k
Rlow low 0 1k

* main input at its pedestal of 0.8 u, replicas at code 16
Xbias_idle vbn_idle vbd_idle vbt_idle vbc_idle 0 0 0 0 vdd vdd 0 bias_gen
Xcal_idle sum_idle 0 0 vbn_idle vdd 0 cal_inject
XCsum_idle sum_idle 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7
Xpix_idle0 sum_idle low vbn_idle 0 unit_source
Xpix_idle1 sum_idle low vbn_idle 0 unit_source
Xpix_idle2 sum_idle low vbn_idle 0 unit_source
Xpix_idle3 sum_idle low vbn_idle 0 unit_source
Xpix_idle4 sum_idle low vbn_idle 0 unit_source
Xpix_idle5 sum_idle low vbn_idle 0 unit_source
Xpix_idle6 sum_idle low vbn_idle 0 unit_source
Xpix_idle7 sum_idle low vbn_idle 0 unit_source
Xpix_idle8 sum_idle low vbn_idle 0 unit_source
Xpix_idle9 sum_idle low vbn_idle 0 unit_source
Xpix_idle10 sum_idle low vbn_idle 0 unit_source
Xpix_idle11 sum_idle low vbn_idle 0 unit_source
Xtrim_one_idle one_idle low low low low high vbn_idle vdd 0 trim_dac thr=0.5
Xtrim_strobe_idle strobe_idle low low low low high vbn_idle vdd 0 trim_dac thr=1.5
Xcore_idle sum_idle one_idle strobe_idle dec_one_idle dec_strobe_idle out_main_idle out_one_idle out_strobe_idle vbt_idle vbc_idle vdd 0 core
Cdec_one_idle dec_one_idle 0 20f
Xload_one_idle dec_one_idle 0 0 vdd vdd load_one_idle sky130_fd_sc_hd__inv_1
Cdec_strobe_idle dec_strobe_idle 0 20f
Xload_strobe_idle dec_strobe_idle 0 0 vdd vdd load_strobe_idle sky130_fd_sc_hd__inv_1

* three pixels on: main input at 3.8 u, replicas at code 16
Xbias_busy vbn_busy vbd_busy vbt_busy vbc_busy 0 0 0 0 vdd vdd 0 bias_gen
Xcal_busy sum_busy 0 0 vbn_busy vdd 0 cal_inject
XCsum_busy sum_busy 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7
Xpix_busy0 sum_busy high vbn_busy 0 unit_source
Xpix_busy1 sum_busy high vbn_busy 0 unit_source
Xpix_busy2 sum_busy high vbn_busy 0 unit_source
Xpix_busy3 sum_busy low vbn_busy 0 unit_source
Xpix_busy4 sum_busy low vbn_busy 0 unit_source
Xpix_busy5 sum_busy low vbn_busy 0 unit_source
Xpix_busy6 sum_busy low vbn_busy 0 unit_source
Xpix_busy7 sum_busy low vbn_busy 0 unit_source
Xpix_busy8 sum_busy low vbn_busy 0 unit_source
Xpix_busy9 sum_busy low vbn_busy 0 unit_source
Xpix_busy10 sum_busy low vbn_busy 0 unit_source
Xpix_busy11 sum_busy low vbn_busy 0 unit_source
Xtrim_one_busy one_busy low low low low high vbn_busy vdd 0 trim_dac thr=0.5
Xtrim_strobe_busy strobe_busy low low low low high vbn_busy vdd 0 trim_dac thr=1.5
Xcore_busy sum_busy one_busy strobe_busy dec_one_busy dec_strobe_busy out_main_busy out_one_busy out_strobe_busy vbt_busy vbc_busy vdd 0 core
Cdec_one_busy dec_one_busy 0 20f
Xload_one_busy dec_one_busy 0 0 vdd vdd load_one_busy sky130_fd_sc_hd__inv_1
Cdec_strobe_busy dec_strobe_busy 0 20f
Xload_strobe_busy dec_strobe_busy 0 0 vdd vdd load_strobe_busy sky130_fd_sc_hd__inv_1

.control
set num_threads=1
op

* stop on an operating point that left the summing nodes at a rail
if v(sum_idle) < 0.1 or v(sum_idle) > 1.0 or v(sum_busy) < 0.1 or v(sum_busy) > 1.0
  echo error: no valid operating point
  quit 1
end
print v(sum_idle) v(sum_busy) v(out_main_idle) v(out_main_busy)

* V_DS - V_DSAT of the main TIA at 0.8 u
let headroom_xmb1_idle_mv = (abs(@m.xcore_idle.xmain.xmb1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore_idle.xmain.xmb1.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
echo headroom_xmb1_idle_mv = $&headroom_xmb1_idle_mv
let headroom_xmb2_idle_mv = (abs(@m.xcore_idle.xmain.xmb2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore_idle.xmain.xmb2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
echo headroom_xmb2_idle_mv = $&headroom_xmb2_idle_mv
let headroom_xmb3_idle_mv = (abs(@m.xcore_idle.xmain.xmb3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore_idle.xmain.xmb3.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
echo headroom_xmb3_idle_mv = $&headroom_xmb3_idle_mv
let headroom_xmb4_idle_mv = (abs(@m.xcore_idle.xmain.xmb4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore_idle.xmain.xmb4.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
echo headroom_xmb4_idle_mv = $&headroom_xmb4_idle_mv
let headroom_xm1_idle_mv = (abs(@m.xcore_idle.xmain.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore_idle.xmain.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
echo headroom_xm1_idle_mv = $&headroom_xm1_idle_mv
let headroom_xm5_idle_mv = (abs(@m.xcore_idle.xmain.xm5.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore_idle.xmain.xm5.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
echo headroom_xm5_idle_mv = $&headroom_xm5_idle_mv
let headroom_xm2_idle_mv = (abs(@m.xcore_idle.xmain.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcore_idle.xmain.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1e3
echo headroom_xm2_idle_mv = $&headroom_xm2_idle_mv
let headroom_xmp2_idle_mv = (abs(@m.xcore_idle.xmain.xmp2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore_idle.xmain.xmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
echo headroom_xmp2_idle_mv = $&headroom_xmp2_idle_mv
let headroom_xm3_idle_mv = (abs(@m.xcore_idle.xmain.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore_idle.xmain.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
echo headroom_xm3_idle_mv = $&headroom_xm3_idle_mv
let headroom_xm4_idle_mv = (abs(@m.xcore_idle.xmain.xm4.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcore_idle.xmain.xm4.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1e3
echo headroom_xm4_idle_mv = $&headroom_xm4_idle_mv
let headroom_xmf_idle_mv = (abs(@m.xcore_idle.xmain.xmf.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore_idle.xmain.xmf.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
echo headroom_xmf_idle_mv = $&headroom_xmf_idle_mv
let headroom_xmpf_idle_mv = (abs(@m.xcore_idle.xmain.xmpf.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore_idle.xmain.xmpf.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
echo headroom_xmpf_idle_mv = $&headroom_xmpf_idle_mv

* V_DS - V_DSAT of the main TIA at 3.8 u
let headroom_xmb1_3u8_mv = (abs(@m.xcore_busy.xmain.xmb1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore_busy.xmain.xmb1.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
echo headroom_xmb1_3u8_mv = $&headroom_xmb1_3u8_mv
let headroom_xmb2_3u8_mv = (abs(@m.xcore_busy.xmain.xmb2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore_busy.xmain.xmb2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
echo headroom_xmb2_3u8_mv = $&headroom_xmb2_3u8_mv
let headroom_xmb3_3u8_mv = (abs(@m.xcore_busy.xmain.xmb3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore_busy.xmain.xmb3.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
echo headroom_xmb3_3u8_mv = $&headroom_xmb3_3u8_mv
let headroom_xmb4_3u8_mv = (abs(@m.xcore_busy.xmain.xmb4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore_busy.xmain.xmb4.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
echo headroom_xmb4_3u8_mv = $&headroom_xmb4_3u8_mv
let headroom_xm1_3u8_mv = (abs(@m.xcore_busy.xmain.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore_busy.xmain.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
echo headroom_xm1_3u8_mv = $&headroom_xm1_3u8_mv
let headroom_xm5_3u8_mv = (abs(@m.xcore_busy.xmain.xm5.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore_busy.xmain.xm5.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
echo headroom_xm5_3u8_mv = $&headroom_xm5_3u8_mv
let headroom_xm2_3u8_mv = (abs(@m.xcore_busy.xmain.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcore_busy.xmain.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1e3
echo headroom_xm2_3u8_mv = $&headroom_xm2_3u8_mv
let headroom_xmp2_3u8_mv = (abs(@m.xcore_busy.xmain.xmp2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore_busy.xmain.xmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
echo headroom_xmp2_3u8_mv = $&headroom_xmp2_3u8_mv
let headroom_xm3_3u8_mv = (abs(@m.xcore_busy.xmain.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore_busy.xmain.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
echo headroom_xm3_3u8_mv = $&headroom_xm3_3u8_mv
let headroom_xm4_3u8_mv = (abs(@m.xcore_busy.xmain.xm4.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcore_busy.xmain.xm4.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1e3
echo headroom_xm4_3u8_mv = $&headroom_xm4_3u8_mv
let headroom_xmf_3u8_mv = (abs(@m.xcore_busy.xmain.xmf.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore_busy.xmain.xmf.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
echo headroom_xmf_3u8_mv = $&headroom_xmf_3u8_mv
let headroom_xmpf_3u8_mv = (abs(@m.xcore_busy.xmain.xmpf.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore_busy.xmain.xmpf.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
echo headroom_xmpf_3u8_mv = $&headroom_xmpf_3u8_mv
* V_DS - V_DSAT of the ONE comparator's tail and input pair, idle and at 3.8 u
let headroom_comp_xm0_idle_mv = (abs(@m.xcore_idle.xcomp_one.xm0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore_idle.xcomp_one.xm0.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
echo headroom_comp_xm0_idle_mv = $&headroom_comp_xm0_idle_mv
let headroom_comp_xm1_idle_mv = (abs(@m.xcore_idle.xcomp_one.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcore_idle.xcomp_one.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1e3
echo headroom_comp_xm1_idle_mv = $&headroom_comp_xm1_idle_mv
let headroom_comp_xm2_idle_mv = (abs(@m.xcore_idle.xcomp_one.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcore_idle.xcomp_one.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1e3
echo headroom_comp_xm2_idle_mv = $&headroom_comp_xm2_idle_mv
let headroom_comp_xm0_3u8_mv = (abs(@m.xcore_busy.xcomp_one.xm0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore_busy.xcomp_one.xm0.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
echo headroom_comp_xm0_3u8_mv = $&headroom_comp_xm0_3u8_mv
let headroom_comp_xm1_3u8_mv = (abs(@m.xcore_busy.xcomp_one.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcore_busy.xcomp_one.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1e3
echo headroom_comp_xm1_3u8_mv = $&headroom_comp_xm1_3u8_mv
let headroom_comp_xm2_3u8_mv = (abs(@m.xcore_busy.xcomp_one.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcore_busy.xcomp_one.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1e3
echo headroom_comp_xm2_3u8_mv = $&headroom_comp_xm2_3u8_mv
.endc
.end
