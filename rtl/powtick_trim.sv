// Trim logic top, with START and MEASURE kept in the REF domain and sampled on REF without a synchroniser.
module powtick_trim (
  input  logic        rst_n,
  input  logic        ref_clk,
  input  logic        clk_div,
  input  logic        start,
  input  logic        measure,
  input  logic [7:0]  win_cycles,
  input  logic [11:0] target,
  input  logic [8:0]  fuse_code,
  input  logic        fuse_sel,
  output logic [8:0]  code,
  output logic [11:0] count,
  output logic        busy,
  output logic        done
);

  logic       ref_rst_n;
  logic       search_rst_n;
  logic       search_busy;
  logic       search_start;
  logic [8:0] search_code;
  logic       window_measure;
  logic       window_busy;
  logic       window_done;

  // RESET
  // RST_N is synchronised once. The window logic's own synchroniser and the
  // second one here then both see a REF-synchronous release, so the search and
  // the window leave reset on the same REF edge.
  powtick_sync reset_sync (
    .clk   (ref_clk),
    .rst_n (rst_n),
    .data  (1'b1),
    .sync  (ref_rst_n)
  );

  powtick_sync search_reset_sync (
    .clk   (ref_clk),
    .rst_n (ref_rst_n),
    .data  (1'b1),
    .sync  (search_rst_n)
  );

  // SEARCH
  powtick_search search (
    .ref_clk      (ref_clk),
    .rst_n        (search_rst_n),
    .start        (start),
    .target       (target),
    .window_busy  (window_busy),
    .window_done  (window_done),
    .window_count (count),
    .window_start (search_start),
    .busy         (search_busy),
    .code         (search_code)
  );

  // WINDOW
  // MEASURE is ignored while a search runs, and START wins when both arrive together
  assign window_measure = search_start || (measure && !start && !search_busy);

  powtick_logic window_logic (
    .rst_n      (ref_rst_n),
    .ref_clk    (ref_clk),
    .clk_div    (clk_div),
    .measure    (window_measure),
    .win_cycles (win_cycles),
    .busy       (window_busy),
    .done       (window_done),
    .count      (count)
  );

  // OUTPUTS
  assign code = (fuse_sel && !search_busy) ? fuse_code : search_code;
  assign busy = search_busy || window_busy;
  assign done = window_done && !search_busy;

endmodule
