.subckt powtick_steer C4 C3 C2 C1 C0 VBN VBC TP TL VDD VSS

* FIXED SHARES
* Base device w=0.42 l=4 sinks 0.625 uA at VBN; 240 of them make the 150 uA tail
* Latch 86 and pair 123 fixed: code 0 sits at a latch share of 0.358 and code 31 at 0.488,
* below the 0.5 where a latched state can hold against the pair
XMFL FL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=86 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKFL TL VBC FL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=86 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMFP FP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=123 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKFP TP VBC FP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=123 ad=0.12 as=0.12 pd=1.42 ps=1.42

* BIT 0
XM0 S0 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XK0 D0 VBC S0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSL0 TL C0 D0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSP0 TP N0 D0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIP0 N0 C0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIN0 N0 C0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* BIT 1
XM1 S1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XK1 D1 VBC S1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSL1 TL C1 D1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSP1 TP N1 D1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIP1 N1 C1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIN1 N1 C1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* BIT 2
XM2 S2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XK2 D2 VBC S2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSL2 TL C2 D2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSP2 TP N2 D2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIP2 N2 C2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIN2 N2 C2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* BIT 3
XM3 S3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XK3 D3 VBC S3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSL3 TL C3 D3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSP3 TP N3 D3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIP3 N3 C3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIN3 N3 C3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* BIT 4
XM4 S4 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XK4 D4 VBC S4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSL4 TL C4 D4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSP4 TP N4 D4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIP4 N4 C4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIN4 N4 C4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends powtick_steer
