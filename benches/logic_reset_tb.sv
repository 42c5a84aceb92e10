`timescale 1ns / 1ps

module powtick_logic_reset_tb;

  localparam int OUTPUT_BITS = 23;

  logic        rst_n = 1'b1;
  logic        ref_clk = 1'b0;
  logic        clk_div = 1'b0;
  logic        start = 1'b0;
  logic        measure = 1'b0;
  logic        fuse_sel = 1'b0;
  logic [7:0]  win_cycles = 8'd160;
  logic [11:0] target = 12'd1024;
  logic [8:0]  fuse_code = 9'h0a5;
  wire  [8:0]  code;
  wire  [11:0] count;
  wire         busy;
  wire         done;

  powtick_trim dut (
    .rst_n      (rst_n),
    .ref_clk    (ref_clk),
    .clk_div    (clk_div),
    .start      (start),
    .measure    (measure),
    .win_cycles (win_cycles),
    .target     (target),
    .fuse_code  (fuse_code),
    .fuse_sel   (fuse_sel),
    .code       (code),
    .count      (count),
    .busy       (busy),
    .done       (done)
  );

  // CLOCKS
  // 10 MHz REF and a 64 MHz divided clock, both running from time zero, so every flop starts unknown
  always #50 ref_clk = ~ref_clk;
  always #7.8125 clk_div = ~clk_div;

  int unknowns = 0;
  int wrong = 0;

  function automatic int unknown_bits();
    logic [OUTPUT_BITS - 1:0] outputs;
    int found;

    outputs = {code, count, busy, done};
    found = 0;
    for (int index = 0; index < OUTPUT_BITS; index++)
      if ($isunknown(outputs[index]))
        found++;
    return found;
  endfunction

  // Every output bit must be known, and at its reset value
  task automatic check_outputs(input string when);
    int found;

    found = unknown_bits();
    unknowns += found;
    $display("UNKNOWN %0d %s", found, when);
    if (found == 0 && {code, count, busy, done} !== '0) begin
      wrong++;
      $display("FAIL %s: code %0d count %0d busy %b done %b", when, code, count, busy, done);
    end
  endtask

  initial begin
    // FROM POWER-UP
    #1000;
    if (unknown_bits() == 0) begin
      wrong++;
      $display("FAIL every output was known before the first reset, so the test shows nothing");
    end
    #17 rst_n = 1'b0;
    #300 rst_n = 1'b1;
    #500;
    check_outputs("after reset from power-up");

    // IN A SEARCH
    @(negedge ref_clk) start = 1'b1;
    @(negedge ref_clk) start = 1'b0;
    #40_000;
    if (busy !== 1'b1) begin
      wrong++;
      $display("FAIL no search was running when the reset came");
    end
    #13 rst_n = 1'b0;
    #230 rst_n = 1'b1;
    #500;
    check_outputs("after reset in a search");

    $display("RESET %0d %0d", unknowns, wrong);
    $finish;
  end

endmodule
