* PWM counter's clock load on CLK: 8 flip-flop clock pins and 30 fF of wire
.subckt clk_load CLK VDD VSS
XL0 CLK VSS VSS VSS VDD VDD Q0 sky130_fd_sc_hd__dfxtp_1
XL1 CLK VSS VSS VSS VDD VDD Q1 sky130_fd_sc_hd__dfxtp_1
XL2 CLK VSS VSS VSS VDD VDD Q2 sky130_fd_sc_hd__dfxtp_1
XL3 CLK VSS VSS VSS VDD VDD Q3 sky130_fd_sc_hd__dfxtp_1
XL4 CLK VSS VSS VSS VDD VDD Q4 sky130_fd_sc_hd__dfxtp_1
XL5 CLK VSS VSS VSS VDD VDD Q5 sky130_fd_sc_hd__dfxtp_1
XL6 CLK VSS VSS VSS VDD VDD Q6 sky130_fd_sc_hd__dfxtp_1
XL7 CLK VSS VSS VSS VDD VDD Q7 sky130_fd_sc_hd__dfxtp_1
CWIRE CLK VSS 30f
.ends clk_load
