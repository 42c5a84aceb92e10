.subckt powtick_bias_core IREF EN VBN VBC HOLD VDD VSS VA VG

* ENABLE
XIEP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIEN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* REFERENCE
* With EN low the reference is shunted to VSS, so every mirror of it is off
XMOFF IREF ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* A unit w=0.42 l=4 carries 0.625 uA of the 20 uA
XMR IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BETA MULTIPLIER
* I_P = n U_T ln(16) / R_B, 8.9 uA at tt. M1 is four groups in series and M2 four in parallel, so
* K = 16 with equal areas, the least gate area for a given offset. Both stay weak (39 nA per square
* at tt), where voff (7 mV um) adds to vth0 (3.356 mV um) as a threshold shift: 7.76 mV um over
* 2 x 960 um2 is 0.35 mV, 0.5% of I_P at -40 C (70 mV on R_B) and 0.4% at 27 C (87 mV).
XM1A N1 VA M1A VSS sky130_fd_pr__nfet_01v8 w=30 l=0.5 m=16 mult=16 ad=8.7 as=8.7 pd=60.58 ps=60.58
XM1B M1A VA M1B VSS sky130_fd_pr__nfet_01v8 w=30 l=0.5 m=16 mult=16 ad=8.7 as=8.7 pd=60.58 ps=60.58
XM1C M1B VA M1C VSS sky130_fd_pr__nfet_01v8 w=30 l=0.5 m=16 mult=16 ad=8.7 as=8.7 pd=60.58 ps=60.58
XM1D M1C VA VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=0.5 m=16 mult=16 ad=8.7 as=8.7 pd=60.58 ps=60.58
XM2 N2 VG RS VSS sky130_fd_pr__nfet_01v8 w=30 l=0.5 m=64 mult=64 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMC1 VA VNC N1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC2 VP VNC N2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* R_B is cut into segments near the length of the stage loads, so that its corner and tempco, head included, follow theirs.
* Twenty segments, ten in series of two, hold the kit's body (3.55% um) and head mismatch to about 0.4%.
XRB1 RS RB1 VSS sky130_fd_pr__res_high_po w=1 l=4.92 m=2 mult=2
XRB2 RB1 RB2 VSS sky130_fd_pr__res_high_po w=1 l=4.92 m=2 mult=2
XRB3 RB2 RB3 VSS sky130_fd_pr__res_high_po w=1 l=4.92 m=2 mult=2
XRB4 RB3 RB4 VSS sky130_fd_pr__res_high_po w=1 l=4.92 m=2 mult=2
XRB5 RB4 RB5 VSS sky130_fd_pr__res_high_po w=1 l=4.92 m=2 mult=2
XRB6 RB5 RB6 VSS sky130_fd_pr__res_high_po w=1 l=4.92 m=2 mult=2
XRB7 RB6 RB7 VSS sky130_fd_pr__res_high_po w=1 l=4.92 m=2 mult=2
XRB8 RB7 RB8 VSS sky130_fd_pr__res_high_po w=1 l=4.92 m=2 mult=2
XRB9 RB8 RB9 VSS sky130_fd_pr__res_high_po w=1 l=4.92 m=2 mult=2
XRB10 RB9 VSS VSS sky130_fd_pr__res_high_po w=1 l=4.92 m=2 mult=2
* P1 and P2 are eight units of w=2.8 l=6.8 each (152 um2), in strong inversion (Vov near 0.3 V, gm/I
* near 6.7 /V). 5.856 mV um over 2 x 152 um2 is 0.67 mV, 0.45% between the two, which ln(16) divides
* to 0.16% of I_P. Their 0.34 V of drain at ss, -40 C and 1.62 V is the least that the cascode leaves.
XP1 P1 VP VDD VDD sky130_fd_pr__pfet_01v8 w=2.8 l=6.8 m=8 mult=8 ad=0.81 as=0.81 pd=6.18 ps=6.18
XP2 P2 VP VDD VDD sky130_fd_pr__pfet_01v8 w=2.8 l=6.8 m=8 mult=8 ad=0.81 as=0.81 pd=6.18 ps=6.18
XPC1 VA VPC P1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPC2 VP VPC P2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAOFF VA ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPOFF VP EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* With EN low VBN, VBC and the boost gate are held, so that the ring's tails do not drain
* a decaying VBN for hundreds of us and nothing keeps the level it had while running
XNOFF VBN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCOFF VBC ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGOFF BG EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* CASCODE GATES
* Both come from the reference. Taken from VP, VNC closes a local loop through the NMOS cascodes that rings
* near 20 MHz. Taken from VA, VPC can sit high with VP low, a second off state that the kicker does not see.
XVNN VNX IREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XVNX VNX VNX VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XVNP VNC VNX VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XVND VNC VNC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XVPN VPC IREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XVPD VPC VPC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* START-UP
* The kicker lifts VA until a copy of I_P outweighs 0.16 uA of the reference and SD rises to VDD.
* It must charge the 16 pF of M1 and M2 on VA within about 0.2 us, so it sources some 50 uA.
XSS SD VP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN SD IREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSR SD ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKS KS ENB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKA VA SD KS VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* UNIT CURRENT
* The subtracted share is the drift knob. out_units copies of the PMOS unit (I_P/8, 1.1 uA at tt) feed
* a diode of diode_units unit sources, less flat_units units of the reference (0.625 uA each). The unit
* current is 1.20 uA at tt, within 3% of the earlier bias, and the flat share of 1.25 uA in 11 uA
* moves only the cold drift points.
* flat_units must be 1 or more. For no subtraction XSUB1 to XSUB4 and the boost's XSUBB are removed.
.param out_units=10 flat_units=2 diode_units=9 stack=4
* PO against P2: 5.856 mV um over 190 and 152 um2 is 0.64 mV, 0.43% at gm/I of 6.7 /V
XPO PO VP VDD VDD sky130_fd_pr__pfet_01v8 w=2.8 l=6.8 m={out_units} mult={out_units} ad=0.81 as=0.81 pd=6.18 ps=6.18
XPOC VBN VPC PO VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 m={2*out_units} mult={2*out_units} ad=0.29 as=0.29 pd=2.58 ps=2.58
* The flat share and the diode are stacks of stack unit sources in series, so each has stack^2 times the
* area of the units whose current it carries. The unit's slope is 7.356 mV um (its narrow bin), and the
* diode's 242 um2 against the ring's 564 um2 of units is 0.52 mV, 0.36% at gm/I of 7 /V.
XSUB1 VBN IREF SUB1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m={stack*flat_units} mult={stack*flat_units} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSUB2 SUB1 IREF SUB2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m={stack*flat_units} mult={stack*flat_units} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSUB3 SUB2 IREF SUB3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m={stack*flat_units} mult={stack*flat_units} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSUB4 SUB3 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m={stack*flat_units} mult={stack*flat_units} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD1 MD VBN MD1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m={stack*diode_units} mult={stack*diode_units} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD2 MD1 VBN MD2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m={stack*diode_units} mult={stack*diode_units} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD3 MD2 VBN MD3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m={stack*diode_units} mult={stack*diode_units} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD4 MD3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m={stack*diode_units} mult={stack*diode_units} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Always on, so that the diode sees the same drop as the boost diode behind its switch
XMDP VBN VSS MD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDN VBN VDD MD VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* CASCODE GATE OF THE UNIT SOURCES
* The unit sources keep about 0.5 V of drain at tt and 0.4 V when hot. XBCP is a short copy of the
* PMOS unit that needs no matching, so that it adds little to the gate load on VP.
XBCP VBC VP VDD VDD sky130_fd_pr__pfet_01v8 w=0.82 l=2 ad=0.24 as=0.24 pd=2.26 ps=2.26
XBCC VBC VBC BCS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBCD BCS BCS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=24 mult=24 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BOOST
* Until shortly before HOLD falls, three more copies of the output, its diode, its flat share and the
* VBC stack run in parallel, so VBN and VBC settle four times faster at the same per-unit current.
* The boost needs no matching, so its diode and flat share are single units rather than stacks, and
* its PMOS copies are l=2 devices of the unit's W/L: the unit's length would add 5 pF to VP.
* Each group is cut at its drain and its gate by transmission gates, which must pass 0.8 V at 1.62 V and
* -40 C. The pull-downs close two gate delays after the gates open.
XBG1 BG BST VP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBG2 BG PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPOB POB BG VDD VDD sky130_fd_pr__pfet_01v8 w={0.82*3*out_units} l=2 ad={0.24*3*out_units} as={0.24*3*out_units} pd={2*0.82*3*out_units+0.58} ps={2*0.82*3*out_units+0.58}
XPOBC PBC VPC POB VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 m={6*out_units} mult={6*out_units} ad=0.29 as=0.29 pd=2.58 ps=2.58
XPOBP VBN BSTB PBC VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPOBN VBN BST PBC VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPOBL PBC PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDGP DG BSTB VBN VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDGN DG BST VBN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDGL DG PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDB MDB DG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m={3*diode_units} mult={3*diode_units} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDBP VBN BSTB MDB VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMDBN VBN BST MDB VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMDBL MDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSGP SG BSTB IREF VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSGN SG BST IREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSGL SG PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSUBB SUBB SG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m={3*flat_units} mult={3*flat_units} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSUBP VBN BSTB SUBB VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSUBN VBN BST SUBB VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSUBL SUBB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBCB VBC BG VDD VDD sky130_fd_pr__pfet_01v8 w=2.46 l=2 ad=0.71 as=0.71 pd=5.5 ps=5.5
XBCBS VBC BSTB BCT VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBCBC BCT BCT BCSB VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=6 mult=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBCBD BCSB BCSB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=72 mult=72 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* START-UP HOLD TIMER
* Two timers in turn, each a unit on VBN discharging a MIM from VDD. The first ends the boost, and the
* second gives VBN time to recover from the boost's end before HOLD falls. Both scale with the unit current.
XPT TMR EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNT TMR VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCT TMR VSS sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
* Long first inverters limit the crowbar current on the slow ramps
XB1P BREL TMR VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1N BREL TMR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB2P BH BREL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB2N BH BREL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The PMOS that are off while EN is low are 0.35 um long, to keep their leakage down at ff and 125 C
XB3P BSTB BH VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XB3N BSTB BH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB4P BST BSTB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XB4N BST BSTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB5P PD BST VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XB5N PD BST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB6P PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB6N PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPT2 TMR2 BSTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNT2 TMR2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCT2 TMR2 VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XI1P REL TMR2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1N REL TMR2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2P HOLD REL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI2N HOLD REL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends powtick_bias_core

.subckt powtick_bias IREF EN VBN VBC HOLD VDD VSS
* The loop closes here: M2's gate joins the M1 side, and the bias bench opens it at this point
XCORE IREF EN VBN VBC HOLD VDD VSS VA VA powtick_bias_core
.ends powtick_bias
