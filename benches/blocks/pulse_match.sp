Pixel pulse width against the width replica
.option num_threads=1
.include $ROOT/spice/pixel_cell.sp
.include $ROOT/benches/spad_model.sp

* supply and bias at WIDTH 16
VDD vdd 0 pwl(0 0 100n {vdd})
Vhigh high 0 pwl(0 0 100n {vdd})
XBIAS VBN VBD VBT VBC 0 0 0 0 high vdd 0 bias_gen
XCw_vbd VBD 0 sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 $ 50 fF, VBD along twelve pixels

* replica launched through a logic output cell
Vstart start_source 0 pwl(0 0 400n 0 400.05n {vdd} 420n {vdd} 420.05n 0)
Rstart start_source start_in 50
Xstart_buffer start_in 0 0 vdd vdd start sky130_fd_sc_hd__buf_2
XREPLICA start done VBD vdd 0 width_replica
Xflop start done 0 0 vdd vdd sampled sky130_fd_sc_hd__dfxtp_1

* twelve pixels, each triggered alone, 15 ns apart
Ven en_source 0 pwl(0 0 300n 0 300.1n {vdd})
Ren en_source en 1k
Vsum sum 0 0.5
.param first=440n
Vhit0 hit0 0 pulse(0 {vdd} {first+0*15n} 0.1n 0.1n 5n 1u)
Vhit1 hit1 0 pulse(0 {vdd} {first+1*15n} 0.1n 0.1n 5n 1u)
Vhit2 hit2 0 pulse(0 {vdd} {first+2*15n} 0.1n 0.1n 5n 1u)
Vhit3 hit3 0 pulse(0 {vdd} {first+3*15n} 0.1n 0.1n 5n 1u)
Vhit4 hit4 0 pulse(0 {vdd} {first+4*15n} 0.1n 0.1n 5n 1u)
Vhit5 hit5 0 pulse(0 {vdd} {first+5*15n} 0.1n 0.1n 5n 1u)
Vhit6 hit6 0 pulse(0 {vdd} {first+6*15n} 0.1n 0.1n 5n 1u)
Vhit7 hit7 0 pulse(0 {vdd} {first+7*15n} 0.1n 0.1n 5n 1u)
Vhit8 hit8 0 pulse(0 {vdd} {first+8*15n} 0.1n 0.1n 5n 1u)
Vhit9 hit9 0 pulse(0 {vdd} {first+9*15n} 0.1n 0.1n 5n 1u)
Vhit10 hit10 0 pulse(0 {vdd} {first+10*15n} 0.1n 0.1n 5n 1u)
Vhit11 hit11 0 pulse(0 {vdd} {first+11*15n} 0.1n 0.1n 5n 1u)
Xspad0 hit0 trig0 vdd 0 spad_front
Xspad1 hit1 trig1 vdd 0 spad_front
Xspad2 hit2 trig2 vdd 0 spad_front
Xspad3 hit3 trig3 vdd 0 spad_front
Xspad4 hit4 trig4 vdd 0 spad_front
Xspad5 hit5 trig5 vdd 0 spad_front
Xspad6 hit6 trig6 vdd 0 spad_front
Xspad7 hit7 trig7 vdd 0 spad_front
Xspad8 hit8 trig8 vdd 0 spad_front
Xspad9 hit9 trig9 vdd 0 spad_front
Xspad10 hit10 trig10 vdd 0 spad_front
Xspad11 hit11 trig11 vdd 0 spad_front
Xpixel0 trig0 en sum VBN VBD vdd 0 pixel_cell
Xpixel1 trig1 en sum VBN VBD vdd 0 pixel_cell
Xpixel2 trig2 en sum VBN VBD vdd 0 pixel_cell
Xpixel3 trig3 en sum VBN VBD vdd 0 pixel_cell
Xpixel4 trig4 en sum VBN VBD vdd 0 pixel_cell
Xpixel5 trig5 en sum VBN VBD vdd 0 pixel_cell
Xpixel6 trig6 en sum VBN VBD vdd 0 pixel_cell
Xpixel7 trig7 en sum VBN VBD vdd 0 pixel_cell
Xpixel8 trig8 en sum VBN VBD vdd 0 pixel_cell
Xpixel9 trig9 en sum VBN VBD vdd 0 pixel_cell
Xpixel10 trig10 en sum VBN VBD vdd 0 pixel_cell
Xpixel11 trig11 en sum VBN VBD vdd 0 pixel_cell

.control
set num_threads=1
save vdd start done xpixel0.pulse xpixel1.pulse xpixel2.pulse xpixel3.pulse xpixel4.pulse xpixel5.pulse
+ xpixel6.pulse xpixel7.pulse xpixel8.pulse xpixel9.pulse xpixel10.pulse xpixel11.pulse
tran 50p 640n
let half = v(vdd)[length(v(vdd)) - 1] / 2

* replica delay from the launch at the cell output
let t_start = -1
let t_done = -1
meas tran t_start when v(start)=$&half rise=1 td=390n
meas tran t_done when v(done)=$&half rise=1 td=390n
if t_start < 0 | t_done < t_start
  echo error: no replica edge
  quit 1
end
let replica_ns = (t_done - t_start) * 1e9
echo "replica_ns = $&replica_ns"

* each pixel pulse against a quarter of the replica
let from = 439n
foreach node xpixel0.pulse xpixel1.pulse xpixel2.pulse xpixel3.pulse xpixel4.pulse xpixel5.pulse
+ xpixel6.pulse xpixel7.pulse xpixel8.pulse xpixel9.pulse xpixel10.pulse xpixel11.pulse
  let t_rise = -1
  let t_fall = -1
  meas tran t_rise when v($node)=$&half rise=1 td=$&from
  meas tran t_fall when v($node)=$&half fall=1 td=$&from
  if t_rise < 0 | t_fall < t_rise | t_rise > from + 5n
    echo error: no pulse from $node
    quit 1
  end
  let width_ns = (t_fall - t_rise) * 1e9
  let ratio_pct = 100 * (4 * width_ns / replica_ns - 1)
  echo "pulse_ns = $&width_ns"
  echo "ratio_pct = $&ratio_pct"
  let from = from + 15n
end
.endc
.end
