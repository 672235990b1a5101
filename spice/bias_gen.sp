* Bias generator
.subckt bias_gen VBN VBD VBT VBC W0 W1 W2 W3 W4 VDD VSS

* Vgs over R core
XM1 A X VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* W=10 keeps Vgs near Vt, L=2 for output resistance
XM2 VBP A X VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* lvt and W=10 keep node A low enough for XP1 at 1.62 V
XR1 X VSS VSS sky130_fd_pr__res_high_po_0p35 l=66
* 66 kOhm sets 10 uA from the Vgs of XM1
XP1 A VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* W=20 keeps V_SDsat near 0.15 V for headroom at slow
XP2 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* mirror reference, same size as every 10 uA output

* start-up
XS1 SENSE VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
* L=10 keeps the idle pull-up under 1 uA
XS2 SENSE X VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lvt so it overcomes XS1 tenfold once X nears the reference Vgs
XS3 VBP SENSE VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pulls the mirror on while the core is off

* unit source gate
XP3 VBN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 10 uA copy of the reference
XN3 NF VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* half-unit finger, the same device as in every sink
XN4 VBN VDD NF VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* replica of the finger switch

* TIA and comparator bias
XP4 VBT VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 10 uA copy of the reference
XN5 VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* fixed TIA bias diode
XP5 VBC VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 10 uA copy of the reference
XN6 VBC VBC VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* fixed comparator bias diode

* WIDTH bit inverters
XI0P WB0 W0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI0N WB0 W0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI1P WB1 W1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI1N WB1 W1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI2P WB2 W2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI2N WB2 W2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI3P WB3 W3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI3N WB3 W3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI4P WB4 W4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI4N WB4 W4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum inverters, the switches they drive are small

* VBD base current
XD0 VBD VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=35.3 L=1 ad=10.237 as=10.237 pd=71.18 ps=71.18
* base current, sets the longest delay at code 0; with the steps below it puts the lock at the
* corners and crossings of make width-lock about four codes inside each end of the range

* WIDTH bit 0
XW0 VBD WB0 NB0 VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* series switch, on while the bit is high, widened with the bit to drop under 50 mV
XB0_1 NB0 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.7 L=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
* one step, about 4.5 % of the current at the fastest lock (narrow fingers carry more current per
* micron than XD0), repeated as separate instances so the bits stay binary

* WIDTH bit 1
XW1 VBD WB1 NB1 VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB1_1 NB1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.7 L=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
XB1_2 NB1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.7 L=1 ad=0.493 as=0.493 pd=3.98 ps=3.98

* WIDTH bit 2
XW2 VBD WB2 NB2 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB2_1 NB2 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.7 L=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
XB2_2 NB2 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.7 L=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
XB2_3 NB2 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.7 L=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
XB2_4 NB2 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.7 L=1 ad=0.493 as=0.493 pd=3.98 ps=3.98

* WIDTH bit 3
XW3 VBD WB3 NB3 VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB3_1 NB3 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.7 L=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
XB3_2 NB3 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.7 L=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
XB3_3 NB3 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.7 L=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
XB3_4 NB3 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.7 L=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
XB3_5 NB3 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.7 L=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
XB3_6 NB3 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.7 L=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
XB3_7 NB3 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.7 L=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
XB3_8 NB3 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.7 L=1 ad=0.493 as=0.493 pd=3.98 ps=3.98

* WIDTH bit 4
XW4 VBD WB4 NB4 VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XB4_1 NB4 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.7 L=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
XB4_2 NB4 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.7 L=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
XB4_3 NB4 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.7 L=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
XB4_4 NB4 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.7 L=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
XB4_5 NB4 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.7 L=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
XB4_6 NB4 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.7 L=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
XB4_7 NB4 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.7 L=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
XB4_8 NB4 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.7 L=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
XB4_9 NB4 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.7 L=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
XB4_10 NB4 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.7 L=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
XB4_11 NB4 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.7 L=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
XB4_12 NB4 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.7 L=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
XB4_13 NB4 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.7 L=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
XB4_14 NB4 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.7 L=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
XB4_15 NB4 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.7 L=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
XB4_16 NB4 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.7 L=1 ad=0.493 as=0.493 pd=3.98 ps=3.98

* VBD diode
XND1 VBD VBD VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XND2 VBD VBD VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XND3 VBD VBD VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* three copies of the starving device, so VBD settles within two clock cycles
.ends bias_gen
