* Semi-latch comparator
.subckt comparator INP INN OUT VBC VDD VSS

* tail
XM0 TAIL VBC VSS VSS sky130_fd_pr__nfet_01v8 W=14 L=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
* 70 uA, seven times the VBC diode, for the delay at 0.5 u

* input pair
XM1 A INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* lvt leaves V_DS above the tail at slow, 2 um2 for offset
XM2 B INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* matched to XM1

* semi-latch load
XM3 A B VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2.6 L=0.35 ad=0.75 as=0.75 pd=5.78 ps=5.78
* cross-coupled at 0.8 of the diode, gain against the second stage offset without hysteresis
XM4 A A VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3.2 L=0.35 ad=0.93 as=0.93 pd=6.98 ps=6.98
* diode against hysteresis
XM5 B A VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2.6 L=0.35 ad=0.75 as=0.75 pd=5.78 ps=5.78
* matched to XM3
XM6 B B VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3.2 L=0.35 ad=0.93 as=0.93 pd=6.98 ps=6.98
* matched to XM4

* second stage
XM7 Z A VDD VDD sky130_fd_pr__pfet_01v8_lvt W=6.4 L=0.35 ad=1.86 as=1.86 pd=13.38 ps=13.38
* twice the diode, sources into Z when INP is high
XM8 M B VDD VDD sky130_fd_pr__pfet_01v8_lvt W=6.4 L=0.35 ad=1.86 as=1.86 pd=13.38 ps=13.38
* mirrors the other side for the sink
XM9 M M VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
* short sink reference keeps node M fast
XM10 Z M VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
* sink that XM7 works against, matched to XM9

* output inverters
XI1P ZB Z VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* restores the slow edges of Z
XI1N ZB Z VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* half the pmos width for a mid-rail trip point
XI2P OUT ZB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* drives the logic bridge and a monostable input
XI2N OUT ZB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* half the pmos width
.ends comparator
