* SPAD front-end bench model
.subckt spad_front A TRIG VDD VSS

* SPAD node
RSPAD A NODE 5k
CSPAD NODE VSS 40f
* 5 kOhm and 40 fF give the 0.2 ns time constant of a quenched SPAD node

* sensing inverters
XSENSE NODE VSS VSS VDD VDD SENSEB sky130_fd_sc_hd__inv_2
XDRIVE SENSEB VSS VSS VDD VDD TRIG sky130_fd_sc_hd__inv_2

* trigger line
CLINE TRIG VSS 10f
* 10 fF of pixel wiring, which with the monostable input gives edges near 0.1 ns
.ends spad_front
