* Double-feedback TIA
* nf is the number of drawn fingers: the models bin each device by its finger width, and
* layout/core_layout.py draws exactly these fingers, so the schematic and the layout agree.
* The widths set the currents of the narrow fingers (at most 4 um), which carry up to about
* 20 % less current per micron than one wide finger.
.subckt tia IN OUT VBT VDD VSS

* pmos bias
XMB1 PB VBT VSS VSS sky130_fd_pr__nfet_01v8 W=4.4 L=1 nf=4 ad=0.638 as=0.957 pd=5.56 ps=8.34
* 20 uA copy of the VBT diode in four 1.1 um fingers
XMB2 PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=32.4 L=1 nf=12 ad=4.698 as=5.481 pd=35.88 ps=41.86
* follower reference at a low current density, so XMPF keeps its V_DS under a high OUT; its
* mismatch moves OUT through the follower's V_SG, so it is twice as long as XMPF for thirteen
* times the first area; at L = 1 it sets about 45 % more current per square than XMPF, and the
* ratio moves with corner by under 10 %
XMB3 PB2 VBT VSS VSS sky130_fd_pr__nfet_01v8 W=33 L=2 nf=10 ad=4.785 as=5.742 pd=35.9 ps=43.08
* 100 uA copy of the VBT diode for the XMP2 reference: XMP2 carries most of the current at IN, so
* the mismatch of its reference is input offset; L = 2 like XM5 for three times the area, so the
* difference of the two currents still tracks over corners (an L = 2 finger carries about a fifth
* more current per square than the L = 1 diode)
XMB4 PB2 PB2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=21.99 L=1.6 nf=6 ad=3.1886 as=4.2514 pd=23.73 ps=31.64
* six fingers of XMP2, so XMP2 copies 100 uA four to three; L = 1.6 lowers gm/I and the mismatch

* input device
XM1 ND G VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4.4 L=0.5 nf=2 ad=0.638 as=1.276 pd=4.98 ps=9.96
* W/L near 9 gives gm1 near 0.2 mS at 25 uA and still sources 270 uA with twelve pixels at slow
XM5 IN VBT VSS VSS sky130_fd_pr__nfet_01v8 W=62.4 L=2 nf=16 ad=9.048 as=10.179 pd=67.04 ps=75.42
* 200 uA at slow: sinks the 175 uA of XM2 and leaves XM1 a floor near 30 uA, enough loop gain
* for the ONE replica at 0.5 u on a fast corner; L = 2 halves its share of the input offset
XR3 ND IN VSS sky130_fd_pr__res_high_po_1p41 l=1
* 0.5 kOhm test point, the stability bench injects across it

* negative loop
XM2 G Y IN VSS sky130_fd_pr__nfet_01v8_lvt W=35 L=0.3 nf=10 ad=5.075 as=6.09 pd=37.9 ps=45.48
* common gate at 175 uA, wide for gm/I: gm2 near 2.9 mS at slow puts the input pole above the
* loop crossover
XR1 VDD G VSS sky130_fd_pr__res_high_po_0p35 l=20
* 22 kOhm sets most of the load at G and a third of the current of XM2, at a poly resistor's
* matching
XMP2 G PB2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=29.32 L=1.6 nf=8 ad=4.2514 as=5.3143 pd=31.64 ps=39.55
* 135 uA, most of the current of XM2; its mismatch is input offset, so it is long for a low gm/I,
* narrow for a small drain on G, and its V_DSAT stays below the V_SG of XM1 at fast

* positive loop
XRS3 VDD S3 VSS sky130_fd_pr__res_high_po_0p35 l=35
* 41 kOhm degenerates XM3, so the positive loop gain does not follow the input current
XM3 D G S3 VDD sky130_fd_pr__pfet_01v8_lvt W=0.6 L=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
* a small copy of XM1 drives the positive loop
XM4 D D VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
* diode at 20 uA, so Y tracks the V_GS of XM2; wide for a low V_GS, so that Y and the input sit
* low enough for XM2 to keep its V_DS at 3.8 u without a stronger divider into Y
XR2 Y D VSS sky130_fd_pr__res_high_po_0p35 l=23
* 27 kOhm lifts Y by about 0.4 V
XRY VDD Y VSS sky130_fd_pr__res_high_po_0p35 l=27
* feeds XR2 from the supply, not from a current source: the lower impedance at Y weakens
* the positive loop at high input current, and the input level follows VDD
XC1 Y VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16
* 0.5 pF holds Y still against the gate capacitance of XM2 to G and IN

* output follower
XMF VSS G OUT OUT sky130_fd_pr__pfet_01v8_lvt W=26 L=0.35 nf=8 ad=3.77 as=4.7125 pd=28.32 ps=35.4
* pmos follower in its own well, wide so its low Vsg leaves XMPF saturated
XMPF OUT PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=30 L=0.5 nf=8 ad=4.35 as=5.4375 pd=32.32 ps=40.4
* 43 uA at slow, about twice XMB2, saturated under OUT at every corner


* wire budgets
* The drawn core must extract within these, and the LVS schematic leaves them out. The replicas
* carry the main TIA's budgets, so that their loops stay copies of its loop.
Cwire_g G VSS 14f
Cwire_nd ND VSS 5f
Cwire_y Y VSS 5f
Cwire_d D VSS 5f
Cwire_out OUT VSS 20f
.ends tia
