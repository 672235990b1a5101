* Pulse width and width replica against WIDTH
.option num_threads=1
.include $ROOT/spice/pixel_cell.sp
.include $ROOT/benches/spad_model.sp

* supply ramp
VDD VDD 0 PWL(0 0 100n {vdd})

* WIDTH codes 0 1 8 15 16 24 31 16 16 16, one every 60 ns from 980 ns
VW0 WS0 0 PWL(0 0 1040n 0 1040.1n {vdd} 1100n {vdd} 1100.1n 0 1160n 0 1160.1n {vdd} 1220n {vdd}
+ 1220.1n 0 1340n 0 1340.1n {vdd} 1400n {vdd} 1400.1n 0)
VW1 WS1 0 PWL(0 0 1160n 0 1160.1n {vdd} 1220n {vdd} 1220.1n 0 1340n 0 1340.1n {vdd} 1400n {vdd}
+ 1400.1n 0)
VW2 WS2 0 PWL(0 0 1160n 0 1160.1n {vdd} 1220n {vdd} 1220.1n 0 1340n 0 1340.1n {vdd} 1400n {vdd}
+ 1400.1n 0)
VW3 WS3 0 PWL(0 0 1100n 0 1100.1n {vdd} 1220n {vdd} 1220.1n 0 1280n 0 1280.1n {vdd} 1400n {vdd}
+ 1400.1n 0)
VW4 WS4 0 PWL(0 0 1220n 0 1220.1n {vdd})
RW0 WS0 W0 1k
RW1 WS1 W1 1k
RW2 WS2 W2 1k
RW3 WS3 W3 1k
RW4 WS4 W4 1k

* bias
XBIAS VBN VBD VBT VBC W0 W1 W2 W3 W4 VDD 0 bias_gen

* width replica, launched 25 ns after each code change
VSTART STARTS 0 PULSE(0 {vdd} 1005n 0.1n 0.1n 20n 60n 7)
RSTART STARTS START 1k
XREPLICA START DONE VBD VDD 0 width_replica
XDONE DONE 0 0 VDD VDD DONEB sky130_fd_sc_hd__inv_2

* pixel under test
* A 2 ns trigger 5 ns after each replica run, then a re-trigger, a 23 ns trigger, a trigger with EN low
* and EN rising while TRIG is already high.
VA A 0 PWL(0 0 1030n 0 1030.1n {vdd} 1032n {vdd} 1032.1n 0 1090n 0 1090.1n {vdd} 1092n {vdd}
+ 1092.1n 0 1150n 0 1150.1n {vdd} 1152n {vdd} 1152.1n 0 1210n 0 1210.1n {vdd} 1212n {vdd}
+ 1212.1n 0 1270n 0 1270.1n {vdd} 1272n {vdd} 1272.1n 0 1330n 0 1330.1n {vdd} 1332n {vdd}
+ 1332.1n 0 1390n 0 1390.1n {vdd} 1392n {vdd} 1392.1n 0 1450n 0 1450.1n {vdd} 1450.5n {vdd}
+ 1450.6n 0 1451.5n 0 1451.6n {vdd} 1455n {vdd} 1455.1n 0 1510n 0 1510.1n {vdd} 1533n {vdd}
+ 1533.1n 0 1570n 0 1570.1n {vdd} 1572n {vdd} 1572.1n 0 1630n 0 1630.1n {vdd} 1650n {vdd}
+ 1650.1n 0)
VEN ENS 0 PWL(0 0 900n 0 900.1n {vdd} 1550n {vdd} 1550.1n 0 1640n 0 1640.1n {vdd})
REN ENS EN 1k
XSPAD A TRIG VDD 0 spad_front
XPIXEL TRIG EN SUM VBN VBD VDD 0 pixel_cell
VSUM SUM 0 0.6

