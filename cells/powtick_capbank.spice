.subckt powtick_capbank NODE F3 F2 F1 F0 VBK VDD VSS

* FIXED MIM
* Same 1.1 um unit plate as the switched bits, so the step tracks the cap corner
* The simulated MIM model divides its mismatch by mult and reads no mf
XCF NODE VSS sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=27 mult=27

* SWITCHED UNITS
* Every unit has its own plate, switch and keeper, so the bits differ only in their count of units.
* An off unit leaves C_u C_p / (C_u + C_p) on the node. With C_u = 3.13 fF and C_p = 1.8 fF (1.33 fF
* of plate wiring from the extraction, the switch's drain at 1.8 V of reverse bias and the keeper's
* drain at the rail), a unit moves the node by C_u^2 / (C_u + C_p) = 2.0 fF.
* The node holds about 340 fF at FINE 0 at tt (f falls 8.8% from FINE 0 to 15), so the step is
* 0.59% at FINE 0 and falls as 1/C to 0.54% at FINE 14. The MIM is under half of the node, and the
* extracted steps stand as 1.25 : 1 : 0.8 at ss, tt and ff, so the fixed MIM (27 units) puts tt
* near 0.6% to leave both ends inside 0.4 to 0.8%.
* The switch is the minimum device. The keeper is a short PMOS on VBK, about 12 nA at tt, that holds
* an off plate at VDD, where the switch's junction is reverse-biased over the whole swing and leaks
* pA at ff and 125 C. At the rail it is in triode with a conductance of I/U_T, 0.46 uS at tt, under a
* tenth of omega C of the unit at 256 MHz (5.0 uS), and it recharges a released plate in about 0.7 us.

* BIT 0
XC0A NODE P0A sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XS0A P0A F0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK0A P0A VBK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BIT 1
XC1A NODE P1A sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XS1A P1A F1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK1A P1A VBK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1B NODE P1B sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XS1B P1B F1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK1B P1B VBK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BIT 2
XC2A NODE P2A sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XS2A P2A F2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK2A P2A VBK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2B NODE P2B sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XS2B P2B F2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK2B P2B VBK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2C NODE P2C sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XS2C P2C F2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK2C P2C VBK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2D NODE P2D sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XS2D P2D F2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK2D P2D VBK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BIT 3
XC3A NODE P3A sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XS3A P3A F3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK3A P3A VBK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC3B NODE P3B sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XS3B P3B F3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK3B P3B VBK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC3C NODE P3C sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XS3C P3C F3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK3C P3C VBK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC3D NODE P3D sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XS3D P3D F3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK3D P3D VBK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC3E NODE P3E sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XS3E P3E F3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK3E P3E VBK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC3F NODE P3F sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XS3F P3F F3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK3F P3F VBK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC3G NODE P3G sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XS3G P3G F3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK3G P3G VBK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC3H NODE P3H sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XS3H P3H F3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK3H P3H VBK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends powtick_capbank

