// Successive-approximation trim search that runs one counting window for each trial code.
module powtick_search (
  input  logic        ref_clk,
  input  logic        rst_n,          // released on a REF edge
  input  logic        start,
  input  logic [11:0] target,
  input  logic        window_busy,
  input  logic        window_done,
  input  logic [11:0] window_count,
  output logic        window_start,
  output logic        busy,
  output logic [8:0]  code
);

  localparam int SETTLE_CYCLES = 8;

  typedef enum logic [2:0] {
    IDLE,
    SETTLE,
    ISSUE,
    WAIT,
    PICK
  } state_t;

  state_t      state;
  logic [2:0]  settle;
  logic [3:0]  position;     // code bit under trial
  logic [8:0]  decided;      // bits above position, then the SAR's result
  logic        neighbours;   // past the SAR, at its result's neighbours
  logic [1:0]  step;         // neighbour below, the result itself, neighbour above
  logic        first_window;
  logic [8:0]  best_code;
  logic [11:0] best_error;

  logic        window_ended;
  logic        keep_bit;
  logic [11:0] error;
  logic        better;
  logic [8:0]  below;
  logic [8:0]  above;
  logic [8:0]  candidate;
  logic        trial_code;
  logic        candidate_counted;

  // WINDOW RESULT
  assign window_ended = (state == WAIT) && window_done;
  assign keep_bit     = window_count > target;  // too fast, so the slower half stays
  assign error        = (window_count > target) ? window_count - target : target - window_count;
  assign better       = first_window || (error < best_error);

  // NEIGHBOURS
  // With carry into COARSE and saturation at both ends
  assign below = (decided == 9'd0) ? decided : decided - 9'd1;
  assign above = (decided == 9'd511) ? decided : decided + 9'd1;

  always_comb begin
    case (step)
      2'd0:    candidate = below;
      2'd1:    candidate = decided;
      default: candidate = above;
    endcase
  end

  // The SAR counted one code for each bit position: the result's bits above
  // that position, a one, and zeros below. Only code 0 is none of them.
  always_comb begin
    trial_code = 1'b0;
    for (int bit_index = 0; bit_index < 9; bit_index++) begin
      if (candidate == (((decided >> (bit_index + 1)) << (bit_index + 1)) | (9'd1 << bit_index)))
        trial_code = 1'b1;
    end
  end

  // The neighbour below has had its window by the time the other two are picked
  assign candidate_counted = trial_code || (step != 2'd0 && candidate == below);

  assign window_start = (state == ISSUE);

  // CONTROL
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      settle       <= '0;
      position     <= '0;
      decided      <= '0;
      neighbours   <= 1'b0;
      step         <= '0;
      first_window <= 1'b0;
      best_code    <= '0;
      best_error   <= '0;
      busy         <= 1'b0;
      code         <= '0;
    end else begin
      case (state)
        IDLE: begin
          if (start && !window_busy) begin
            busy         <= 1'b1;
            position     <= 4'd8;
            decided      <= '0;
            neighbours   <= 1'b0;
            step         <= '0;
            first_window <= 1'b1;
            code         <= 9'h100;
            settle       <= '0;
            state        <= SETTLE;
          end
        end

        // The window opens SETTLE_CYCLES REF edges after the code changes
        SETTLE: begin
          if (settle == 3'(SETTLE_CYCLES - 2))
            state <= ISSUE;
          else
            settle <= settle + 3'd1;
        end

        ISSUE: state <= WAIT;

        // The first window counted wins a tie
        WAIT: begin
          if (window_ended) begin
            first_window <= 1'b0;
            if (better) begin
              best_code  <= code;
              best_error <= error;
            end

            if (neighbours) begin
              step  <= step + 2'd1;
              state <= PICK;
            end else begin
              if (keep_bit)
                decided <= code;
              if (position == 4'd0) begin
                neighbours <= 1'b1;
                state      <= PICK;
              end else begin
                position <= position - 4'd1;
                code     <= (keep_bit ? code : decided) | (9'd1 << (position - 4'd1));
                settle   <= '0;
                state    <= SETTLE;
              end
            end
          end
        end

        PICK: begin
          if (step == 2'd3) begin
            code  <= best_code;
            busy  <= 1'b0;
            state <= IDLE;
          end else if (candidate_counted)
            step <= step + 2'd1;
          else begin
            code   <= candidate;
            settle <= '0;
            state  <= SETTLE;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
