// Clock gate and divide-by-4 Johnson prescaler built from kit cells.
module powtick_prescaler (
  input  logic clk,
  input  logic gate_en,
  output logic clk_div
);

  logic gated_clk;
  logic first_q;
  logic second_q;
  logic second_qn;

  // The macro's SPICE holds these same three cells, so keep the names and pins in step with it
  sky130_fd_sc_hd__dlclkp_1 clock_gate (
    .CLK  (clk),
    .GATE (gate_en),
    .GCLK (gated_clk)
  );

  // JOHNSON COUNTER
  sky130_fd_sc_hd__dfxbp_1 first_stage (
    .CLK (gated_clk),
    .D   (second_qn),
    .Q   (first_q),
    .Q_N ()
  );

  sky130_fd_sc_hd__dfxbp_1 second_stage (
    .CLK (gated_clk),
    .D   (first_q),
    .Q   (second_q),
    .Q_N (second_qn)
  );

  assign clk_div = second_q;

endmodule
