* Coincidence detection core with bias and trim
.subckt cdc SUM VBN VBD ONE STROBE DEC_ONE DEC_STROBE CAL_DONE CAL_HALF CAL_ONE
+ T_ONE0 T_ONE1 T_ONE2 T_ONE3 T_ONE4 T_STROBE0 T_STROBE1 T_STROBE2 T_STROBE3 T_STROBE4
+ W0 W1 W2 W3 W4 WIDTH_START WIDTH_SAMPLE WIDTH_DONE VDD VSS

* bias
Xbias VBN VBD VBT VBC W0 W1 W2 W3 W4 VDD VSS bias_gen

* pedestal and calibration currents at the main input
Xcal SUM CAL_HALF CAL_ONE VBN VDD VSS cal_inject

* replica threshold currents
Xtrim_one IN_ONE T_ONE0 T_ONE1 T_ONE2 T_ONE3 T_ONE4 VBN VDD VSS trim_dac thr=0.5
Xtrim_strobe IN_STROBE T_STROBE0 T_STROBE1 T_STROBE2 T_STROBE3 T_STROBE4 VBN VDD VSS trim_dac thr=1.5

* TIAs and comparators
Xcore SUM IN_ONE IN_STROBE DEC_ONE DEC_STROBE OUT_MAIN OUT_ONE OUT_STROBE VBT VBC VDD VSS core

* pulse width replica
* One kit buffer delays the launch by about 0.1 ns against the sample, half a WIDTH step, so the
* search, which keeps the last code whose replica is still slower than the period, ends centred
* on 10 ns rather than up to one step above it.
Xwidth_offset WIDTH_START VSS VSS VDD VDD WIDTH_LAUNCH sky130_fd_sc_hd__buf_1
Xwidth WIDTH_LAUNCH WIDTH_END VBD VDD VSS width_replica

* replica end, captured one period after the launch
* WIDTH_SAMPLE leaves the logic through a cell and bridge equal to those of WIDTH_START, so the
* interface delays cancel and the replica is held against exactly one clock period.
Xwidth_flop WIDTH_SAMPLE WIDTH_END VSS VSS VDD VDD WIDTH_DONE sky130_fd_sc_hd__dfxtp_1

* output monostables, held off until calibration ends
Xmono_one DEC_ONE CAL_DONE ONE VBD VDD VSS monostable
Xmono_strobe DEC_STROBE CAL_DONE STROBE VBD VDD VSS monostable

* estimated wire loads
XCw_dec_one DEC_ONE VSS sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 $ 10 fF, comparator to monostable and logic
XCw_dec_strobe DEC_STROBE VSS sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 $ 10 fF, same run as DEC_ONE
XCw_vbt VBT VSS sky130_fd_pr__cap_mim_m3_1 W=3.0 L=3.0 $ 20 fF, bias line along three TIAs
XCw_vbc VBC VSS sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 $ 10 fF, bias line to two comparators
XCw_width VBD VSS sky130_fd_pr__cap_mim_m3_1 W=3.0 L=3.0 $ 20 fF, VBD across the core
.ends cdc
