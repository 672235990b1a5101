* Semi-latch comparator
* nf is the number of drawn fingers, as layout/core_layout.py draws them; the matched pairs are
* drawn in halves, so their nf is even.
.subckt comparator INP INN OUT VBC VDD VSS

* tail
XM0 TAIL VBC VSS VSS sky130_fd_pr__nfet_01v8 W=48.72 L=1 nf=14 ad=7.0644 as=8.0736 pd=52.78 ps=60.32
* about 265 uA at tt from fourteen 3.48 um fingers, 1.4 times the first sizing; more current
* needs a wider diode to keep the pair saturated, and the diode loads A and B

* input pair
XM1 A INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.4 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74
* 4 um2 for offset at W/L 25 for gm; a larger pair loads OUT_MAIN and kicks the replica outputs
* through its gate. Keep lvt: the tail stays above the V_DSAT of XM0, and tia_headroom reads
* the pair by this model name.
XM2 B INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.4 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74
* matched to XM1

* semi-latch load
XM3 A B VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3.4 L=0.35 nf=2 ad=0.493 as=0.986 pd=3.98 ps=7.96
* cross-coupled at 0.35 of the diode: a higher ratio adds gain but slows A and B and swings
* them further at idle, which the pair couples back into the reference
XM4 A A VDD VDD sky130_fd_pr__pfet_01v8_lvt W=9.8 L=0.35 nf=4 ad=1.421 as=2.1315 pd=10.96 ps=16.44
* diode against hysteresis; once decided it carries the whole tail, and this width keeps XM1
* saturated at 3.8 u at sf, 1.62 V, -20 C
XM5 B A VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3.4 L=0.35 nf=2 ad=0.493 as=0.986 pd=3.98 ps=7.96
* matched to XM3
XM6 B B VDD VDD sky130_fd_pr__pfet_01v8_lvt W=9.8 L=0.35 nf=4 ad=1.421 as=2.1315 pd=10.96 ps=16.44
* matched to XM4

* second stage
XM7 Z A VDD VDD sky130_fd_pr__pfet_01v8_lvt W=11.2 L=0.35 nf=4 ad=1.624 as=2.436 pd=12.36 ps=18.54
* 1.14 times the diode, about 130 uA at balance at tt; its gate and the Miller charge of Z
* are most of the load on A
XM8 M B VDD VDD sky130_fd_pr__pfet_01v8_lvt W=11.2 L=0.35 nf=4 ad=1.624 as=2.436 pd=12.36 ps=18.54
* mirrors the other side for the sink
XM9 M M VSS VSS sky130_fd_pr__nfet_01v8_lvt W=9.2 L=0.5 nf=4 ad=1.334 as=2.001 pd=10.36 ps=15.54
* lvt at a low V_GS puts Z near 0.75 V at balance, where XI1 trips, so Z swings less before
* DEC rises; L of 0.5 for matching, because the sink's offset is divided only by the first stage
XM10 Z M VSS VSS sky130_fd_pr__nfet_01v8_lvt W=9.2 L=0.5 nf=4 ad=1.334 as=2.001 pd=10.36 ps=15.54
* sink that XM7 works against, matched to XM9

* output inverters
XI1P ZB Z VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.2 L=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98
* weak lvt pmos: the trip stays within 0.035 V below the balance level of Z at tt, slow and
* fast, which keeps the systematic offset within 0.035 u
XI1N ZB Z VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lvt pulls ZB down soon after Z passes the trip
XI2P OUT ZB VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
* drives the rising DEC, the edge that the latency counts, into the logic bridge and a
* monostable input
XI2N OUT ZB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* small, so that DEC starts to rise early as ZB falls; the falling edge is not timed

* wire budgets
* The drawn core must extract within these, and the LVS schematic leaves them out.
Cwire_a A VSS 5f
Cwire_b B VSS 5f
Cwire_z Z VSS 5f
.ends comparator
