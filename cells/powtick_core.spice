.subckt powtick_core VBN VBC HOLD C4 C3 C2 C1 C0 F3 F2 F1 F0 OUTP OUTN VDD VSS

* RING
* Stage 2 feeds back crossed, which gives the inversion that a two-stage ring needs
XS1 OUTN OUTP S1P S1N TP1 TL1 HOLD VDD VSS powtick_stage
XS2 S1P S1N OUTP OUTN TP2 TL2 VSS VDD VSS powtick_stage
XT1 C4 C3 C2 C1 C0 VBN VBC TP1 TL1 VDD VSS powtick_steer
XT2 C4 C3 C2 C1 C0 VBN VBC TP2 TL2 VDD VSS powtick_steer

* FINE TRIM
XB1P S1P F3 F2 F1 F0 VBK VDD VSS powtick_capbank
XB1N S1N F3 F2 F1 F0 VBK VDD VSS powtick_capbank
XB2P OUTP F3 F2 F1 F0 VBK VDD VSS powtick_capbank
XB2N OUTN F3 F2 F1 F0 VBK VDD VSS powtick_capbank

* KEEPER BIAS
XKB VBN VBK VDD VSS powtick_keeper

.ends powtick_core
