TIA loop gain by double injection
.option num_threads=1
.include $ROOT/spice/core.sp

VDD vdd 0 {vdd}

* static logic levels
Rhigh vdd high 1k
Rlow low 0 1k

* lowest current: main 0.8 u, codes 0
Xbias_low vbn_low vbd_low vbt_low vbc_low 0 0 0 0 vdd vdd 0 bias_gen
Xcal_low sum_low 0 0 vbn_low vdd 0 cal_inject
XCsum_low sum_low 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7
Xpix_low0 sum_low low vbn_low 0 unit_source
Xpix_low1 sum_low low vbn_low 0 unit_source
Xpix_low2 sum_low low vbn_low 0 unit_source
Xpix_low3 sum_low low vbn_low 0 unit_source
Xpix_low4 sum_low low vbn_low 0 unit_source
Xpix_low5 sum_low low vbn_low 0 unit_source
Xpix_low6 sum_low low vbn_low 0 unit_source
Xpix_low7 sum_low low vbn_low 0 unit_source
Xpix_low8 sum_low low vbn_low 0 unit_source
Xpix_low9 sum_low low vbn_low 0 unit_source
Xpix_low10 sum_low low vbn_low 0 unit_source
Xpix_low11 sum_low low vbn_low 0 unit_source
Xtrim_one_low one_low low low low low low vbn_low vdd 0 trim_dac thr=0.5
Xtrim_strobe_low strobe_low low low low low low vbn_low vdd 0 trim_dac thr=1.5
Xcore_low sum_low one_low strobe_low dec_one_low dec_strobe_low out_main_low out_one_low out_strobe_low vbt_low vbc_low vdd 0 core
Cdec_one_low dec_one_low 0 20f
Xload_one_low dec_one_low 0 0 vdd vdd load_one_low sky130_fd_sc_hd__inv_1
Cdec_strobe_low dec_strobe_low 0 20f
Xload_strobe_low dec_strobe_low 0 0 vdd vdd load_strobe_low sky130_fd_sc_hd__inv_1

* highest current: main 3.8 u, codes 31
Xbias_high vbn_high vbd_high vbt_high vbc_high 0 0 0 0 vdd vdd 0 bias_gen
Xcal_high sum_high 0 0 vbn_high vdd 0 cal_inject
XCsum_high sum_high 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7
Xpix_high0 sum_high high vbn_high 0 unit_source
Xpix_high1 sum_high high vbn_high 0 unit_source
Xpix_high2 sum_high high vbn_high 0 unit_source
Xpix_high3 sum_high low vbn_high 0 unit_source
Xpix_high4 sum_high low vbn_high 0 unit_source
Xpix_high5 sum_high low vbn_high 0 unit_source
Xpix_high6 sum_high low vbn_high 0 unit_source
Xpix_high7 sum_high low vbn_high 0 unit_source
Xpix_high8 sum_high low vbn_high 0 unit_source
Xpix_high9 sum_high low vbn_high 0 unit_source
Xpix_high10 sum_high low vbn_high 0 unit_source
Xpix_high11 sum_high low vbn_high 0 unit_source
Xtrim_one_high one_high high high high high high vbn_high vdd 0 trim_dac thr=0.5
Xtrim_strobe_high strobe_high high high high high high vbn_high vdd 0 trim_dac thr=1.5
Xcore_high sum_high one_high strobe_high dec_one_high dec_strobe_high out_main_high out_one_high out_strobe_high vbt_high vbc_high vdd 0 core
Cdec_one_high dec_one_high 0 20f
Xload_one_high dec_one_high 0 0 vdd vdd load_one_high sky130_fd_sc_hd__inv_1
Cdec_strobe_high dec_strobe_high 0 20f
Xload_strobe_high dec_strobe_high 0 0 vdd vdd load_strobe_high sky130_fd_sc_hd__inv_1

