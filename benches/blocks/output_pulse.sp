Output monostable delay and width
.option num_threads=1

* supply, bias at WIDTH 16
VDD vdd 0 pwl(0 0 100n {vdd})
Vmono vdd_mono 0 pwl(0 0 100n {vdd})
Vhigh high 0 pwl(0 0 100n {vdd})
Xbias VBN VBD VBT VBC 0 0 0 0 high vdd 0 bias_gen

* enable, as CAL_DONE
Ven en_source 0 pwl(0 0 200n 0 200.1n {vdd})
Ren en_source en 1k

* comparator output inverters
* Z of the second stage is slow, so the source edge is 0.3 ns. A 1 ns trigger, shorter than the
* pulse, comes first, then an 8 ns trigger, longer than the pulse.
Vz z_source 0 pwl(0 0 300n 0 300.3n {vdd} 301.3n {vdd} 301.6n 0 320n 0 320.3n {vdd} 328.3n {vdd} 328.6n 0)
Rz z_source z 1k
XI1P zb z vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI1N zb z 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2P dec zb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XI2N dec zb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DEC wire, 10 fF as in the cdc
XCw_dec dec 0 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1

* monostable on its own supply, its TRIG current sensed
Vsense dec trig 0
Xmono trig en pulse VBD vdd_mono 0 monostable

* output load: 20 fF and a kit inverter
XCpulse pulse 0 sky130_fd_pr__cap_mim_m3_1 W=3.0 L=3.0
Xload pulse 0 0 vdd vdd load sky130_fd_sc_hd__inv_1

.save v(vdd) v(trig) v(pulse) i(Vmono) i(Vsense)

.control
set num_threads=1
tran 10p 345n

let supply = v(vdd)[length(v(vdd)) - 1]
let half = supply / 2

* count rising PULSE edges
let pulse_high = v(pulse) gt half
let n = length(pulse_high)
let rises = (pulse_high[1, n - 1] - pulse_high[0, n - 2]) gt 0.5

* measure the idle current with EN high
let idle = 1
meas tran idle avg i(Vmono) from=250n to=295n
if idle > 0
  echo "error: no idle current before the first trigger"
  quit 1
end
let idle_ua = -idle * 1e6
echo "idle_ua = $&idle_ua"

* take the TRIG load from the charge of the first rising edge
let charge = 0
meas tran charge integ i(Vsense) from=299.5n to=301.2n
if charge <= 0
  echo "error: no charge into TRIG on the first edge"
  quit 1
end
let trig_cap_ff = charge / supply * 1e15
echo "trig_cap_ff = $&trig_cap_ff"

* measure delay and width for each trigger
foreach start 299n 319n
  let t_trig = -1
  let t_rise = -1
  let t_fall = -1
  meas tran t_trig when v(trig)=$&half rise=1 td=$start
  meas tran t_rise when v(pulse)=$&half rise=1 td=$start
  meas tran t_fall when v(pulse)=$&half fall=1 td=$start
  let window = (time[1, n - 1] gt $start) * (time[1, n - 1] lt $start + 18n)
  let count = mean(rises * window) * length(rises)
  if t_trig < 0
    echo "error: no TRIG edge after $start"
    quit 1
  end
  if t_rise < t_trig | t_rise > t_trig + 2n
    echo "error: no PULSE rise within 2 ns of the TRIG edge after $start"
    quit 1
  end
  if t_fall < t_rise
    echo "error: PULSE never fell after $start"
    quit 1
  end
  if count <> 1
    echo "error: $&count PULSE edges after the TRIG edge at $start"
    quit 1
  end
  let delay_ns = (t_rise - t_trig) * 1e9
  let width_ns = (t_fall - t_rise) * 1e9
  echo "delay_ns = $&delay_ns"
  echo "width_ns = $&width_ns"
end
.endc
.end
