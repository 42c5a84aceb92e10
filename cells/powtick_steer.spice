.subckt powtick_steer C4 C3 C2 C1 C0 VBN VBC TP TL VDD VSS

* FIXED SHARES
* 168 unit sources of w=0.42 l=4, 1.18 uA each, make the 198 uA tail at tt and 27 C
* Latch 63 and pair 74 fixed: code 0 sits at a latch share of 0.375 and code 31 at 0.560
XMFL FL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=63 mult=63 ad=0.12 as=0.12 pd=1.42 ps=1.42
* One wide cascode for each group: it only holds the group's drain, so it needs no matching
XKFL TL VBC FL VSS sky130_fd_pr__nfet_01v8 w=26.46 l=0.5 nf=4 ad=3.83 as=4.79 pd=30.9 ps=38.6
XMFP FP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=74 mult=74 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKFP TP VBC FP VSS sky130_fd_pr__nfet_01v8 w=31.08 l=0.5 nf=4 ad=4.51 as=5.64 pd=35.6 ps=44.6

* BIT 0
* Each bit's two switches are 0.42 um wide for every unit that they carry, so all bits run at one
* current density and their drain nodes sit alike
XM0 S0 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XK0 D0 VBC S0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSL0 TL C0 D0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSP0 TP N0 D0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIP0 N0 C0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIN0 N0 C0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* BIT 1
XM1 S1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=2 mult=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XK1 D1 VBC S1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSL1 TL C1 D1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSP1 TP N1 D1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIP1 N1 C1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIN1 N1 C1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* BIT 2
XM2 S2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=4 mult=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XK2 D2 VBC S2 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 ad=0.487 as=0.487 pd=3.94 ps=3.94
XSL2 TL C2 D2 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XSP2 TP N2 D2 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XIP2 N2 C2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIN2 N2 C2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* BIT 3
XM3 S3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=8 mult=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XK3 D3 VBC S3 VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.5 ad=0.974 as=0.974 pd=7.3 ps=7.3
XSL3 TL C3 D3 VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XSP3 TP N3 D3 VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XIP3 N3 C3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIN3 N3 C3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* BIT 4
XM4 S4 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=16 mult=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XK4 D4 VBC S4 VSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.5 ad=1.949 as=1.949 pd=14.02 ps=14.02
* No wider: these drop about 10 mV at ss, -40 C and 1.62 V, so more width would only load the tails.
* Two fingers share their tail strips.
XSL4 TL C4 D4 VSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 nf=2 ad=0.974 as=1.46 pd=7.3 ps=10.95
XSP4 TP N4 D4 VSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 nf=2 ad=0.974 as=1.46 pd=7.3 ps=10.95
XIP4 N4 C4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIN4 N4 C4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends powtick_steer
