// Four-state reset test of sar_logic.

`timescale 1ps / 1fs

module logic_reset;

  localparam real START_PS = 20000.0;
  localparam real CHECK_DELAY_PS = 1000.0;
  localparam real RESET_DELAY_PS = 3000.0;
  localparam int  CONVERSIONS = 4;
  localparam int  REPORT_MAX = 20;

  logic       clk;
  logic       rst_n;
  logic       q;
  logic       sample, en, valid;
  logic [8:0] dacp, dacn;
  logic [9:0] data;

  sar_logic dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .q      (q),
    .sample (sample),
    .en     (en),
    .dacp   (dacp),
    .dacn   (dacn),
    .data   (data),
    .valid  (valid)
  );

  // RESULTS
  int  unknown_outputs = 0;
  int  checks = 0;
  int  reports = 0;
  bit  checking = 1'b0;

  task automatic check(input string where);
    logic [30:0] outputs;
    int          count;
    outputs = {sample, en, dacp, dacn, data, valid};
    count = $countbits(outputs, 1'bx, 1'bz);
    checks++;
    unknown_outputs += count;
    if (count > 0 && reports++ < REPORT_MAX)
      $display("%0d unknown output bits %s at %0.3f ns: %b", count, where, $realtime / 1000.0, outputs);
  endtask

  // CLOCK
  bench_clock #(.START_PS(START_PS)) clock (.clk(clk));

  always @(clk) if (checking) begin
    #(CHECK_DELAY_PS);
    check(rst_n ? "after release" : "in reset");
  end

  // COMPARATOR
  // q is unknown from power-up and through each reset up to the first decision, since the
  // latch may hold either state there. Later decisions are random, at rising edges with en.
  int seed = 11;

  always @(negedge rst_n) q = 1'bx;
  always @(posedge clk) if (en === 1'b1) q = $random(seed) & 1;

  // RESET SEQUENCE
  // The first reset falls before the clock runs and is released while clk is low. The second
  // falls in cycle 6 of a conversion and is released while clk is high.
  initial begin
    #(CHECK_DELAY_PS) rst_n = 1'b0;
    #(CHECK_DELAY_PS) check("in reset before the clock");
    checking = 1'b1;
    repeat (3) @(posedge clk);
    @(negedge clk);
    #(RESET_DELAY_PS) rst_n = 1'b1;

    repeat (CONVERSIONS * 12 + 7) @(posedge clk);
    #(RESET_DELAY_PS) rst_n = 1'b0;
    #(CHECK_DELAY_PS) check("as reset falls");
    repeat (3) @(posedge clk);
    #(RESET_DELAY_PS) rst_n = 1'b1;

    repeat (CONVERSIONS * 12 + 1) @(posedge clk);
    #(2 * CHECK_DELAY_PS);
    if (checks == 0) $fatal(1, "logic_reset: no check was made");
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
