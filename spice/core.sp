* Coincidence core
.subckt core IN IN_ONE IN_STROBE DEC_ONE DEC_STROBE OUT_MAIN OUT_ONE OUT_STROBE VBT VBC VDD VSS

* transimpedance amplifiers
Xmain IN OUT_MAIN VBT VDD VSS tia
Xone IN_ONE OUT_ONE VBT VDD VSS tia
Xstrobe IN_STROBE OUT_STROBE VBT VDD VSS tia

* decisions
Xcomp_one OUT_ONE OUT_MAIN DEC_ONE VBC VDD VSS comparator
Xcomp_strobe OUT_STROBE OUT_MAIN DEC_STROBE VBC VDD VSS comparator

* ONE replica input load
* The replica must see the load of the summing node, or its loop crosses over
* several times higher. The capacitor stands for the wire and 22 off switches
* for the pixel and calibration drains that the trim DAC lacks.
XC_one IN_ONE VSS sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8
* 0.5 pF like the summing wire
XD_one0 IN_ONE VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off pixel switch drain
XD_one1 IN_ONE VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off pixel switch drain
XD_one2 IN_ONE VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off pixel switch drain
XD_one3 IN_ONE VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off pixel switch drain
XD_one4 IN_ONE VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off pixel switch drain
XD_one5 IN_ONE VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off pixel switch drain
XD_one6 IN_ONE VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off pixel switch drain
XD_one7 IN_ONE VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off pixel switch drain
XD_one8 IN_ONE VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off pixel switch drain
XD_one9 IN_ONE VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off pixel switch drain
XD_one10 IN_ONE VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off pixel switch drain
XD_one11 IN_ONE VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off pixel switch drain
XD_one12 IN_ONE VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off pixel switch drain
XD_one13 IN_ONE VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off pixel switch drain
XD_one14 IN_ONE VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off pixel switch drain
XD_one15 IN_ONE VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off pixel switch drain
XD_one16 IN_ONE VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off pixel switch drain
XD_one17 IN_ONE VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off pixel switch drain
XD_one18 IN_ONE VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off pixel switch drain
XD_one19 IN_ONE VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off pixel switch drain
XD_one20 IN_ONE VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off pixel switch drain
XD_one21 IN_ONE VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off pixel switch drain

* STROBE replica input load
XC_strobe IN_STROBE VSS sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8
* 0.5 pF like the summing wire
XD_strobe0 IN_STROBE VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off pixel switch drain
XD_strobe1 IN_STROBE VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off pixel switch drain
XD_strobe2 IN_STROBE VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off pixel switch drain
XD_strobe3 IN_STROBE VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off pixel switch drain
XD_strobe4 IN_STROBE VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off pixel switch drain
XD_strobe5 IN_STROBE VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off pixel switch drain
XD_strobe6 IN_STROBE VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off pixel switch drain
XD_strobe7 IN_STROBE VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off pixel switch drain
XD_strobe8 IN_STROBE VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off pixel switch drain
XD_strobe9 IN_STROBE VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off pixel switch drain
XD_strobe10 IN_STROBE VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off pixel switch drain
XD_strobe11 IN_STROBE VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off pixel switch drain
XD_strobe12 IN_STROBE VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off pixel switch drain
XD_strobe13 IN_STROBE VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off pixel switch drain
XD_strobe14 IN_STROBE VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off pixel switch drain
XD_strobe15 IN_STROBE VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off pixel switch drain
XD_strobe16 IN_STROBE VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off pixel switch drain
XD_strobe17 IN_STROBE VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off pixel switch drain
XD_strobe18 IN_STROBE VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off pixel switch drain
XD_strobe19 IN_STROBE VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off pixel switch drain
XD_strobe20 IN_STROBE VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off pixel switch drain
XD_strobe21 IN_STROBE VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off pixel switch drain
.ends core
