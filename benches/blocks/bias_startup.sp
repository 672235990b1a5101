* Bias start-up on fast and slow supply ramps
.option num_threads=1

* circuit on the 100n ramp
VDD_fast VDD_fast 0 PWL(0 0 100n {vdd})
VLOAD_fast VDDL_fast 0 PWL(0 0 100n {vdd})
XBIAS_fast VBN_fast VBD_fast VBT_fast VBC_fast 0 0 0 0 VDDL_fast VDD_fast 0 bias_gen
VUNIT_fast D_fast 0 0.6
XUNIT_fast D_fast VDDL_fast VBN_fast 0 unit_source
XPIX1_fast SUM_fast 0 VBN_fast 0 unit_source
XPIX2_fast SUM_fast 0 VBN_fast 0 unit_source
XPIX3_fast SUM_fast 0 VBN_fast 0 unit_source
XPIX4_fast SUM_fast 0 VBN_fast 0 unit_source
XPIX5_fast SUM_fast 0 VBN_fast 0 unit_source
XPIX6_fast SUM_fast 0 VBN_fast 0 unit_source
XPIX7_fast SUM_fast 0 VBN_fast 0 unit_source
XPIX8_fast SUM_fast 0 VBN_fast 0 unit_source
XPIX9_fast SUM_fast 0 VBN_fast 0 unit_source
XPIX10_fast SUM_fast 0 VBN_fast 0 unit_source
XPIX11_fast SUM_fast 0 VBN_fast 0 unit_source
VSUM_fast SUM_fast 0 0.6
XONE_fast REF_fast 0 0 0 0 VDDL_fast VBN_fast VDDL_fast 0 trim_dac thr=0.5
XSTROBE_fast REF_fast 0 0 0 0 VDDL_fast VBN_fast VDDL_fast 0 trim_dac thr=1.5
XCAL_fast REF_fast 0 0 VBN_fast VDDL_fast 0 cal_inject
VREF_fast REF_fast 0 0.6
XTIA1_fast VDDL_fast VBT_fast 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTIA2_fast VDDL_fast VBT_fast 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTIA3_fast VDDL_fast VBT_fast 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCMP1_fast VDDL_fast VBC_fast 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCMP2_fast VDDL_fast VBC_fast 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDLY1_fast 0 OUT1_fast VBD_fast VDDL_fast 0 delay_cell
XDLY2_fast 0 OUT2_fast VBD_fast VDDL_fast 0 delay_cell
XDLY3_fast 0 OUT3_fast VBD_fast VDDL_fast 0 delay_cell
XDLY4_fast 0 OUT4_fast VBD_fast VDDL_fast 0 delay_cell
XDLY5_fast 0 OUT5_fast VBD_fast VDDL_fast 0 delay_cell
XDLY6_fast 0 OUT6_fast VBD_fast VDDL_fast 0 delay_cell
XDLY7_fast 0 OUT7_fast VBD_fast VDDL_fast 0 delay_cell
XDLY8_fast 0 OUT8_fast VBD_fast VDDL_fast 0 delay_cell
XDLY9_fast 0 OUT9_fast VBD_fast VDDL_fast 0 delay_cell
XDLY10_fast 0 OUT10_fast VBD_fast VDDL_fast 0 delay_cell
XDLY11_fast 0 OUT11_fast VBD_fast VDDL_fast 0 delay_cell
XDLY12_fast 0 OUT12_fast VBD_fast VDDL_fast 0 delay_cell
XDLY13_fast 0 OUT13_fast VBD_fast VDDL_fast 0 delay_cell
XDLY14_fast 0 OUT14_fast VBD_fast VDDL_fast 0 delay_cell
XDLY15_fast 0 OUT15_fast VBD_fast VDDL_fast 0 delay_cell
XDLY16_fast 0 OUT16_fast VBD_fast VDDL_fast 0 delay_cell
XDLY17_fast 0 OUT17_fast VBD_fast VDDL_fast 0 delay_cell
XDLY18_fast 0 OUT18_fast VBD_fast VDDL_fast 0 delay_cell