* twelve pixels at once: main 12.8 u
Xbias_full vbn_full vbd_full vbt_full vbc_full 0 0 0 0 vdd vdd 0 bias_gen
Xcal_full sum_full 0 0 vbn_full vdd 0 cal_inject
XCsum_full sum_full 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7
Xpix_full0 sum_full high vbn_full 0 unit_source
Xpix_full1 sum_full high vbn_full 0 unit_source
Xpix_full2 sum_full high vbn_full 0 unit_source
Xpix_full3 sum_full high vbn_full 0 unit_source
Xpix_full4 sum_full high vbn_full 0 unit_source
Xpix_full5 sum_full high vbn_full 0 unit_source
Xpix_full6 sum_full high vbn_full 0 unit_source
Xpix_full7 sum_full high vbn_full 0 unit_source
Xpix_full8 sum_full high vbn_full 0 unit_source
Xpix_full9 sum_full high vbn_full 0 unit_source
Xpix_full10 sum_full high vbn_full 0 unit_source
Xpix_full11 sum_full high vbn_full 0 unit_source
Xtrim_one_full one_full high high high high high vbn_full vdd 0 trim_dac thr=0.5
Xtrim_strobe_full strobe_full high high high high high vbn_full vdd 0 trim_dac thr=1.5
Xcore_full sum_full one_full strobe_full dec_one_full dec_strobe_full out_main_full out_one_full out_strobe_full vbt_full vbc_full vdd 0 core
Cdec_one_full dec_one_full 0 20f
Xload_one_full dec_one_full 0 0 vdd vdd load_one_full sky130_fd_sc_hd__inv_1
Cdec_strobe_full dec_strobe_full 0 20f
Xload_strobe_full dec_strobe_full 0 0 vdd vdd load_strobe_full sky130_fd_sc_hd__inv_1

* twelve pixels with the input held, for the positive loop alone
Xbias_pos vbn_pos vbd_pos vbt_pos vbc_pos 0 0 0 0 vdd vdd 0 bias_gen
Xcal_pos sum_pos 0 0 vbn_pos vdd 0 cal_inject
XCsum_pos sum_pos 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7
Xpix_pos0 sum_pos high vbn_pos 0 unit_source
Xpix_pos1 sum_pos high vbn_pos 0 unit_source
Xpix_pos2 sum_pos high vbn_pos 0 unit_source
Xpix_pos3 sum_pos high vbn_pos 0 unit_source
Xpix_pos4 sum_pos high vbn_pos 0 unit_source
Xpix_pos5 sum_pos high vbn_pos 0 unit_source
Xpix_pos6 sum_pos high vbn_pos 0 unit_source
Xpix_pos7 sum_pos high vbn_pos 0 unit_source
Xpix_pos8 sum_pos high vbn_pos 0 unit_source
Xpix_pos9 sum_pos high vbn_pos 0 unit_source
Xpix_pos10 sum_pos high vbn_pos 0 unit_source
Xpix_pos11 sum_pos high vbn_pos 0 unit_source
Xtrim_one_pos one_pos high high high high high vbn_pos vdd 0 trim_dac thr=0.5
Xtrim_strobe_pos strobe_pos high high high high high vbn_pos vdd 0 trim_dac thr=1.5
Xcore_pos sum_pos one_pos strobe_pos dec_one_pos dec_strobe_pos out_main_pos out_one_pos out_strobe_pos vbt_pos vbc_pos vdd 0 core
Cdec_one_pos dec_one_pos 0 20f
Xload_one_pos dec_one_pos 0 0 vdd vdd load_one_pos sky130_fd_sc_hd__inv_1
Cdec_strobe_pos dec_strobe_pos 0 20f
Xload_strobe_pos dec_strobe_pos 0 0 vdd vdd load_strobe_pos sky130_fd_sc_hd__inv_1
Chold sum_pos 0 1u

* injection sources
* The series injection is a current source across the test resistor (XR3, or
* XR2 for the positive loop), so the injected voltage depends on a resistance
* the bench does not know. Each cut is therefore solved from both runs for the
* link conductance, the admittance on each side and the transconductance of
* the loop, and the return ratio is formed from those.
Iser_main_low sum_low xcore_low.xmain.nd dc 0 ac 0
Ishu_main_low 0 sum_low dc 0 ac 0
Iser_main_high sum_high xcore_high.xmain.nd dc 0 ac 0
Ishu_main_high 0 sum_high dc 0 ac 0
Iser_main_full sum_full xcore_full.xmain.nd dc 0 ac 0
Ishu_main_full 0 sum_full dc 0 ac 0
Iser_positive xcore_pos.xmain.y xcore_pos.xmain.d dc 0 ac 0
Ishu_positive 0 xcore_pos.xmain.y dc 0 ac 0
Iser_one_low one_low xcore_low.xone.nd dc 0 ac 0
Ishu_one_low 0 one_low dc 0 ac 0
Iser_one_high one_high xcore_high.xone.nd dc 0 ac 0
Ishu_one_high 0 one_high dc 0 ac 0
Iser_strobe_low strobe_low xcore_low.xstrobe.nd dc 0 ac 0
Ishu_strobe_low 0 strobe_low dc 0 ac 0
Iser_strobe_high strobe_high xcore_high.xstrobe.nd dc 0 ac 0
Ishu_strobe_high 0 strobe_high dc 0 ac 0

