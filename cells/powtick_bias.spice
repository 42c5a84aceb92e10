.subckt powtick_bias IREF EN VBN VBC HOLD VDD VSS

* ENABLE
XIEP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIEN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* With EN low the reference is shunted to VSS, so every mirror and the ring are off
XMOFF IREF ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* REFERENCE DIODE
* 32 base devices at 20 uA; a base device w=0.42 l=4 on VBN sinks 0.625 uA
XMD IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=32 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Gate filter for the mirrors, about 10 ns with their 5 pF of gate
XRF IREF VBN VSS sky130_fd_pr__res_high_po w=1 l=5

* CASCODE GATE
* 5 uA through one base device as a diode gives about 1.24 V, leaving the unit sources 0.47 V of drain
XMC1 PB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPC1 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPC2 VBC PB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC2 VBC VBC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPOFF PB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* START-UP HOLD TIMER
* One base device discharges 206 fF from VDD once the mirrors conduct, so HOLD falls about 500 ns after EN
XPT TMR EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNT TMR VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCT TMR VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* Long first inverter limits the crowbar current on the slow ramp
XI1P REL TMR VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI1N REL TMR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI2P HOLD REL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI2N HOLD REL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends powtick_bias
