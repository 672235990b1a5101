* Monostable
.subckt monostable TRIG EN PULSE VBD VDD VSS

* input inverters
XP1 TRIGB TRIG VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1 TRIGB TRIG VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP2 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN2 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum size, these nets only steer the latches

* arm latch, set while TRIG is low and cleared by DOUT or EN low
* ARM is cleared by DOUT rather than by Q, so SETN holds the pulse latch set for the whole delay
* and a short set pulse can never lose the race against the arm.
XP3 ARMB_M ARM VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XP4 ARMB TRIGB ARMB_M VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XN3 ARMB ARM VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN4 ARMB TRIGB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* NOR with doubled series PMOS, so both edges take about one gate delay
XP5 ARM_M1 DOUT VDD VDD sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
XP6 ARM_M2 ENB ARM_M1 VDD sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
XP7 ARM ARMB ARM_M2 VDD sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
* triple PMOS stack widened threefold, the rising ARM only re-arms after TRIG falls
XN5 ARM DOUT VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN6 ARM ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN18 ARM ARMB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum, a slow ARM fall only delays Q falling and never the end of PULSE

* set gate
XP18 SETN TRIG VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP19 SETN EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP20 SETN ARM VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN7 SETN TRIG SET_M1 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XN8 SET_M1 EN SET_M2 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XN9 SET_M2 ARM VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
* triple NMOS stack widened threefold to keep the set edge fast

* reset gate, held by DOUT or by EN low
XP10 RSTN_M DOUT VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XP11 RSTN ENB RSTN_M VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XN10 RSTN DOUT VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN11 RSTN ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* DOUT side doubled because it ends every pulse

* pulse latch
XP12 Q SETN VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XP13 Q QB VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XN12 Q SETN Q_M VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XN13 Q_M QB VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
* Q also drives the delay cell input, hence twice the minimum
XP14 QB Q VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP15 QB RSTN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN14 QB Q QB_M VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN15 QB_M RSTN VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* small so QB falls one gate after Q rises

* width delay
* The delay starts from QB through one inverter rather than from Q, so that it starts as late as
* PULSE does. The pulse then lasts one delay cell, as a stage of the width replica does.
XP21 QD QB VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XN21 QD QB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* twice the minimum, drives the delay cell input
XDELAY QD DOUT VBD VDD VSS delay_cell

* output gate
XP16 PULSE_M QB VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XP17 PULSE DOUT PULSE_M VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XN16 PULSE QB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN17 PULSE DOUT VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* NOR of QB and DOUT, so the pulse starts on QB and ends on DOUT without the latch reset time
.ends monostable
