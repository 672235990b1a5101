TIA loop gain by double injection
.option num_threads=1
.include $ROOT/spice/core.sp

* one core with every load it sees in the row
.subckt rig SUM IN_ONE IN_STROBE ENA ENB C0 C1 C2 C3 C4 VDD VSS
Xbias VBN VBD VBT VBC VSS VSS VSS VSS VDD VDD VSS bias_gen
Xcal SUM VSS VSS VBN VDD VSS cal_inject
XCsum SUM VSS sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7
Xpix0 SUM ENA VBN VSS unit_source
Xpix1 SUM ENA VBN VSS unit_source
Xpix2 SUM ENA VBN VSS unit_source
Xpix3 SUM ENB VBN VSS unit_source
Xpix4 SUM ENB VBN VSS unit_source
Xpix5 SUM ENB VBN VSS unit_source
Xpix6 SUM ENB VBN VSS unit_source
Xpix7 SUM ENB VBN VSS unit_source
Xpix8 SUM ENB VBN VSS unit_source
Xpix9 SUM ENB VBN VSS unit_source
Xpix10 SUM ENB VBN VSS unit_source
Xpix11 SUM ENB VBN VSS unit_source
Xtrim_one IN_ONE C0 C1 C2 C3 C4 VBN VDD VSS trim_dac thr=0.5
Xtrim_strobe IN_STROBE C0 C1 C2 C3 C4 VBN VDD VSS trim_dac thr=1.5
Xcore SUM IN_ONE IN_STROBE DEC_ONE DEC_STROBE OUT_MAIN OUT_ONE OUT_STROBE VBT VBC VDD VSS core
Cdec_one DEC_ONE VSS 20f
Xload_one DEC_ONE VSS VSS VDD VDD LOAD_ONE sky130_fd_sc_hd__inv_1
Cdec_strobe DEC_STROBE VSS 20f
Xload_strobe DEC_STROBE VSS VSS VDD VDD LOAD_STROBE sky130_fd_sc_hd__inv_1
.ends rig

VDD vdd 0 {vdd}

* static logic levels
Rhigh vdd high 1k
Rlow low 0 1k

* lowest current: main 0.8 u, codes 0
Xlow sum1 one1 strobe1 low low low low low low low vdd 0 rig

* highest current: main 3.8 u, codes 31
Xhigh sum2 one2 strobe2 high low high high high high high vdd 0 rig

* twelve pixels at once: main 12.8 u
Xfull sum3 one3 strobe3 high high high high high high high vdd 0 rig

* twelve pixels with the input held, for the positive loop alone
Xpos sum4 one4 strobe4 high high high high high high high vdd 0 rig
Chold sum4 0 1u

* injection sources
* The series injection is a current source across the test resistor (XR3, or
* XR2 for the positive loop), so the injected voltage depends on a resistance
* the bench does not know. Each cut is therefore solved from both runs for the
* link conductance, the admittance on each side and the transconductance of
* the loop, and the return ratio is formed from those.
Iser_main_low sum1 xlow.xcore.xmain.nd dc 0 ac 0
Ishu_main_low 0 sum1 dc 0 ac 0
Iser_main_high sum2 xhigh.xcore.xmain.nd dc 0 ac 0
Ishu_main_high 0 sum2 dc 0 ac 0
Iser_main_full sum3 xfull.xcore.xmain.nd dc 0 ac 0
Ishu_main_full 0 sum3 dc 0 ac 0
Iser_positive xpos.xcore.xmain.y xpos.xcore.xmain.d dc 0 ac 0
Ishu_positive 0 xpos.xcore.xmain.y dc 0 ac 0
Iser_one_low one1 xlow.xcore.xone.nd dc 0 ac 0
Ishu_one_low 0 one1 dc 0 ac 0
Iser_one_high one2 xhigh.xcore.xone.nd dc 0 ac 0
Ishu_one_high 0 one2 dc 0 ac 0
Iser_strobe_low strobe1 xlow.xcore.xstrobe.nd dc 0 ac 0
Ishu_strobe_low 0 strobe1 dc 0 ac 0
Iser_strobe_high strobe2 xhigh.xcore.xstrobe.nd dc 0 ac 0
Ishu_strobe_high 0 strobe2 dc 0 ac 0

