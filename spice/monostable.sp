* Monostable
.subckt monostable TRIG EN PULSE VBD VDD VSS

* input inverters
XP1 TRIGB TRIG VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1 TRIGB TRIG VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP2 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN2 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum size, these nets only steer the latches

* arm latch, set while TRIG is low and cleared by DOUT or EN low
* ARM is cleared by DOUT, so the set latch holds for the whole delay however short TRIG is.
XP3 ARMB_M ARM VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XP4 ARMB TRIGB ARMB_M VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XN3 ARMB ARM VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN4 ARMB TRIGB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* NOR with doubled series PMOS, so both edges take about one gate delay
XP5 ARM_M1 DOUT VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
* narrower than the rest of the stack to keep DOUT light, since its load sets the delay
XP6 ARM_M2 ENB ARM_M1 VDD sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
XP7 ARM ARMB ARM_M2 VDD sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
* triple PMOS stack widened threefold, the rising ARM only re-arms after TRIG falls
XN5 ARM DOUT VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* twice the minimum, ARM falling starts the reset of the set latch
XN6 ARM ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN18 ARM ARMB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum, these only hold ARM low

* set latch
* SETN is pulled low by TRIG or by QD, so once set it holds itself until ARM or EN falls.
XP18 SETN_P TRIG VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP23 SETN QD SETN_P VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum, this branch only holds SETN high while idle, and XP18 adds to the TRIG load
XP19 SETN EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* EN low clears the latch, not timed
XP20 SETN ARM VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
* ends every set against the load of the output gate, so it sets how soon the cell re-arms
XN7 SETN TRIG SET_M1 VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
* on the set edge at the output, the largest TRIG device
XN19 SETN QD SET_M1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum, only holds SETN low after TRIG falls
XN8 SET_M1 EN SET_M2 VSS sky130_fd_pr__nfet_01v8 W=3.36 L=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
XN9 SET_M2 ARM VSS VSS sky130_fd_pr__nfet_01v8 W=3.36 L=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
* twice XN7, so the stack below TRIG adds little to the set edge and loads no input

* width delay
* QD rises one gate after SETN falls, as PULSE does, so the pulse lasts one delay cell like a stage
* of the width replica.
XP21 QD SETN VDD VDD sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
* 2.52 so QD keeps pace with the pixel's PULSE, which has a light load
XN21 QD SETN VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* twice the minimum, QD falling resets the delay cell
XDELAY QD DOUT VBD VDD VSS delay_cell

* output gate, NOR of SETN and DOUT
* The SETN device sits at the supply and the DOUT device at PULSE. In the other order the charge
* held between them lifted the lightly loaded pixel PULSE ahead of QD, and the pixel pulses came
* out about 1 % longer than a replica stage.
XP17 PULSE_M SETN VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* wide for the set edge into 20 fF and a logic input at the row outputs
XP16 PULSE DOUT PULSE_M VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* narrower than XP17, because its gate loads DOUT and so lengthens the delay
XN17 PULSE DOUT VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
* ends every pulse one gate after DOUT
XN16 PULSE SETN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum, holds PULSE low while idle and disabled
.ends monostable