.control
set num_threads=1
op

* check the input levels
print v(sum_low) v(sum_high) v(sum_full) v(one_low) v(one_high) v(strobe_low) v(strobe_high)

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
let an = ac1.v(xcore_low.xmain.nd)
let ai = ac1.v(sum_low)
let bn = v(xcore_low.xmain.nd)
let bi = v(sum_low)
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
  if vecmax(mag_main_low) < 1
    let peak_main_low = vecmax(mag_main_low)
    echo main_low: loop gain at most $&peak_main_low, below unity at every frequency, so no phase margin is needed
    echo pm_main_deg = 180
  else
    echo error: no unity crossing at main_low
    quit 1
  end
end

* solve the cut at main_high
let an = ac1.v(xcore_high.xmain.nd)
let ai = ac1.v(sum_high)
let bn = v(xcore_high.xmain.nd)
let bi = v(sum_high)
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
  if vecmax(mag_main_high) < 1
    let peak_main_high = vecmax(mag_main_high)
    echo main_high: loop gain at most $&peak_main_high, below unity at every frequency, so no phase margin is needed
    echo pm_main_deg = 180
  else
    echo error: no unity crossing at main_high
    quit 1
  end
end

* solve the cut at main_full
let an = ac1.v(xcore_full.xmain.nd)
let ai = ac1.v(sum_full)
let bn = v(xcore_full.xmain.nd)
let bi = v(sum_full)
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
  if vecmax(mag_main_full) < 1
    let peak_main_full = vecmax(mag_main_full)
    echo main_full: loop gain at most $&peak_main_full, below unity at every frequency, so no phase margin is needed
    echo pm_main_full_deg = 180
  else
    echo error: no unity crossing at main_full
    quit 1
  end
end

* solve the cut at positive
let an = ac1.v(xcore_pos.xmain.d)
let ai = ac1.v(xcore_pos.xmain.y)
let bn = v(xcore_pos.xmain.d)
let bi = v(xcore_pos.xmain.y)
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
let an = ac3.v(xcore_low.xone.nd)
let ai = ac3.v(one_low)
let bn = v(xcore_low.xone.nd)
let bi = v(one_low)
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
  if vecmax(mag_one_low) < 1
    let peak_one_low = vecmax(mag_one_low)
    echo one_low: loop gain at most $&peak_one_low, below unity at every frequency, so no phase margin is needed
    echo pm_one_deg = 180
  else
    echo error: no unity crossing at one_low
    quit 1
  end
end

* solve the cut at one_high
let an = ac3.v(xcore_high.xone.nd)
let ai = ac3.v(one_high)
let bn = v(xcore_high.xone.nd)
let bi = v(one_high)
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
  if vecmax(mag_one_high) < 1
    let peak_one_high = vecmax(mag_one_high)
    echo one_high: loop gain at most $&peak_one_high, below unity at every frequency, so no phase margin is needed
    echo pm_one_deg = 180
  else
    echo error: no unity crossing at one_high
    quit 1
  end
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
let an = ac5.v(xcore_low.xstrobe.nd)
let ai = ac5.v(strobe_low)
let bn = v(xcore_low.xstrobe.nd)
let bi = v(strobe_low)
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
  if vecmax(mag_strobe_low) < 1
    let peak_strobe_low = vecmax(mag_strobe_low)
    echo strobe_low: loop gain at most $&peak_strobe_low, below unity at every frequency, so no phase margin is needed
    echo pm_strobe_deg = 180
  else
    echo error: no unity crossing at strobe_low
    quit 1
  end
end

* solve the cut at strobe_high
let an = ac5.v(xcore_high.xstrobe.nd)
let ai = ac5.v(strobe_high)
let bn = v(xcore_high.xstrobe.nd)
let bi = v(strobe_high)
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
  if vecmax(mag_strobe_high) < 1
    let peak_strobe_high = vecmax(mag_strobe_high)
    echo strobe_high: loop gain at most $&peak_strobe_high, below unity at every frequency, so no phase margin is needed
    echo pm_strobe_deg = 180
  else
    echo error: no unity crossing at strobe_high
    quit 1
  end
end
.endc
.end
