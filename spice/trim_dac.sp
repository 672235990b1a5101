* Trim DAC
.subckt trim_dac OUT D0 D1 D2 D3 D4 VBN VDD VSS thr=0.5

* threshold sink
XTS OUT VDD TA VSS sky130_fd_pr__nfet_01v8 W={2*thr} L=0.15 nf={2*thr} ad={thr*0.29} as={thr*0.29+0.145} pd={2*thr+2*thr*0.29} ps={2*thr+2*thr*0.29+1.29}
* always-on copy of the pixel switch: one 1 um finger for each half unit, as in the pixel
XTF TA VBN VSS VSS sky130_fd_pr__nfet_01v8 W={4*thr} L=1 nf={2*thr} ad={thr*0.58} as={thr*0.58+0.29} pd={4*thr+2*thr*0.29} ps={4*thr+2*thr*0.29+2.29}
* one 2 um finger, L=1, for each half unit, the finger of the unit source: narrower or wider
* fingers carry a different current per micron (a 1 um finger 0.406 and a 3 um finger 1.60 of
* a 2 um finger at slow), which put the ONE and STROBE thresholds 0.1 u off at code 16

* code inverters
XIP0 DB0 D0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN0 DB0 D0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP1 DB1 D1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN1 DB1 D1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP2 DB2 D2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN2 DB2 D2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP3 DB3 D3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN3 DB3 D3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP4 DB4 D4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN4 DB4 D4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum size, each drives two small switch gates

* bit 0
XON0 OUT D0 T0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFF0 VDD DB0 T0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* steering pair, minimum size because it carries 16 uA at most
XU0_1 T0 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
* one step of 1 uA, W=1 L=6 for matching, repeated as separate instances in every bit

* bit 1
XON1 OUT D1 T1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFF1 VDD DB1 T1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU1_1 T1 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU1_2 T1 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=6 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 2
XON2 OUT D2 T2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFF2 VDD DB2 T2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU2_1 T2 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU2_2 T2 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU2_3 T2 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU2_4 T2 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=6 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 3
XON3 OUT D3 T3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFF3 VDD DB3 T3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU3_1 T3 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_2 T3 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_3 T3 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_4 T3 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_5 T3 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_6 T3 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_7 T3 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_8 T3 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=6 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 4
XON4 OUT D4 T4 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFF4 VDD DB4 T4 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU4_1 T4 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_2 T4 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_3 T4 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_4 T4 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_5 T4 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_6 T4 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_7 T4 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_8 T4 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_9 T4 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_10 T4 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_11 T4 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_12 T4 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_13 T4 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_14 T4 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_15 T4 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_16 T4 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends trim_dac
