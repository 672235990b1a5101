* Width replica
.subckt width_replica START DONE VBD VDD VSS

* four matched delays
XDELAY1 START TAP1 VBD VDD VSS delay_cell
XDELAY2 TAP1 TAP2 VBD VDD VSS delay_cell
XDELAY3 TAP2 TAP3 VBD VDD VSS delay_cell
XDELAY4 TAP3 DONE VBD VDD VSS delay_cell
.ends width_replica
