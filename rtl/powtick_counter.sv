// Divided-clock counter enabled by the synchronised counting window.
module powtick_counter (
  input  logic        clk_div,
  input  logic        rst_n,
  input  logic        window_sync,
  output logic        stop,         // not counting, returned to the REF domain
  output logic [11:0] count
);

  // The count saturates, because a wrapped count would read as a slow ring.
  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      stop  <= 1'b1;
      count <= '0;
    end else begin
      stop <= !window_sync;
      if (window_sync) begin
        if (stop)
          count <= 12'd1;
        else if (count != '1)
          count <= count + 12'd1;
      end
    end
  end

endmodule
