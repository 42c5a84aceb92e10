// Trim logic without the search: window control, counter and synchronisers.
module powtick_logic (
  input  logic        rst_n,
  input  logic        ref_clk,
  input  logic        clk_div,
  input  logic        measure,      // sampled on ref_clk, no synchroniser
  input  logic [7:0]  win_cycles,
  output logic        busy,
  output logic        done,
  output logic [11:0] count
);

  logic        ref_rst_n;
  logic        window;
  logic        window_sync;
  logic        stop;
  logic        stop_sync;
  logic [11:0] count_div;

  // RESET
  // Both domains leave reset on a REF edge. The divided clock is gated off
  // while busy is low, so its domain sees a quiet release.
  powtick_sync reset_sync (
    .clk   (ref_clk),
    .rst_n (rst_n),
    .data  (1'b1),
    .sync  (ref_rst_n)
  );

  // REF DOMAIN
  powtick_window window_control (
    .rst_n      (ref_rst_n),
    .ref_clk    (ref_clk),
    .measure    (measure),
    .win_cycles (win_cycles),
    .stop_sync  (stop_sync),
    .count_div  (count_div),
    .window     (window),
    .busy       (busy),
    .done       (done),
    .count      (count)
  );

  powtick_sync #(.RESET_VALUE(1'b1)) stop_sync_ref (
    .clk   (ref_clk),
    .rst_n (ref_rst_n),
    .data  (stop),
    .sync  (stop_sync)
  );

  // DIVIDED DOMAIN
  powtick_sync window_sync_div (
    .clk   (clk_div),
    .rst_n (ref_rst_n),
    .data  (window),
    .sync  (window_sync)
  );

  powtick_counter counter (
    .clk_div     (clk_div),
    .rst_n       (ref_rst_n),
    .window_sync (window_sync),
    .stop        (stop),
    .count       (count_div)
  );

endmodule
