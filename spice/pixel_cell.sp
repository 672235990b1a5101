* Pixel cell
.subckt pixel_cell TRIG EN SUM VBN VBD VDD VSS

* pulse width
XPULSE TRIG EN PULSE VBD VDD VSS monostable

* unit current
XSOURCE SUM PULSE VBN VSS unit_source
.ends pixel_cell
