* Calibration logic with its boundary cells
.subckt cal_logic CLK RST_N DEC_ONE DEC_STROBE WIDTH_DONE
+ T_ONE0 T_ONE1 T_ONE2 T_ONE3 T_ONE4 T_STROBE0 T_STROBE1 T_STROBE2 T_STROBE3 T_STROBE4
+ W0 W1 W2 W3 W4 WIDTH_START WIDTH_SAMPLE CAL_HALF CAL_ONE CAL_DONE VDD VSS

* logic input cells
Xin_clk CLK VSS VSS VDD VDD CLK_IN sky130_fd_sc_hd__buf_2
Xin_rst_n RST_N VSS VSS VDD VDD RST_N_IN sky130_fd_sc_hd__buf_2
Xin_dec_one DEC_ONE VSS VSS VDD VDD DEC_ONE_IN sky130_fd_sc_hd__buf_2
Xin_dec_strobe DEC_STROBE VSS VSS VDD VDD DEC_STROBE_IN sky130_fd_sc_hd__buf_2
Xin_width_done WIDTH_DONE VSS VSS VDD VDD WIDTH_DONE_IN sky130_fd_sc_hd__buf_2

* calibration logic
Alogic_in [clk_in rst_n_in dec_one_in dec_strobe_in width_done_in]
+ [clk_d rst_n_d dec_one_d dec_strobe_d width_done_d] row_logic_in
Alogic [clk_d rst_n_d dec_one_d dec_strobe_d width_done_d]
+ [t_one4_d t_one3_d t_one2_d t_one1_d t_one0_d
+ t_strobe4_d t_strobe3_d t_strobe2_d t_strobe1_d t_strobe0_d
+ w4_d w3_d w2_d w1_d w0_d
+ width_start_d width_sample_d cal_half_d cal_one_d cal_done_d] null row_cal_fsm
Alogic_out [t_one4_d t_one3_d t_one2_d t_one1_d t_one0_d
+ t_strobe4_d t_strobe3_d t_strobe2_d t_strobe1_d t_strobe0_d
+ w4_d w3_d w2_d w1_d w0_d
+ width_start_d width_sample_d cal_half_d cal_one_d cal_done_d]
+ [t_one4_out t_one3_out t_one2_out t_one1_out t_one0_out
+ t_strobe4_out t_strobe3_out t_strobe2_out t_strobe1_out t_strobe0_out
+ w4_out w3_out w2_out w1_out w0_out
+ width_start_out width_sample_out cal_half_out cal_one_out cal_done_out] row_logic_out

* logic output cells
Xout_t_one4 T_ONE4_OUT VSS VSS VDD VDD T_ONE4 sky130_fd_sc_hd__buf_2
Xout_t_one3 T_ONE3_OUT VSS VSS VDD VDD T_ONE3 sky130_fd_sc_hd__buf_2
Xout_t_one2 T_ONE2_OUT VSS VSS VDD VDD T_ONE2 sky130_fd_sc_hd__buf_2
Xout_t_one1 T_ONE1_OUT VSS VSS VDD VDD T_ONE1 sky130_fd_sc_hd__buf_2
Xout_t_one0 T_ONE0_OUT VSS VSS VDD VDD T_ONE0 sky130_fd_sc_hd__buf_2
Xout_t_strobe4 T_STROBE4_OUT VSS VSS VDD VDD T_STROBE4 sky130_fd_sc_hd__buf_2
Xout_t_strobe3 T_STROBE3_OUT VSS VSS VDD VDD T_STROBE3 sky130_fd_sc_hd__buf_2
Xout_t_strobe2 T_STROBE2_OUT VSS VSS VDD VDD T_STROBE2 sky130_fd_sc_hd__buf_2
Xout_t_strobe1 T_STROBE1_OUT VSS VSS VDD VDD T_STROBE1 sky130_fd_sc_hd__buf_2
Xout_t_strobe0 T_STROBE0_OUT VSS VSS VDD VDD T_STROBE0 sky130_fd_sc_hd__buf_2
Xout_w4 W4_OUT VSS VSS VDD VDD W4 sky130_fd_sc_hd__buf_2
Xout_w3 W3_OUT VSS VSS VDD VDD W3 sky130_fd_sc_hd__buf_2
Xout_w2 W2_OUT VSS VSS VDD VDD W2 sky130_fd_sc_hd__buf_2
Xout_w1 W1_OUT VSS VSS VDD VDD W1 sky130_fd_sc_hd__buf_2
Xout_w0 W0_OUT VSS VSS VDD VDD W0 sky130_fd_sc_hd__buf_2
Xout_width_start WIDTH_START_OUT VSS VSS VDD VDD WIDTH_START sky130_fd_sc_hd__buf_2
Xout_width_sample WIDTH_SAMPLE_OUT VSS VSS VDD VDD WIDTH_SAMPLE sky130_fd_sc_hd__buf_2
Xout_cal_half CAL_HALF_OUT VSS VSS VDD VDD CAL_HALF sky130_fd_sc_hd__buf_2
Xout_cal_one CAL_ONE_OUT VSS VSS VDD VDD CAL_ONE sky130_fd_sc_hd__buf_2
Xout_cal_done CAL_DONE_OUT VSS VSS VDD VDD CAL_DONE sky130_fd_sc_hd__buf_2
.ends cal_logic

* Bridges at the logic boundary. Every delay is set because XSPICE defaults to 1 ns.
.model row_logic_in adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n)
.model row_logic_out dac_bridge (out_low=0 out_high={vdd} t_rise=0.1n t_fall=0.1n)
.model row_cal_fsm d_cosim (simulation="$ROOT/build/cosim/cal_fsm_cosim.so" delay=0.1n)
