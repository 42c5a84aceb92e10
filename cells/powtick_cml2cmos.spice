.subckt powtick_cml2cmos INP INN VBN EN CLK VDD VSS

* INPUT PAIR
* The ring's outputs sit near VDD, so the loads are resistors whose full drop
* (0.55 V at tt, 0.73 V at ff) stays below the pair's gate-source voltage.
XM1 DP INP TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 12 fF on each ring node
XM2 DN INN TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=17 mult=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 20 uA at 1.18 uA a unit
XR1 VDD DP VSS sky130_fd_pr__res_high_po w=0.5 l=40 ; 27.5 kOhm
XR2 VDD DN VSS sky130_fd_pr__res_high_po w=0.5 l=40

* AC COUPLING
XC1 DP GATEP sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; 100 fF
XC2 DN GATEN sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* SELF-BIASED INVERTERS
* Each inverter's gate is biased from its own output through 300 kOhm, so it
* switches at its own threshold and its mismatch is largely fed back out. The
* resistor is made long because its ripple current returns through the coupling
* capacitor into the pair's load.
* Low-threshold devices keep the gain at ss, -40 C and 1.62 V, where standard
* devices are both below threshold at mid-supply.
XR3 AMPP GATEP VSS sky130_fd_pr__res_high_po w=0.35 l=300
XR4 AMPN GATEN VSS sky130_fd_pr__res_high_po w=0.35 l=300
XM4 AMPP GATEP FOOTP VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; 14 uA at tt
XM5 AMPP GATEP HEADP VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6 AMPN GATEN FOOTN VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM7 AMPN GATEN HEADN VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* EN low opens both inverters, so the park devices below draw nothing through the
* feedback resistors
XM8 FOOTP EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM9 HEADP ENB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM10 FOOTN EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM11 HEADN ENB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* DISABLE
* EN low parks AMPP low and AMPN high, which leaves CLK low. Each park device has
* an idle twin on the other side, so both sides carry the same load.
XM12 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM13 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM14 AMPP ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM15 AMPP VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; twin of XM16
XM16 AMPN EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM17 AMPN VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; twin of XM14

* RESTORING INVERTERS
XM18 RESTP AMPP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; area for matching on slow edges
XM19 RESTP AMPP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM20 RESTN AMPN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM21 RESTN AMPN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CROSS-COUPLED STAGE
* The cross-coupled pair is as strong as the inverters that drive it, so LATP and
* LATN cross at the mean of the two sides' edges. This cancels the duty error that
* both sides share, 2% at RESTP and RESTN at tt and 5% at ff.
XM22 LATP RESTP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM23 LATP RESTP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM24 LATN RESTN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM25 LATN RESTN VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM26 LATN LATP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM27 LATN LATP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM28 LATP LATN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM29 LATP LATN VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* OUTPUT BUFFER
XM30 DRIVE LATP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM31 DRIVE LATP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 3x centres the duty over corners
XM32 VSS LATN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; gate load equal to DRIVE's
XM33 VDD LATN VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM34 CLK DRIVE VSS VSS sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 ; about 60 fF load
XM35 CLK DRIVE VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58

.ends powtick_cml2cmos
