* Unit current source
.subckt unit_source D EN VBN VSS

* first half-unit finger
XS1 D EN NA VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* series switch, so VBN sees no gate swing
XF1 NA VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* non-minimal W=2 L=1 for matching

* second half-unit finger
XS2 D EN NB VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* series switch
XF2 NB VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* separate instance, so its mismatch is drawn on its own
.ends unit_source
