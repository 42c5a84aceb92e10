.subckt powtick VDD VSS IREF EN C4 C3 C2 C1 C0 F3 F2 F1 F0 GATE CLK DIVCLK

XBIAS IREF EN VBN VBC HOLD VDD VSS powtick_bias
XCORE VBN VBC HOLD C4 C3 C2 C1 C0 F3 F2 F1 F0 OUTP OUTN VDD VSS powtick_core
XCONV OUTP OUTN VBN EN CLK VDD VSS powtick_cml2cmos

* CLOCK GATE AND PRESCALER
* The same kit cells as the RTL's powtick_prescaler; GATE is the logic's busy
XICG CLK GATE VSS VSS VDD VDD GCLK sky130_fd_sc_hd__dlclkp_1
XFF1 GCLK Q2N VSS VSS VDD VDD Q1 Q1N sky130_fd_sc_hd__dfxbp_1
XFF2 GCLK Q1 VSS VSS VDD VDD DIVCLK Q2N sky130_fd_sc_hd__dfxbp_1

* WIRE LOADS
* Estimated: the converter to the clock gate and the prescaler's nets are short
CWCLK CLK VSS 10f
CWGCLK GCLK VSS 5f
CWDIV DIVCLK VSS 5f
.ends powtick
