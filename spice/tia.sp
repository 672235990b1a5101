* Double-feedback TIA
* nf is the number of drawn fingers: the models bin each device by its finger width, and
* layout/core_layout.py draws exactly these fingers, so the schematic and the layout agree.
* The widths set the currents of the narrow fingers (at most 4 um), which carry up to about
* 20 % less current per micron than one wide finger.
.subckt tia IN OUT VBT VDD VSS

* pmos bias
XMB1 PB VBT VSS VSS sky130_fd_pr__nfet_01v8 W=2.2 L=1 nf=2 ad=0.319 as=0.638 pd=2.78 ps=5.56
* 10 uA copy of the VBT diode in two 1.1 um fingers
XMB2 PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
* follower reference at a low current density, so XMPF keeps its V_DS under a high OUT
XMB3 PB2 VBT VSS VSS sky130_fd_pr__nfet_01v8 W=17.4 L=1 nf=6 ad=2.523 as=3.364 pd=19.14 ps=25.52
* 90 uA copy of the VBT diode for the XMP2 reference, four times the area of a 20 uA copy:
* XMP2 carries most of the current at IN, so its reference mismatch is input offset
XMB4 PB2 PB2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=21.99 L=0.8 nf=6 ad=3.1885 as=4.2514 pd=23.73 ps=31.64
* half the width of XMP2 in the same 3.665 um fingers, so XMP2 copies twice 90 uA; six fingers
* halve the mirror mismatch of a single device

* input device
XM1 ND G VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4.4 L=0.5 nf=2 ad=0.638 as=1.276 pd=4.98 ps=9.96
* W/L near 9 gives gm1 near 0.2 mS at 25 uA and still sources 270 uA with twelve pixels at slow
XM5 IN VBT VSS VSS sky130_fd_pr__nfet_01v8 W=44.04 L=1 nf=12 ad=6.3858 as=7.4501 pd=47.52 ps=55.44
* 220 uA at tt: sinks the 205 uA of XM2 and leaves XM1 a floor near 30 uA, enough loop gain for
* the ONE replica at 0.5 u on a fast corner
XR3 ND IN VSS sky130_fd_pr__res_high_po_1p41 l=1
* 0.5 kOhm test point, the stability bench injects across it

* negative loop
XM2 G Y IN VSS sky130_fd_pr__nfet_01v8_lvt W=28 L=0.3 nf=8 ad=4.06 as=5.075 pd=30.32 ps=37.9
* common gate at 200 uA, gm2 near 3 mS at slow puts the input pole above the loop crossover
XR1 VDD G VSS sky130_fd_pr__res_high_po_0p35 l=30
* 35 kOhm, the output resistance of XM2 and XMP2 then sets most of the load at G
XMP2 G PB2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=43.98 L=0.8 nf=12 ad=6.3771 as=7.4399 pd=47.46 ps=55.37
* 180 uA, most of the current of XM2, V_DSAT below the V_SG of XM1 at fast

* positive loop
XRS3 VDD S3 VSS sky130_fd_pr__res_high_po_0p35 l=25
* 29 kOhm degenerates XM3, so the positive loop gain does not follow the input current
XM3 D G S3 VDD sky130_fd_pr__pfet_01v8_lvt W=0.6 L=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
* a small copy of XM1 drives the positive loop
XM4 D D VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
* diode at 20 uA, so Y tracks the V_GS of XM2
XR2 Y D VSS sky130_fd_pr__res_high_po_0p35 l=29
* 33 kOhm lifts Y by about 0.45 V, the input sits near 0.43 V at slow
XRY VDD Y VSS sky130_fd_pr__res_high_po_0p35 l=27
* feeds XR2 from the supply, not from a current source: the lower impedance at Y weakens
* the positive loop at high input current, and the input level follows VDD
XC1 Y VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16
* 0.5 pF holds Y still against the gate capacitance of XM2 to G and IN

* output follower
XMF VSS G OUT OUT sky130_fd_pr__pfet_01v8_lvt W=26 L=0.35 nf=8 ad=3.77 as=4.7125 pd=28.32 ps=35.4
* pmos follower in its own well, wide so its low Vsg leaves XMPF saturated
XMPF OUT PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=30 L=0.5 nf=8 ad=4.35 as=5.4375 pd=32.32 ps=40.4
* 50 uA, five times XMB2 from six times its width (a lower V_DS than the diode's, wider
* fingers), saturated under OUT at every corner


* wire budgets
* The drawn core must extract within these, and the LVS schematic leaves them out. The replicas
* carry the main TIA's budgets, so that their loops stay copies of its loop.
Cwire_g G VSS 14f
Cwire_nd ND VSS 5f
Cwire_y Y VSS 5f
Cwire_d D VSS 5f
Cwire_out OUT VSS 20f
.ends tia