* circuit on the 100u ramp
VDD_slow VDD_slow 0 PWL(0 0 100u {vdd})
VLOAD_slow VDDL_slow 0 PWL(0 0 100u {vdd})
XBIAS_slow VBN_slow VBD_slow VBT_slow VBC_slow 0 0 0 0 VDDL_slow VDD_slow 0 bias_gen
VUNIT_slow D_slow 0 0.6
XUNIT_slow D_slow VDDL_slow VBN_slow 0 unit_source
XPIX1_slow SUM_slow 0 VBN_slow 0 unit_source
XPIX2_slow SUM_slow 0 VBN_slow 0 unit_source
XPIX3_slow SUM_slow 0 VBN_slow 0 unit_source
XPIX4_slow SUM_slow 0 VBN_slow 0 unit_source
XPIX5_slow SUM_slow 0 VBN_slow 0 unit_source
XPIX6_slow SUM_slow 0 VBN_slow 0 unit_source
XPIX7_slow SUM_slow 0 VBN_slow 0 unit_source
XPIX8_slow SUM_slow 0 VBN_slow 0 unit_source
XPIX9_slow SUM_slow 0 VBN_slow 0 unit_source
XPIX10_slow SUM_slow 0 VBN_slow 0 unit_source
XPIX11_slow SUM_slow 0 VBN_slow 0 unit_source
VSUM_slow SUM_slow 0 0.6
XONE_slow REF_slow 0 0 0 0 VDDL_slow VBN_slow VDDL_slow 0 trim_dac thr=0.5
XSTROBE_slow REF_slow 0 0 0 0 VDDL_slow VBN_slow VDDL_slow 0 trim_dac thr=1.5
XCAL_slow REF_slow 0 0 VBN_slow VDDL_slow 0 cal_inject
VREF_slow REF_slow 0 0.6
XTIA1_slow VDDL_slow VBT_slow 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTIA2_slow VDDL_slow VBT_slow 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTIA3_slow VDDL_slow VBT_slow 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCMP1_slow VDDL_slow VBC_slow 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCMP2_slow VDDL_slow VBC_slow 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDLY1_slow 0 OUT1_slow VBD_slow VDDL_slow 0 delay_cell
XDLY2_slow 0 OUT2_slow VBD_slow VDDL_slow 0 delay_cell
XDLY3_slow 0 OUT3_slow VBD_slow VDDL_slow 0 delay_cell
XDLY4_slow 0 OUT4_slow VBD_slow VDDL_slow 0 delay_cell
XDLY5_slow 0 OUT5_slow VBD_slow VDDL_slow 0 delay_cell
XDLY6_slow 0 OUT6_slow VBD_slow VDDL_slow 0 delay_cell
XDLY7_slow 0 OUT7_slow VBD_slow VDDL_slow 0 delay_cell
XDLY8_slow 0 OUT8_slow VBD_slow VDDL_slow 0 delay_cell
XDLY9_slow 0 OUT9_slow VBD_slow VDDL_slow 0 delay_cell
XDLY10_slow 0 OUT10_slow VBD_slow VDDL_slow 0 delay_cell
XDLY11_slow 0 OUT11_slow VBD_slow VDDL_slow 0 delay_cell
XDLY12_slow 0 OUT12_slow VBD_slow VDDL_slow 0 delay_cell
XDLY13_slow 0 OUT13_slow VBD_slow VDDL_slow 0 delay_cell
XDLY14_slow 0 OUT14_slow VBD_slow VDDL_slow 0 delay_cell
XDLY15_slow 0 OUT15_slow VBD_slow VDDL_slow 0 delay_cell
XDLY16_slow 0 OUT16_slow VBD_slow VDDL_slow 0 delay_cell
XDLY17_slow 0 OUT17_slow VBD_slow VDDL_slow 0 delay_cell
XDLY18_slow 0 OUT18_slow VBD_slow VDDL_slow 0 delay_cell

.control
set num_threads=1
save i(vunit_fast) i(vunit_slow) i(vdd_fast) i(vdd_slow) vbd_fast vbd_slow vdd_fast vdd_slow
tran 1n 106u 0 50n

* settling after each ramp
foreach tag fast slow
  let supply = v(vdd_$tag)
  let full = supply[length(supply) - 1]
  let level = 1.62
  if full < 1.621
    let level = 0.999 * full
  end
  let t_up = -1
  meas tran t_up when v(vdd_$tag)=$&level rise=1
  let current = -i(vunit_$tag)
  let final = current[length(current) - 1]
  let unit_ua = final * 1e6
  let vbd = v(vbd_$tag)
  let vbd_final = vbd[length(vbd) - 1]
  let bias = -i(vdd_$tag)
  let bias_ua = bias[length(bias) - 1] * 1e6
  echo "unit_ua_$tag = $&unit_ua"
  echo "vbd_$tag = $&vbd_final"
  echo "bias_ua_$tag = $&bias_ua"
  if t_up > 0
    let after = time gt t_up
    let unit_off = abs(current - final) gt 0.01 * final
    let vbd_off = abs(vbd - vbd_final) gt 0.01 * vbd_final
    let unit_last = vecmax(time * after * unit_off)
    let vbd_last = vecmax(time * after * vbd_off)
    let unit_settle = 0
    let vbd_settle = 0
    if unit_last > t_up
      let unit_settle = (unit_last - t_up) * 1e9
    end
    if vbd_last > t_up
      let vbd_settle = (vbd_last - t_up) * 1e9
    end
    echo "settle_ns_$tag = $&unit_settle"
    echo "vbd_settle_ns_$tag = $&vbd_settle"
  else
    echo "supply never reached the level on the $tag ramp"
  end
end
.endc
.end
