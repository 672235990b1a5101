Calibration logic co-simulation check

* Supply
Vsupply vdd 0 {vdd}

* Clock and reset
Vclock clock_source 0 pulse(0 {vdd} 5n 0.1n 0.1n 4.9n 10n)
Rclock clock_source clk 100
Cclock clk 0 20f
Vreset reset_source 0 pwl(0 0 1u 0 1.0001u {vdd})
Rreset reset_source rst_n 1k
Creset rst_n 0 20f

* Analog stand-in
* Main input against each replica in unit currents, with offsets that put the
* ONE crossing at code 21.2 and the STROBE crossing at 9.2, so the searches
* must end at 21 and 9. The width replica is faster than one period above code 12, so
* its end is seen high while WIDTH_SAMPLE is high above that code.
Bdec_one dec_one_source 0 v = (0.8 + 0.525*v(cal_half)/v(vdd) + v(cal_one)/v(vdd)
+ > 0.5 + 0.05*(16*v(t_one4) + 8*v(t_one3) + 4*v(t_one2) + 2*v(t_one1) + v(t_one0))/v(vdd) - 0.26) ? v(vdd) : 0
Bdec_strobe dec_strobe_source 0 v = (0.8 + 0.525*v(cal_half)/v(vdd) + v(cal_one)/v(vdd)
+ > 1.5 + 0.05*(16*v(t_strobe4) + 8*v(t_strobe3) + 4*v(t_strobe2) + 2*v(t_strobe1) + v(t_strobe0))/v(vdd) + 0.34) ? v(vdd) : 0
Bwidth_done done_source 0 v = (v(width_sample) > v(vdd)/2
+ && 16*v(w4) + 8*v(w3) + 4*v(w2) + 2*v(w1) + v(w0) > 12.5*v(vdd)) ? v(vdd) : 0
Rdec_one dec_one_source dec_one 5k
Cdec_one dec_one 0 20f
Rdec_strobe dec_strobe_source dec_strobe 5k
Cdec_strobe dec_strobe 0 20f
Rwidth_done done_source width_done 5k
Cwidth_done width_done 0 20f

* Calibration logic
Alogic_in [clk rst_n dec_one dec_strobe width_done]
+ [clk_d rst_n_d dec_one_d dec_strobe_d width_done_d] logic_in
Alogic [clk_d rst_n_d dec_one_d dec_strobe_d width_done_d]
+ [t_one4_d t_one3_d t_one2_d t_one1_d t_one0_d
+  t_strobe4_d t_strobe3_d t_strobe2_d t_strobe1_d t_strobe0_d
+  w4_d w3_d w2_d w1_d w0_d width_start_d width_sample_d cal_half_d cal_one_d cal_done_d] null cal_fsm
Alogic_out [t_one4_d t_one3_d t_one2_d t_one1_d t_one0_d
+  t_strobe4_d t_strobe3_d t_strobe2_d t_strobe1_d t_strobe0_d
+  w4_d w3_d w2_d w1_d w0_d width_start_d width_sample_d cal_half_d cal_one_d cal_done_d]
+ [t_one4 t_one3 t_one2 t_one1 t_one0
+  t_strobe4 t_strobe3 t_strobe2 t_strobe1 t_strobe0
+  w4 w3 w2 w1 w0 width_start width_sample cal_half cal_one cal_done] logic_out
.model logic_in adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n)
.model logic_out dac_bridge (out_low=0 out_high={vdd} t_rise=0.1n t_fall=0.1n)
* Set the output delay because d_cosim adds 1 ns by default
.model cal_fsm d_cosim (simulation="$ROOT/build/cosim/cal_fsm_cosim.so" delay=0.1n)

* Loads
Ct_one4 t_one4 0 20f
Ct_one3 t_one3 0 20f
Ct_one2 t_one2 0 20f
Ct_one1 t_one1 0 20f
Ct_one0 t_one0 0 20f
Ct_strobe4 t_strobe4 0 20f
Ct_strobe3 t_strobe3 0 20f
Ct_strobe2 t_strobe2 0 20f
Ct_strobe1 t_strobe1 0 20f
Ct_strobe0 t_strobe0 0 20f
Cw4 w4 0 20f
Cw3 w3 0 20f
Cw2 w2 0 20f
Cw1 w1 0 20f
Cw0 w0 0 20f
Cwidth_start width_start 0 20f
Cwidth_sample width_sample 0 20f
Ccal_half cal_half 0 20f
Ccal_one cal_one 0 20f
Ccal_done cal_done 0 20f

.control
set num_threads=1
save vdd clk rst_n cal_done cal_half cal_one t_one4 t_one3 t_one2 t_one1 t_one0
+ t_strobe4 t_strobe3 t_strobe2 t_strobe1 t_strobe0 w4 w3 w2 w1 w0
tran 0.05n 1.6u

* Find reset release, the first clock edge after it and CAL_DONE
let half = v(vdd)[0]/2
let t_release = -1
let t_edge = -1
let t_done = -1
meas tran t_release when v(rst_n)=$&half rise=1
meas tran t_edge when v(clk)=$&half rise=1 td=$&t_release
meas tran t_done when v(cal_done)=$&half rise=1
if t_release < 0 | t_edge < 0 | t_done < 0
  echo "error: reset release, clock edge or CAL_DONE not found"
  quit 1
end

* Count rising clock edges up to the one that raised CAL_DONE
let cal_cycles = floor((t_done - t_edge)/10n + 0.5) + 1
echo "cal_cycles = $&cal_cycles"

* Read the final codes
let last = length(time) - 1
let trim_one = 16*(v(t_one4)[last] gt half) + 8*(v(t_one3)[last] gt half) + 4*(v(t_one2)[last] gt half) + 2*(v(t_one1)[last] gt half) + (v(t_one0)[last] gt half)
let trim_strobe = 16*(v(t_strobe4)[last] gt half) + 8*(v(t_strobe3)[last] gt half) + 4*(v(t_strobe2)[last] gt half) + 2*(v(t_strobe1)[last] gt half) + (v(t_strobe0)[last] gt half)
let width = 16*(v(w4)[last] gt half) + 8*(v(w3)[last] gt half) + 4*(v(w2)[last] gt half) + 2*(v(w1)[last] gt half) + (v(w0)[last] gt half)
let cal_currents = (v(cal_half)[last] gt half) + (v(cal_one)[last] gt half)
echo "trim_one = $&trim_one"
echo "trim_strobe = $&trim_strobe"
echo "width = $&width"
echo "cal_currents_on = $&cal_currents"
.endc

.end
