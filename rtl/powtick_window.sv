// Reference-domain control of one counting window and its time-out.
module powtick_window (
  input  logic        rst_n,
  input  logic        ref_clk,
  input  logic        measure,
  input  logic [7:0]  win_cycles,
  input  logic        stop_sync,
  input  logic [11:0] count_div,    // static once the stop has returned
  output logic        window,
  output logic        busy,
  output logic        done,
  output logic [11:0] count
);

  localparam int TIMEOUT_MARGIN = 16;

  typedef enum logic [1:0] {
    IDLE,
    FLUSH,
    OPEN,
    CLOSED
  } state_t;

  state_t      state;
  logic [7:0]  length;
  logic [7:0]  remaining;
  logic [8:0]  elapsed;
  logic        armed;          // counter seen running in this window
  logic        returned;
  logic        expired;

  assign returned = (state == CLOSED) && armed && stop_sync;
  assign expired  = busy && (elapsed == {1'b0, length} + 9'(TIMEOUT_MARGIN - 1));

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= IDLE;
      length    <= '0;
      remaining <= '0;
      elapsed   <= '0;
      armed     <= 1'b0;
      window    <= 1'b0;
      busy      <= 1'b0;
      done      <= 1'b0;
      count     <= '0;
    end else begin
      if (busy)
        elapsed <= elapsed + 9'd1;

      if ((state == OPEN || state == CLOSED) && !stop_sync)
        armed <= 1'b1;

      case (state)
        IDLE: begin
          if (measure) begin
            busy      <= 1'b1;
            done      <= 1'b0;
            elapsed   <= '0;
            armed     <= 1'b0;
            length    <= win_cycles;
            remaining <= win_cycles;
            if (!stop_sync)
              state <= FLUSH;
            else if (win_cycles == '0)
              state <= CLOSED;
            else begin
              window <= 1'b1;
              state  <= OPEN;
            end
          end
        end

        // A counter left running by an earlier time-out is flushed before
        // the window opens. It would otherwise miss the new window's rising
        // edge and go on from its old count.
        FLUSH: begin
          if (stop_sync) begin
            if (length == '0)
              state <= CLOSED;
            else begin
              window <= 1'b1;
              state  <= OPEN;
            end
          end
        end

        OPEN: begin
          remaining <= remaining - 8'd1;
          if (remaining == 8'd1) begin
            window <= 1'b0;
            state  <= CLOSED;
          end
        end

        CLOSED: ;
      endcase

      // COMPLETION
      if (returned || expired) begin
        state  <= IDLE;
        window <= 1'b0;
        busy   <= 1'b0;
        done   <= 1'b1;
        count  <= returned ? count_div : '0;
      end
    end
  end

endmodule