.control
set num_threads=1
op

* check the input levels
print v(sum1) v(sum2) v(sum3) v(one1) v(one2) v(strobe1) v(strobe2)

* inject at main_low, main_high, main_full, positive
alter Iser_main_low acmag=1
alter Iser_main_high acmag=1
alter Iser_main_full acmag=1
alter Iser_positive acmag=1
ac dec 40 1e4 1e11
alter Iser_main_low acmag=0
alter Ishu_main_low acmag=1
alter Iser_main_high acmag=0
alter Ishu_main_high acmag=1
alter Iser_main_full acmag=0
alter Ishu_main_full acmag=1
alter Iser_positive acmag=0
alter Ishu_positive acmag=1
ac dec 40 1e4 1e11
alter Ishu_main_low acmag=0
alter Ishu_main_high acmag=0
alter Ishu_main_full acmag=0
alter Ishu_positive acmag=0

* solve the cut at main_low
let an = ac1.v(xlow.xcore.xmain.nd)
let ai = ac1.v(sum1)
let bn = v(xlow.xcore.xmain.nd)
let bi = v(sum1)
let det = ai*bn - an*bi
let gl = (-bi - ai)/det
let yy = (an - ai + bn - bi)/(-det)
let ra = gl*(ai - an) + 1
let rb = gl*(bi - bn)
let gm = (ra*bn - rb*an)/det
let yx = (ai*rb - bi*ra)/det
let t_main_low = gm*gl/(yx*gl + yx*yy + gl*yy)
let mag_main_low = mag(t_main_low)
let phase_main_low = 180/pi*cph(t_main_low)
let unity_main_low = -1
meas ac unity_main_low when mag_main_low=1 fall=last
if unity_main_low > 0
  meas ac phase_at_main_low find phase_main_low at=unity_main_low
  let pm_main_low = 180 + phase_at_main_low
  let low_main_low = mag_main_low[0]
  echo main_low: dc loop gain $&low_main_low, unity at $&unity_main_low Hz
  echo pm_main_deg = $&pm_main_low
else
  echo error: no unity crossing at main_low
  quit 1
end

* solve the cut at main_high
let an = ac1.v(xhigh.xcore.xmain.nd)
let ai = ac1.v(sum2)
let bn = v(xhigh.xcore.xmain.nd)
let bi = v(sum2)
let det = ai*bn - an*bi
let gl = (-bi - ai)/det
let yy = (an - ai + bn - bi)/(-det)
let ra = gl*(ai - an) + 1
let rb = gl*(bi - bn)
let gm = (ra*bn - rb*an)/det
let yx = (ai*rb - bi*ra)/det
let t_main_high = gm*gl/(yx*gl + yx*yy + gl*yy)
let mag_main_high = mag(t_main_high)
let phase_main_high = 180/pi*cph(t_main_high)
let unity_main_high = -1
meas ac unity_main_high when mag_main_high=1 fall=last
if unity_main_high > 0
  meas ac phase_at_main_high find phase_main_high at=unity_main_high
  let pm_main_high = 180 + phase_at_main_high
  let low_main_high = mag_main_high[0]
  echo main_high: dc loop gain $&low_main_high, unity at $&unity_main_high Hz
  echo pm_main_deg = $&pm_main_high
else
  echo error: no unity crossing at main_high
  quit 1
end

