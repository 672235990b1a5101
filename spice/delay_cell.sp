* Starved delay cell
.subckt delay_cell IN OUT VBD VDD VSS

* inverted input
XP4 INB IN VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
* W=1.68 turns the dummy branch back on quickly when IN falls, so the droop on S stays short
XN5 INB IN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum, the falling INB may lag because both branches then conduct

* precharge
XP1 N1 IN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* W=2 recharges N1 within 0.1 ns so the cell clears fast

* steering pair
* The starving current is steered to VDD between pulses rather than switched off. The drain of XN2
* then hardly moves, so twelve cells firing together do not kick the shared VBD.
XN1 N1 IN S VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* timing branch, W=1 L=0.15 is a switch and the starving device sets the current
XN4 VDD INB S VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* same size as XN1, so S sits at the same source-follower level whichever branch conducts

* starving device
XN2 S VBD VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* W=2 lowers V_DSAT so S clears it by 0.15 V at the trip point at code 31, L=3 for matching
XC1 N1 VSS sky130_fd_pr__cap_mim_m3_1 W=2.0 L=2.0
* 8 fF, which with the gates of the trip inverter gives about 10 ns for four cells at WIDTH 16 at slow

* trip inverter
XP2 TRIP N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.26 L=0.525 ad=0.37 as=0.37 pd=3.1 ps=3.1
* weak so the trip point sits low, lvt so it still switches at slow, 0.66 um2 for matching
XN3 TRIP N1 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
* strong, so the trip point sits near the NMOS threshold and the N1 swing grows at fast and shrinks
* at slow, which partly cancels the spread of the reference current; 1.2 um2 because the trip point
* mismatch sets most of the pulse width spread

* output buffer
* TRIP rises slowly through the weak XP2. Two inverters give OUT a sharp edge, so a cell in the
* replica chain sees the same input edge as the cell in a pixel monostable, driven by its latch.
XP6 TRIPB TRIP VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN7 TRIPB TRIP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum, its trip point near mid-rail
XP7 OUT TRIPB VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XN8 OUT TRIPB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* twice the minimum, drives the next cell or the monostable gates
.ends delay_cell
