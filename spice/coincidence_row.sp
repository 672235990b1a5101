* Coincidence row
.subckt coincidence_row TRIG0 TRIG1 TRIG2 TRIG3 TRIG4 TRIG5 TRIG6 TRIG7 TRIG8 TRIG9 TRIG10 TRIG11
+ CLK RST_N ONE STROBE CAL_DONE SUM VBN VDD VSS

* pixels, enabled once calibration ends
Xpixel0 TRIG0 CAL_DONE SUM VBN VBD VDD VSS pixel_cell
Xpixel1 TRIG1 CAL_DONE SUM VBN VBD VDD VSS pixel_cell
Xpixel2 TRIG2 CAL_DONE SUM VBN VBD VDD VSS pixel_cell
Xpixel3 TRIG3 CAL_DONE SUM VBN VBD VDD VSS pixel_cell
Xpixel4 TRIG4 CAL_DONE SUM VBN VBD VDD VSS pixel_cell
Xpixel5 TRIG5 CAL_DONE SUM VBN VBD VDD VSS pixel_cell
Xpixel6 TRIG6 CAL_DONE SUM VBN VBD VDD VSS pixel_cell
Xpixel7 TRIG7 CAL_DONE SUM VBN VBD VDD VSS pixel_cell
Xpixel8 TRIG8 CAL_DONE SUM VBN VBD VDD VSS pixel_cell
Xpixel9 TRIG9 CAL_DONE SUM VBN VBD VDD VSS pixel_cell
Xpixel10 TRIG10 CAL_DONE SUM VBN VBD VDD VSS pixel_cell
Xpixel11 TRIG11 CAL_DONE SUM VBN VBD VDD VSS pixel_cell

* summing wire
XCsum SUM VSS sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 $ 0.5 pF of summing wire

* detection core, bias and trim
Xcdc SUM VBN VBD ONE STROBE DEC_ONE DEC_STROBE CAL_DONE CAL_HALF CAL_ONE
+ T_ONE0 T_ONE1 T_ONE2 T_ONE3 T_ONE4 T_STROBE0 T_STROBE1 T_STROBE2 T_STROBE3 T_STROBE4
+ W0 W1 W2 W3 W4 WIDTH_START WIDTH_SAMPLE WIDTH_DONE VDD VSS cdc

* calibration logic
Xlogic CLK RST_N DEC_ONE DEC_STROBE WIDTH_DONE
+ T_ONE0 T_ONE1 T_ONE2 T_ONE3 T_ONE4 T_STROBE0 T_STROBE1 T_STROBE2 T_STROBE3 T_STROBE4
+ W0 W1 W2 W3 W4 WIDTH_START WIDTH_SAMPLE CAL_HALF CAL_ONE CAL_DONE VDD VSS cal_logic

* estimated wire loads
XCw_vbn VBN VSS sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 $ 50 fF, VBN along twelve pixels
XCw_vbd VBD VSS sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 $ 50 fF, VBD along twelve pixels
XCw_cal_done CAL_DONE VSS sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 $ 50 fF, enable along twelve pixels
.ends coincidence_row
