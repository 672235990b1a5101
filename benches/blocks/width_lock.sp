Width lock through the calibration logic
.option num_threads=1 method=gear
.include $ROOT/spice/pixel_cell.sp
.include $ROOT/spice/cal_logic.sp
.include $ROOT/benches/spad_model.sp

* supply, clock and reset as in the row benches
Vdd vdd 0 pwl(0 0 100n {vdd})
Vclk clk_source 0 pulse(0 {vdd} 195n 50p 50p 4.95n 10n 62)
Rclk clk_source clk 50
Vrst rst_source 0 pwl(0 0 200n 0 200.05n {vdd})
Rrst rst_source rst_n 50

* decisions held low: the threshold searches run to code 0 and only the width search matters here
Vdec dec_source 0 0
Rdec_one dec_source dec_one 1k
Rdec_strobe dec_source dec_strobe 1k

* bias and the width path of the cdc
Xbias VBN VBD VBT VBC W0 W1 W2 W3 W4 vdd 0 bias_gen
Xwidth_offset width_start 0 0 vdd vdd width_launch sky130_fd_sc_hd__buf_1
Xwidth width_launch width_end VBD vdd 0 width_replica
Xwidth_flop width_sample width_end 0 0 vdd vdd width_done sky130_fd_sc_hd__dfxtp_1
XCw_width VBD 0 sky130_fd_pr__cap_mim_m3_1 W=3.0 L=3.0 $ 20 fF, VBD across the core

* calibration logic with its boundary cells
Xlogic clk rst_n dec_one dec_strobe width_done
+ t_one0 t_one1 t_one2 t_one3 t_one4 t_strobe0 t_strobe1 t_strobe2 t_strobe3 t_strobe4
+ W0 W1 W2 W3 W4 width_start width_sample cal_half cal_one cal_done vdd 0 cal_logic

* remaining VBD load: eleven pixels and two output monostables
XLOAD1 0 LOAD1 VBD vdd 0 delay_cell
XLOAD2 0 LOAD2 VBD vdd 0 delay_cell
XLOAD3 0 LOAD3 VBD vdd 0 delay_cell
XLOAD4 0 LOAD4 VBD vdd 0 delay_cell
XLOAD5 0 LOAD5 VBD vdd 0 delay_cell
XLOAD6 0 LOAD6 VBD vdd 0 delay_cell
XLOAD7 0 LOAD7 VBD vdd 0 delay_cell
XLOAD8 0 LOAD8 VBD vdd 0 delay_cell
XLOAD9 0 LOAD9 VBD vdd 0 delay_cell
XLOAD10 0 LOAD10 VBD vdd 0 delay_cell
XLOAD11 0 LOAD11 VBD vdd 0 delay_cell
XLOAD12 0 LOAD12 VBD vdd 0 delay_cell
XLOAD13 0 LOAD13 VBD vdd 0 delay_cell

* one pixel, hit after calibration
Vhit hit 0 pulse(0 {vdd} 760n 0.1n 0.1n 5n 1u)
Xspad hit trig vdd 0 spad_front
Xpixel trig cal_done sum VBN VBD vdd 0 pixel_cell
Vsum sum 0 0.5

.control
set num_threads=1
save vdd cal_done W0 W1 W2 W3 W4 xpixel.pulse
tran 50p 800n 0 0.2n

* find CAL_DONE and the pixel pulse
let half = v(vdd)[length(v(vdd)) - 1] / 2
let done_at = -1
let rise_at = -1
let fall_at = -1
meas tran done_at when v(cal_done)=$&half rise=1
meas tran rise_at when v(xpixel.pulse)=$&half rise=1 from=755n
meas tran fall_at when v(xpixel.pulse)=$&half fall=1 from=755n
if done_at < 0 | rise_at < 0 | fall_at < rise_at
  echo "error: CAL_DONE or the pixel pulse not found"
  quit 1
end

* read the locked code
let last = length(time) - 1
let width_code = 16*(v(W4)[last] gt half) + 8*(v(W3)[last] gt half) + 4*(v(W2)[last] gt half) + 2*(v(W1)[last] gt half) + (v(W0)[last] gt half)
let pulse_ns = (fall_at - rise_at)*1e9
echo "width_code = $&width_code"
echo "pulse_ns = $&pulse_ns"
.endc
.end