* remaining VBD load of the row, on its own supply to read the idle current
VDDL VDDL 0 PWL(0 0 100n {vdd})
XLOAD1 0 LOAD1 VBD VDDL 0 delay_cell
XLOAD2 0 LOAD2 VBD VDDL 0 delay_cell
XLOAD3 0 LOAD3 VBD VDDL 0 delay_cell
XLOAD4 0 LOAD4 VBD VDDL 0 delay_cell
XLOAD5 0 LOAD5 VBD VDDL 0 delay_cell
XLOAD6 0 LOAD6 VBD VDDL 0 delay_cell
XLOAD7 0 LOAD7 VBD VDDL 0 delay_cell
XLOAD8 0 LOAD8 VBD VDDL 0 delay_cell
XLOAD9 0 LOAD9 VBD VDDL 0 delay_cell
XLOAD10 0 LOAD10 VBD VDDL 0 delay_cell
XLOAD11 0 LOAD11 VBD VDDL 0 delay_cell
XLOAD12 0 LOAD12 VBD VDDL 0 delay_cell
XLOAD13 0 LOAD13 VBD VDDL 0 delay_cell

.control
set num_threads=1
save start done xpixel.pulse vdd i(vddl)
tran 50p 1670n

* find the pulse edges
let half = v(vdd)[length(v(vdd)) - 1] / 2
let pulse_high = v(xpixel.pulse) gt half
let n = length(pulse_high)
let rises = (pulse_high[1, n - 1] - pulse_high[0, n - 2]) gt 0.5

* measure each code
let delays = vector(7)
let k = 0
foreach code 0 1 8 15 16 24 31
  let start_at = 1u + k * 60n
  let trig_at = start_at + 25n
  let t_start = -1
  let t_done = -1
  let t_rise = -1
  let t_fall = -1
  meas tran t_start when v(start)=$&half rise=1 td=$&start_at
  meas tran t_done when v(done)=$&half rise=1 td=$&start_at
  meas tran t_rise when v(xpixel.pulse)=$&half rise=1 td=$&trig_at
  meas tran t_fall when v(xpixel.pulse)=$&half fall=1 td=$&trig_at
  if t_start > 0 & t_done > t_start
    let replica = (t_done - t_start) * 1e9
    let delays[k] = replica
    echo "replica_ns_c$code = $&replica"
  else
    echo "no DONE edge at code $code"
  end
  if t_rise > 0 & t_fall > t_rise
    let width = (t_fall - t_rise) * 1e9
    echo "mono_ns_c$code = $&width"
    if t_start > 0 & t_done > t_start
      let ratio = 4 * width / replica
      echo "mono_ratio = $&ratio"
    end
  else
    echo "no PULSE at code $code"
  end
  let k = k + 1
end

* relative steps at the longest delay and at the MSB change
if delays[0] > 0 & delays[1] > 0 & delays[3] > 0 & delays[4] > 0
  let step_low = 100 * (delays[0] - delays[1]) / delays[0]
  let step_msb = 100 * (delays[3] - delays[4]) / delays[3]
  echo "step_pct_c0 = $&step_low"
  echo "step_pct_c15 = $&step_msb"
end

* count pulses in the special cases
let k = 7
foreach case retrigger long enable_low enable_late
  let trig_at = 1u + k * 60n + 25n
  let window = (time[1, n - 1] gt trig_at) * (time[1, n - 1] lt trig_at + 30n)
  let count = mean(rises * window) * length(rises)
  echo "pulses_$case = $&count"
  if count = 1
    let t_rise = -1
    let t_fall = -1
    meas tran t_rise when v(xpixel.pulse)=$&half rise=1 td=$&trig_at
    meas tran t_fall when v(xpixel.pulse)=$&half fall=1 td=$&trig_at
    if t_rise > 0 & t_fall > t_rise
      let width = (t_fall - t_rise) * 1e9
      echo "mono_ns_$case = $&width"
    end
  end
  let k = k + 1
end

* scale the idle current of the thirteen loads to the row's eighteen delay cells, at codes 16 and 31
foreach code 16 31
  if $code = 16
    let from = 1250n
  else
    let from = 1370n
  end
  let to = from + 20n
  let load_current = 1
  meas tran load_current avg i(vddl) from=$&from to=$&to
  if load_current < 0
    let row_ua = -load_current * 1e6 * 18 / 13
    echo "delay_idle_ua_c$code = $&row_ua"
  else
    echo "no idle current at code $code"
  end
end
.endc
.end