* solve the cut at main_full
let an = ac1.v(xfull.xcore.xmain.nd)
let ai = ac1.v(sum3)
let bn = v(xfull.xcore.xmain.nd)
let bi = v(sum3)
let det = ai*bn - an*bi
let gl = (-bi - ai)/det
let yy = (an - ai + bn - bi)/(-det)
let ra = gl*(ai - an) + 1
let rb = gl*(bi - bn)
let gm = (ra*bn - rb*an)/det
let yx = (ai*rb - bi*ra)/det
let t_main_full = gm*gl/(yx*gl + yx*yy + gl*yy)
let mag_main_full = mag(t_main_full)
let phase_main_full = 180/pi*cph(t_main_full)
let unity_main_full = -1
meas ac unity_main_full when mag_main_full=1 fall=last
if unity_main_full > 0
  meas ac phase_at_main_full find phase_main_full at=unity_main_full
  let pm_main_full = 180 + phase_at_main_full
  let low_main_full = mag_main_full[0]
  echo main_full: dc loop gain $&low_main_full, unity at $&unity_main_full Hz
  echo pm_main_full_deg = $&pm_main_full
else
  echo error: no unity crossing at main_full
  quit 1
end

* solve the cut at positive
let an = ac1.v(xpos.xcore.xmain.d)
let ai = ac1.v(xpos.xcore.xmain.y)
let bn = v(xpos.xcore.xmain.d)
let bi = v(xpos.xcore.xmain.y)
let det = ai*bn - an*bi
let gl = (-bi - ai)/det
let yy = (an - ai + bn - bi)/(-det)
let ra = gl*(ai - an) + 1
let rb = gl*(bi - bn)
let gm = (ra*bn - rb*an)/det
let yx = (ai*rb - bi*ra)/det
let t_positive = gm*gl/(yx*gl + yx*yy + gl*yy)
let positive_loop_gain = -real(t_positive[0])
echo positive_loop_gain = $&positive_loop_gain

* inject at one_low, one_high
alter Iser_one_low acmag=1
alter Iser_one_high acmag=1
ac dec 40 1e4 1e11
alter Iser_one_low acmag=0
alter Ishu_one_low acmag=1
alter Iser_one_high acmag=0
alter Ishu_one_high acmag=1
ac dec 40 1e4 1e11
alter Ishu_one_low acmag=0
alter Ishu_one_high acmag=0

* solve the cut at one_low
let an = ac3.v(xlow.xcore.xone.nd)
let ai = ac3.v(one1)
let bn = v(xlow.xcore.xone.nd)
let bi = v(one1)
let det = ai*bn - an*bi
let gl = (-bi - ai)/det
let yy = (an - ai + bn - bi)/(-det)
let ra = gl*(ai - an) + 1
let rb = gl*(bi - bn)
let gm = (ra*bn - rb*an)/det
let yx = (ai*rb - bi*ra)/det
let t_one_low = gm*gl/(yx*gl + yx*yy + gl*yy)
let mag_one_low = mag(t_one_low)
let phase_one_low = 180/pi*cph(t_one_low)
let unity_one_low = -1
meas ac unity_one_low when mag_one_low=1 fall=last
if unity_one_low > 0
  meas ac phase_at_one_low find phase_one_low at=unity_one_low
  let pm_one_low = 180 + phase_at_one_low
  let low_one_low = mag_one_low[0]
  echo one_low: dc loop gain $&low_one_low, unity at $&unity_one_low Hz
  echo pm_one_deg = $&pm_one_low
else
  echo error: no unity crossing at one_low
  quit 1
end

