* Calibration current injector
.subckt cal_inject OUT CAL_HALF CAL_ONE VBN VDD VSS

* pedestal of 16 steps
XPS OUT VDD TP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* always on, copies the DAC steering switch
XP1 TP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the trim DAC step device, so code 16 balances the pedestal
XP2 TP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP3 TP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP4 TP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP5 TP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP6 TP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP7 TP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP8 TP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP9 TP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP10 TP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP11 TP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP12 TP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP13 TP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP14 TP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP15 TP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP16 TP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=6 ad=0.29 as=0.29 pd=2.58 ps=2.58

* half unit on CAL_HALF
XHS OUT CAL_HALF TH VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pixel switch
XHF TH VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* half-unit finger, the same device as in the pixel

* half step on CAL_HALF
XQS OUT CAL_HALF TQ1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XQ1 TQ1 VBN TQ2 VSS sky130_fd_pr__nfet_01v8 W=1 L=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQ2 TQ2 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
* two step devices in series give half a step

* one unit on CAL_ONE
XOS1 OUT CAL_ONE TO1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOF1 TO1 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOS2 OUT CAL_ONE TO2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOF2 TO2 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* two half-unit fingers, as in the unit source
.ends cal_inject
