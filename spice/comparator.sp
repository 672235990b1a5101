* Semi-latch comparator
* nf is the number of drawn fingers, as layout/core_layout.py draws them; the matched pairs are
* drawn in halves, so their nf is even. Every device carries twice the current of the first
* sizing, which took the delay at slow from 1.35 to 1.01 ns on the drawn core (design notes).
.subckt comparator INP INN OUT VBC VDD VSS

* tail
XM0 TAIL VBC VSS VSS sky130_fd_pr__nfet_01v8 W=34.8 L=1 nf=12 ad=5.046 as=5.887 pd=38.28 ps=44.66
* about 175 uA at tt from twelve 2.9 um fingers, twice the first sizing, for the delay at 0.5 u

* input pair
XM1 A INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
* lvt leaves V_DS above the tail at slow, 4 um2 for offset
XM2 B INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
* matched to XM1

* semi-latch load
XM3 A B VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4.8 L=0.35 nf=2 ad=0.696 as=1.392 pd=5.38 ps=10.76
* cross-coupled at 0.75 of the diode: gain against the second stage offset without hysteresis,
* and a smaller swing at A and B than 0.8 for speed; 0.6 to 0.7 no longer switched at 0.05 u
XM4 A A VDD VDD sky130_fd_pr__pfet_01v8_lvt W=6.4 L=0.35 nf=2 ad=0.928 as=1.856 pd=6.98 ps=13.96
* diode against hysteresis
XM5 B A VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4.8 L=0.35 nf=2 ad=0.696 as=1.392 pd=5.38 ps=10.76
* matched to XM3
XM6 B B VDD VDD sky130_fd_pr__pfet_01v8_lvt W=6.4 L=0.35 nf=2 ad=0.928 as=1.856 pd=6.98 ps=13.96
* matched to XM4

* second stage
XM7 Z A VDD VDD sky130_fd_pr__pfet_01v8_lvt W=12.8 L=0.35 nf=4 ad=1.856 as=2.784 pd=13.96 ps=20.94
* twice the diode, sources into Z when INP is high
XM8 M B VDD VDD sky130_fd_pr__pfet_01v8_lvt W=12.8 L=0.35 nf=4 ad=1.856 as=2.784 pd=13.96 ps=20.94
* mirrors the other side for the sink
XM9 M M VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.25 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* short sink reference keeps node M fast, twice the first width with the current
XM10 Z M VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.25 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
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

* wire budgets
* The drawn core must extract within these, and the LVS schematic leaves them out.
Cwire_a A VSS 5f
Cwire_b B VSS 5f
Cwire_z Z VSS 5f
.ends comparator