* solve the cut at one_high
let an = ac3.v(xhigh.xcore.xone.nd)
let ai = ac3.v(one2)
let bn = v(xhigh.xcore.xone.nd)
let bi = v(one2)
let det = ai*bn - an*bi
let gl = (-bi - ai)/det
let yy = (an - ai + bn - bi)/(-det)
let ra = gl*(ai - an) + 1
let rb = gl*(bi - bn)
let gm = (ra*bn - rb*an)/det
let yx = (ai*rb - bi*ra)/det
let t_one_high = gm*gl/(yx*gl + yx*yy + gl*yy)
let mag_one_high = mag(t_one_high)
let phase_one_high = 180/pi*cph(t_one_high)
let unity_one_high = -1
meas ac unity_one_high when mag_one_high=1 fall=last
if unity_one_high > 0
  meas ac phase_at_one_high find phase_one_high at=unity_one_high
  let pm_one_high = 180 + phase_at_one_high
  let low_one_high = mag_one_high[0]
  echo one_high: dc loop gain $&low_one_high, unity at $&unity_one_high Hz
  echo pm_one_deg = $&pm_one_high
else
  echo error: no unity crossing at one_high
  quit 1
end

* inject at strobe_low, strobe_high
alter Iser_strobe_low acmag=1
alter Iser_strobe_high acmag=1
ac dec 40 1e4 1e11
alter Iser_strobe_low acmag=0
alter Ishu_strobe_low acmag=1
alter Iser_strobe_high acmag=0
alter Ishu_strobe_high acmag=1
ac dec 40 1e4 1e11
alter Ishu_strobe_low acmag=0
alter Ishu_strobe_high acmag=0

* solve the cut at strobe_low
let an = ac5.v(xlow.xcore.xstrobe.nd)
let ai = ac5.v(strobe1)
let bn = v(xlow.xcore.xstrobe.nd)
let bi = v(strobe1)
let det = ai*bn - an*bi
let gl = (-bi - ai)/det
let yy = (an - ai + bn - bi)/(-det)
let ra = gl*(ai - an) + 1
let rb = gl*(bi - bn)
let gm = (ra*bn - rb*an)/det
let yx = (ai*rb - bi*ra)/det
let t_strobe_low = gm*gl/(yx*gl + yx*yy + gl*yy)
let mag_strobe_low = mag(t_strobe_low)
let phase_strobe_low = 180/pi*cph(t_strobe_low)
let unity_strobe_low = -1
meas ac unity_strobe_low when mag_strobe_low=1 fall=last
if unity_strobe_low > 0
  meas ac phase_at_strobe_low find phase_strobe_low at=unity_strobe_low
  let pm_strobe_low = 180 + phase_at_strobe_low
  let low_strobe_low = mag_strobe_low[0]
  echo strobe_low: dc loop gain $&low_strobe_low, unity at $&unity_strobe_low Hz
  echo pm_strobe_deg = $&pm_strobe_low
else
  echo error: no unity crossing at strobe_low
  quit 1
end

* solve the cut at strobe_high
let an = ac5.v(xhigh.xcore.xstrobe.nd)
let ai = ac5.v(strobe2)
let bn = v(xhigh.xcore.xstrobe.nd)
let bi = v(strobe2)
let det = ai*bn - an*bi
let gl = (-bi - ai)/det
let yy = (an - ai + bn - bi)/(-det)
let ra = gl*(ai - an) + 1
let rb = gl*(bi - bn)
let gm = (ra*bn - rb*an)/det
let yx = (ai*rb - bi*ra)/det
let t_strobe_high = gm*gl/(yx*gl + yx*yy + gl*yy)
let mag_strobe_high = mag(t_strobe_high)
let phase_strobe_high = 180/pi*cph(t_strobe_high)
let unity_strobe_high = -1
meas ac unity_strobe_high when mag_strobe_high=1 fall=last
if unity_strobe_high > 0
  meas ac phase_at_strobe_high find phase_strobe_high at=unity_strobe_high
  let pm_strobe_high = 180 + phase_at_strobe_high
  let low_strobe_high = mag_strobe_high[0]
  echo strobe_high: dc loop gain $&low_strobe_high, unity at $&unity_strobe_high Hz
  echo pm_strobe_deg = $&pm_strobe_high
else
  echo error: no unity crossing at strobe_high
  quit 1
end
.endc
.end
