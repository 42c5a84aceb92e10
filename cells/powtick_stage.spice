.subckt powtick_stage INP INN OUTP OUTN TP TL HOLD VDD VSS

* LOADS
* 1.82 kOhm each (346 Ohm head plus 4.32 squares of body), 360 mV of swing at the 198 uA tail
XRP VDD OUTP VSS sky130_fd_pr__res_high_po w=1 l=4.32
XRN VDD OUTN VSS sky130_fd_pr__res_high_po w=1 l=4.32

* INPUT PAIR
* Weak inversion for gm per microamp; L = 0.25 um keeps its output resistance from loading R_L
XMPP OUTN INP TP VSS sky130_fd_pr__nfet_01v8 w=30 l=0.25 nf=6 ad=4.35 as=5.44 pd=31.74 ps=39.68
XMPN OUTP INN TP VSS sky130_fd_pr__nfet_01v8 w=30 l=0.25 nf=6 ad=4.35 as=5.44 pd=31.74 ps=39.68

* CROSS-COUPLED PAIR
* Deep weak inversion with L = 0.25 um for gm/I_D near 1/(n U_T): gm_L R_L about 1.4 at a share of 0.35
XMLP OUTN OUTP TL VSS sky130_fd_pr__nfet_01v8 w=64 l=0.25 nf=8 ad=9.28 as=10.83 pd=66.32 ps=77.37
XMLN OUTP OUTN TL VSS sky130_fd_pr__nfet_01v8 w=64 l=0.25 nf=8 ad=9.28 as=10.83 pd=66.32 ps=77.37

* START-UP HOLD
* Gate 0.15 V above the pair's, so it takes most of the pair's tail while HOLD is high
XMH OUTN HOLD TP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Dummy keeps both outputs equally loaded
XMHD OUTP VSS TP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends powtick_stage
