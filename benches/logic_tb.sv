`timescale 1fs / 1fs

module powtick_logic_tb;

  localparam int CODES = 512;
  localparam int SETTLE_CYCLES = 8;
  localparam int MAX_WINDOWS = 16;

  // PLUSARGS
  string      table_file;
  longint     ref_half_fs;
  int         win_arg;
  int         target_arg;
  int         seed;

  logic [63:0] half_fs [0:CODES - 1];  // divided clock's half period, 0 for a stopped ring

  // DUT
  logic        rst_n = 1'b0;
  logic        ref_clk = 1'b0;
  logic        clk_div = 1'b0;
  logic        start = 1'b0;
  logic        measure = 1'b0;
  logic        fuse_sel = 1'b0;
  logic [7:0]  win_cycles;
  logic [11:0] target;
  logic [8:0]  fuse_code = '0;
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

  int failures = 0;

  task automatic fail(input string message);
    failures++;
    $display("FAIL %s", message);
  endtask

  function automatic real expected_count(input int at_code);
    if (half_fs[at_code] == 0)
      return 0.0;
    return real'(win_arg) * real'(ref_half_fs) / real'(half_fs[at_code]);
  endfunction

  // CLOCKS
  initial begin
    wait (ref_half_fs > 0);
    forever #(ref_half_fs) ref_clk = ~ref_clk;
  end

  // The divided clock stands in for the ring, the clock gate and the prescaler.
  // It runs at f(CODE)/4 only while BUSY is high. When the code changes or the
  // gate opens, its next rising edge comes at a random phase within one period,
  // as the prescaler resumes from a held state on a free-running ring.
  logic [8:0] ring_code;
  longint     phase_fs;

  initial begin
    forever begin
      if (busy !== 1'b1 || $isunknown(code) || half_fs[code] == 0)
        @(code or busy);
      else begin
        ring_code = code;
        phase_fs = 2 * half_fs[ring_code] * longint'($dist_uniform(seed, 0, 999_999)) / 1_000_000;
        clk_div = 1'b0;
        #(phase_fs) clk_div = 1'b1;
        while (busy === 1'b1 && code === ring_code)
          #(half_fs[ring_code]) clk_div = ~clk_div;
      end
    end
  end

  // WINDOW MONITOR
  int         windows = 0;
  int         window_codes [0:MAX_WINDOWS - 1];
  int         window_counts [0:MAX_WINDOWS - 1];
  int         since_change = 0;
  logic [8:0] last_code = '0;
  logic       last_window = 1'b0;
  logic       last_window_done = 1'b0;
  logic       monitoring = 1'b0;

  // A window's code is the one sampled before its DONE, because the search
  // moves to its chosen code on the edge where the last window ends.
  always @(negedge ref_clk) begin
    if (monitoring) begin
      if (code !== last_code) begin
        if (dut.window_busy === 1'b1)
          fail($sformatf("code changed from %0d to %0d inside a window", last_code, code));
        since_change = 0;
      end else
        since_change++;

      if (dut.window_logic.window === 1'b1 && last_window !== 1'b1 && since_change < SETTLE_CYCLES)
        fail($sformatf("window at code %0d opened %0d REF cycles after the code changed",
                       code, since_change));

      if (dut.window_done === 1'b1 && last_window_done !== 1'b1) begin
        $display("WINDOW %0d %0d %0.3f", last_code, count, expected_count(last_code));
        if ($isunknown(count) || $isunknown(last_code))
          fail("unknown code or count at the end of a window");
        else begin
          if (windows < MAX_WINDOWS) begin
            window_codes[windows] = last_code;
            window_counts[windows] = count;
          end
          windows++;
          if ((real'(count) - expected_count(last_code)) > 1.0 || (expected_count(last_code) - real'(count)) > 1.0)
            fail($sformatf("count %0d at code %0d, expected %0.3f", count, last_code,
                           expected_count(last_code)));
        end
      end
    end
    last_code        = code;
    last_window      = dut.window_logic.window;
    last_window_done = dut.window_done;
  end

  // REFERENCE SEARCH
  // The search's rule applied to the counts that the logic measured
  task automatic check_search(input int chosen);
    bit counted [0:CODES - 1];
    int decided;
    int trial;
    int best;
    int best_error;
    int error;
    int window;

    foreach (counted[index])
      counted[index] = 1'b0;
    if (windows < 9 || windows > MAX_WINDOWS) begin
      fail($sformatf("%0d windows in the search", windows));
      return;
    end

    decided = 0;
    best = -1;
    best_error = 0;
    window = 0;
    for (int step = 0; step < 12; step++) begin
      if (step < 9)
        trial = decided | (1 << (8 - step));
      else begin
        trial = decided + step - 10;
        trial = trial < 0 ? 0 : trial > CODES - 1 ? CODES - 1 : trial;
        if (counted[trial])
          continue;
      end

      if (window >= windows) begin
        fail($sformatf("no window at code %0d", trial));
        return;
      end
      // Later windows follow from this one, so the first difference is the only one reported
      if (window_codes[window] != trial) begin
        fail($sformatf("window %0d at code %0d, expected %0d", window, window_codes[window], trial));
        return;
      end
      counted[trial] = 1'b1;
      error = window_counts[window] > target_arg ? window_counts[window] - target_arg
                                                 : target_arg - window_counts[window];
      if (best < 0 || error < best_error) begin
        best = trial;
        best_error = error;
      end
      if (step < 9 && window_counts[window] > target_arg)
        decided = trial;
      window++;
    end

    if (windows != window)
      fail($sformatf("%0d windows, expected %0d", windows, window));
    if (chosen != best)
      fail($sformatf("chose code %0d, the least error was at %0d", chosen, best));
  endtask

  // STIMULUS
  task automatic ref_cycles(input int cycles);
    repeat (cycles) @(negedge ref_clk);
  endtask

  task automatic measure_window(input logic [8:0] at_code, input string what);
    int waited;

    measure = 1'b1;
    ref_cycles(1);
    measure = 1'b0;
    if (busy !== 1'b1 || done !== 1'b0)
      fail($sformatf("MEASURE at %s did not start a window", what));
    waited = 0;
    while (done !== 1'b1 && waited < win_arg + 40) begin
      ref_cycles(1);
      waited++;
    end
    if (done !== 1'b1)
      fail($sformatf("DONE did not rise after MEASURE at %s", what));
    else if (code !== at_code)
      fail($sformatf("MEASURE at %s moved the code to %0d", what, code));
    else if ((real'(count) - expected_count(at_code)) > 1.0 || (expected_count(at_code) - real'(count)) > 1.0)
      fail($sformatf("MEASURE at %s counted %0d at code %0d, expected %0.3f", what, count, at_code,
                     expected_count(at_code)));
  endtask

  int         limit;
  int         waited;
  logic [8:0] chosen;
  logic [11:0] chosen_count;
  logic       finished;

  initial begin
    if (!$value$plusargs("table=%s", table_file) || !$value$plusargs("ref_half_fs=%d", ref_half_fs)
        || !$value$plusargs("win_cycles=%d", win_arg) || !$value$plusargs("target=%d", target_arg)
        || !$value$plusargs("seed=%d", seed)) begin
      $display("ERROR missing plusargs: table, ref_half_fs, win_cycles, target and seed are needed");
      $finish(1);
    end
    for (int index = 0; index < CODES; index++)
      half_fs[index] = 'x;
    $readmemh(table_file, half_fs);
    for (int index = 0; index < CODES; index++)
      if ($isunknown(half_fs[index])) begin
        $display("ERROR %s has no entry for code %0d", table_file, index);
        $finish(1);
      end
    win_cycles = 8'(win_arg);
    target = 12'(target_arg);

    // RESET
    ref_cycles(3);
    rst_n = 1'b1;
    ref_cycles(4);
    if (busy !== 1'b0 || done !== 1'b0 || code !== 9'd0 || count !== 12'd0)
      fail($sformatf("after reset busy %b done %b code %0d count %0d", busy, done, code, count));

    // SEARCH
    monitoring = 1'b1;
    start = 1'b1;
    ref_cycles(1);
    start = 1'b0;
    limit = 12 * (win_arg + 16 + SETTLE_CYCLES + 8);
    waited = 0;
    while (done !== 1'b1 && waited < limit) begin
      ref_cycles(1);
      waited++;
    end
    finished = (done === 1'b1);
    chosen = code;
    chosen_count = count;
    if (!finished)
      fail($sformatf("DONE did not rise within %0d REF cycles of START", limit));
    else begin
      if (busy !== 1'b0)
        fail("BUSY is high with DONE");
      check_search(code);
      ref_cycles(20);
      if (done !== 1'b1 || busy !== 1'b0 || code !== chosen || count !== chosen_count)
        fail("outputs moved after the search ended");
    end
    monitoring = 1'b0;

    // MEASURE AT THE CHOSEN CODE
    // Skipped after a search that never ended, whose failure is already counted
    if (finished)
      measure_window(chosen, "the chosen code");

    // FUSED CODE
    // The slowest code gives the slowest divided clock that the handshake meets
    if (finished) begin
      fuse_code = 9'd511;
      fuse_sel = 1'b1;
      ref_cycles(1);
      if (code !== 9'd511)
        fail("FUSE_SEL did not select the fused code");
      ref_cycles(SETTLE_CYCLES);
      measure_window(9'd511, "the fused code");
      fuse_sel = 1'b0;
      ref_cycles(1);
      if (code !== chosen)
        fail("the searched code did not return when FUSE_SEL fell");
    end

    $display("RESULT %0d %0d %0d %0d %0d", chosen, chosen_count, windows, finished, failures);
    $finish;
  end

endmodule
