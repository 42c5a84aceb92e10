.subckt powtick_keeper VBN VBK VDD VSS
* A unit source four times as long as the ring's carries about 0.3 uA into a diode of ten 8.4 um
* fingers, which sets each keeper near 12 nA at tt (the narrow keeper runs about five times its W/L
* share). With EN low VBN is held low, the diode pulls VBK to VDD and every keeper is off.
XKN VBK VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKD VBK VBK VDD VDD sky130_fd_pr__pfet_01v8 w=8.4 l=0.5 m=10 mult=10 ad=2.44 as=2.44 pd=17.38 ps=17.38
.ends powtick_keeper
