* Starved delay cell
.subckt delay_cell IN OUT VBD VDD VSS

* starved input stage
XP1 N1 IN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* W=2 recharges N1 within 0.1 ns so the cell clears fast
XN1 N1 IN S VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* W=1 L=0.15 is a switch, the starving device below sets the current
XN2 S VBD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
* W=1 L=3 runs at 0.4 V overdrive with little overlap, so switching neighbours barely move VBD
XC1 N1 VSS sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
* 30 fF swamps the corner-dependent junction and gate load

* output inverter
XP2 OUT N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lvt keeps the trip point near mid-supply at slow, so the delay stays flat over corners
XN3 OUT N1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* W=1 balances the W=2 PMOS
.ends delay_cell
