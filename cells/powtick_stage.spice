.subckt powtick_stage INP INN OUTP OUTN TP TL HOLD VDD VSS

* LOADS
* 2.0 kOhm each (346 Ohm head plus 5.1 squares of body), 300 mV swing at 150 uA
XRP VDD OUTP VSS sky130_fd_pr__res_high_po w=1 l=4.85
XRN VDD OUTN VSS sky130_fd_pr__res_high_po w=1 l=4.85

* INPUT PAIR
* Wide for weak inversion, so that gm over C sets the ring frequency with the most gain per microamp
XMPP OUTN INP TP VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMPN OUTP INN TP VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* CROSS-COUPLED PAIR
* Deep weak inversion: gm_L R_L must exceed 1 at the lowest latch share
XMLP OUTN OUTP TL VSS sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.06
XMLN OUTP OUTN TL VSS sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.06

* START-UP HOLD
* Gate 0.15 V above the pair's, so it takes most of the pair's tail while HOLD is high
XMH OUTN HOLD TP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Dummy keeps both outputs equally loaded
XMHD OUTP VSS TP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends powtick_stage
