`timescale 1ns / 1ps

// d_cosim with Icarus sorts ports by direction, so the trim logic is reached
// through one input vector and one output vector. The first node of each
// XSPICE vector lands on the most significant bit.
//   stimulus[23]     rst_n
//   stimulus[22]     ref_clk
//   stimulus[21]     clk_div
//   stimulus[20]     start
//   stimulus[19:12]  win_cycles[7:0]
//   stimulus[11:0]   target[11:0]
//   response[10]     busy
//   response[9]      done
//   response[8:0]    code[8:0]
// The tester holds MEASURE and FUSE_SEL low during a trim. COUNT is read out
// through the lines below rather than through bridges, which would add an
// analog breakpoint at every count.
module powtick_trim_cosim (
  input  logic [23:0] stimulus,
  output logic [10:0] response
);

  logic [11:0] count;

  powtick_trim trim (
    .rst_n      (stimulus[23]),
    .ref_clk    (stimulus[22]),
    .clk_div    (stimulus[21]),
    .start      (stimulus[20]),
    .measure    (1'b0),
    .win_cycles (stimulus[19:12]),
    .target     (stimulus[11:0]),
    .fuse_code  (9'd0),
    .fuse_sel   (1'b0),
    .code       (response[8:0]),
    .count      (count),
    .busy       (response[10]),
    .done       (response[9])
  );

  // WINDOW REPORT
  // One line for each window that ends, with the code that it counted, and one
  // when the search has finished. A window's code is the one sampled before its
  // DONE, because the search moves on at the edge where the window ends. Each
  // line is flushed, so that a run stopped early keeps the windows it finished.
  logic [8:0] last_code = '0;
  logic       last_window_done = 1'b0;
  logic       last_done = 1'b0;

  always @(negedge stimulus[22]) begin
    if (trim.window_done === 1'b1 && last_window_done !== 1'b1) begin
      $display("TRIM WINDOW %0.1f %0d %0d", $realtime, last_code, count);
      $fflush;
    end
    if (response[9] === 1'b1 && last_done !== 1'b1) begin
      $display("TRIM DONE %0.1f %0d %0d", $realtime, response[8:0], trim.search.best_error);
      $fflush;
    end
    last_code = response[8:0];
    last_window_done = trim.window_done;
    last_done = response[9];
  end

endmodule
