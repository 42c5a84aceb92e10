`timescale 1ns / 1ps

// d_cosim with Icarus sorts ports by direction, so the logic is reached
// through one input vector and one output vector. The first node of each
// XSPICE vector lands on the most significant bit.
//   stimulus[11]    rst_n
//   stimulus[10]    ref_clk
//   stimulus[9]     clk_div
//   stimulus[8]     measure
//   stimulus[7:0]   win_cycles[7:0]
//   response[13]    busy
//   response[12]    done
//   response[11:0]  count[11:0]
module powtick_window_cosim (
  input  logic [11:0] stimulus,
  output logic [13:0] response
);

  powtick_logic logic_top (
    .rst_n      (stimulus[11]),
    .ref_clk    (stimulus[10]),
    .clk_div    (stimulus[9]),
    .measure    (stimulus[8]),
    .win_cycles (stimulus[7:0]),
    .busy       (response[13]),
    .done       (response[12]),
    .count      (response[11:0])
  );

endmodule
