* Double-feedback TIA
.subckt tia IN OUT VBT VDD VSS

* pmos bias
XMB1 PB VBT VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 10 uA copy of the VBT diode
XMB2 PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* reference for the pmos sources, L=1 like its copies

* input device
XM1 ND G VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* W/L=10 sets gm1, and with it about 3.4 kOhm at OUT near 1 u
XM5 IN VBT VSS VSS sky130_fd_pr__nfet_01v8 W=18 L=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
* 90 uA takes the current of XM2 and leaves XM1 a floor near 10 uA
XR3 ND IN VSS sky130_fd_pr__res_high_po_1p41 l=1
* 0.5 kOhm test point, the stability bench injects across it

* negative loop
XM2 G Y IN VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
* common gate, wide for gm2 near 1 mS at the input
XR1 VDD G VSS sky130_fd_pr__res_high_po_0p35 l=19
* 22 kOhm, loop gain gm1 R1 near 5, which leaves 60 deg at 3.8 u
XMP2 G PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=24 L=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
* 60 uA more in XM2 for its gm, without a larger drop on XR1

* positive loop
XM3 D G VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 1/24 of XM1, which keeps the positive loop well below unity
XM4 D D VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* diode near the current density of XM2, so Y tracks its Vgs
XR2 Y D VSS sky130_fd_pr__res_high_po_0p35 l=29
* 33 kOhm at 20 uA lifts Y so the input sits near 0.52 V
XMPY Y PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 20 uA level shift current
XC1 Y VSS sky130_fd_pr__cap_mim_m3_1 W=7 L=7
* 0.1 pF holds the gate of XM2 still at high frequency

* output follower
XMF VSS G OUT OUT sky130_fd_pr__pfet_01v8_lvt W=30 L=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
* pmos follower in its own well, wide so its low Vsg leaves XMPF saturated
XMPF OUT PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 50 uA, low enough to stay saturated under OUT at slow and fast

* wire loads
XCw_g G VSS sky130_fd_pr__cap_mim_m3_1 W=1.2 L=1.2
* gate wire of XM1, XM3 and the follower
XCw_nd ND VSS sky130_fd_pr__cap_mim_m3_1 W=1.2 L=1.2
* drain of XM1 to the test resistor
XCw_y Y VSS sky130_fd_pr__cap_mim_m3_1 W=1.2 L=1.2
* gate wire of XM2
XCw_d D VSS sky130_fd_pr__cap_mim_m3_1 W=1.2 L=1.2
* drain of XM3 and XM4
XCw_pb PB VSS sky130_fd_pr__cap_mim_m3_1 W=1.2 L=1.2
* pmos bias rail
XCw_out OUT VSS sky130_fd_pr__cap_mim_m3_1 W=2.7 L=2.7
* output wire to two comparators
.ends tia
