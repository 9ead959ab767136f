// Successive-approximation control of the becsar converter.

module sar_logic (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       q,       // p side higher
  output logic       sample,
  output logic       en,
  output logic [8:0] dacp,    // p side weight 2^k at ground
  output logic [8:0] dacn,
  output logic [9:0] data,    // offset binary
  output logic       valid
);

  localparam logic [3:0] LAST_CYCLE = 4'd11;

  logic [3:0] next_cycle;     // cycle that the next rising edge starts
  logic [3:0] cycle;
  logic       track_rise;     // high in cycle 0
  logic       track_fall;     // high from the falling edge of cycle 0 to that of cycle 1
  logic       finished;
  logic [8:0] decided_p;
  logic [8:0] decided_n;
  logic       lsb;

  // CYCLE COUNTER
  // Every register resets to zero, so the counter holds the coming cycle rather than the
  // current one. Verilator starts all registers at zero and sees no reset edge when rst_n
  // is low from time zero, so the cosimulated logic still starts in its reset state.
  assign cycle = (next_cycle == 4'd0) ? LAST_CYCLE : next_cycle - 4'd1;

  // RISING EDGE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      next_cycle <= 4'd0;
      track_rise <= 1'b0;
      valid      <= 1'b0;
      data       <= '0;
    end else begin
      next_cycle <= (next_cycle == LAST_CYCLE) ? 4'd0 : next_cycle + 4'd1;
      track_rise <= (next_cycle == 4'd0);
      valid      <= (next_cycle == 4'd0) && finished;
      if (next_cycle == 4'd0 && finished)
        data <= {decided_p, lsb};
    end
  end

  // FALLING EDGE
  // The decision registers still hold the finished code at the rising edge of cycle 0,
  // so they clear half a cycle later and the dac outputs are masked in between. A falling
  // edge between reset and the first cycle 0 looks like cycle 11, and en low there keeps
  // finished clear.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      track_fall <= 1'b0;
      en         <= 1'b0;
      finished   <= 1'b0;
      decided_p  <= '0;
      decided_n  <= '0;
      lsb        <= 1'b0;
    end else begin
      track_fall <= (cycle == 4'd0);

      if (cycle == 4'd1)
        en <= 1'b1;
      else if (cycle == LAST_CYCLE)
        en <= 1'b0;

      if (cycle == 4'd0) begin
        decided_p <= '0;
        decided_n <= '0;
        lsb       <= 1'b0;
      end else if (cycle >= 4'd2 && cycle < LAST_CYCLE) begin
        decided_p[4'd10 - cycle] <= q;
        decided_n[4'd10 - cycle] <= !q;
      end else if (cycle == LAST_CYCLE) begin
        lsb      <= q;
        finished <= en;
      end
    end
  end

  // OUTPUTS
  assign sample = track_rise | track_fall;
  assign dacp   = track_rise ? '0 : decided_p;
  assign dacn   = track_rise ? '0 : decided_n;

endmodule
