.subckt powtick_capbank NODE F3 F2 F1 F0 VSS

* FIXED MIM
* Same 1.1 um unit plate as the switched bits, so the step tracks the cap corner
* The simulated MIM model divides its mismatch by mult and reads no mf
XCF NODE VSS sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=42 mult=42

* SWITCHED UNITS
XC0A NODE B0 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XC1A NODE B1 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XC1B NODE B1 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XC2A NODE B2 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XC2B NODE B2 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XC2C NODE B2 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XC2D NODE B2 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XC3A NODE B3 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XC3B NODE B3 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XC3C NODE B3 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XC3D NODE B3 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XC3E NODE B3 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XC3F NODE B3 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XC3G NODE B3 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XC3H NODE B3 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1

* BOTTOM-PLATE SWITCHES
* Minimum unit switch: its off junction in series leaves about a fifth of a unit on the node
XS0 B0 F0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1 B1 F1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XS2 B2 F2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XS3 B3 F3 VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
.ends powtick_capbank
