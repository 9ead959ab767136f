// Self-checking testbench of sar_logic inside the ideal converter model.

`timescale 1ps / 1fs

module logic_bench;

  localparam real START_PS = 20000.0;
  localparam real CHECK_DELAY_PS = 1000.0;
  localparam real RESET_DELAY_PS = 3000.0;
  localparam real LSB_V = 1.2 / 512.0;
  localparam int  REPORT_MAX = 20;

  logic       clk;
  logic       rst_n;
  real        vinp = 0.6;
  real        vinn = 0.6;
  logic       sample, en, q, valid;
  logic [8:0] dacp, dacn;
  logic [9:0] data;

  becsar_model dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .vinp   (vinp),
    .vinn   (vinn),
    .sample (sample),
    .en     (en),
    .q      (q),
    .dacp   (dacp),
    .dacn   (dacn),
    .data   (data),
    .valid  (valid)
  );

  // RESULTS
  int failures = 0;
  int checks = 0;
  bit code_seen[1024];

  task automatic check(input bit pass, input string what);
    checks++;
    if (!pass) begin
      failures++;
      if (failures <= REPORT_MAX) $display("mismatch at %0.3f ns: %s", $realtime / 1000.0, what);
    end
  endtask

  // INPUTS
  real difference = 0.0;

  function automatic real code_middle(input int code);
    return (code - 511.5) * LSB_V;
  endfunction

  function automatic int expected_code(input real value);
    int code;
    code = $rtoi($floor(value / LSB_V)) + 512;
    return code < 0 ? 0 : (code > 1023 ? 1023 : code);
  endfunction

  task automatic apply(input real value);
    difference = value;
    vinp = 0.6 + 0.5 * value;
    vinn = 0.6 - 0.5 * value;
  endtask

  // CLOCK
  bench_clock #(.START_PS(START_PS)) clock (.clk(clk));

  // REFERENCE SEQUENCE
  // cycle is counted here from the clock and reset alone. It is -1 from reset until the
  // first rising edge after release, which starts cycle 0.
  int         cycle = -1;
  bit         code_ready = 1'b0;       // the previous conversion ran all twelve cycles
  int         held_code = 0;
  int         ready_code = 0;
  logic [8:0] want_p = '0;
  logic [8:0] want_n = '0;
  event       rising;

  task automatic check_outputs(input bit high);
    bit want_sample, want_en, want_valid;
    if (rst_n !== 1'b1 || cycle < 0) begin
      want_sample = 1'b0;
      want_en = 1'b0;
      want_valid = 1'b0;
    end else begin
      want_sample = cycle == 0 || (cycle == 1 && high);
      want_en = (cycle == 1 && !high) || (cycle >= 2 && cycle <= 10) || (cycle == 11 && high);
      want_valid = cycle == 0 && code_ready;
    end
    check(sample === want_sample, $sformatf("sample %b in cycle %0d, %b wanted", sample, cycle, want_sample));
    check(en === want_en, $sformatf("en %b in cycle %0d, %b wanted", en, cycle, want_en));
    check(dacp === want_p, $sformatf("dacp %b in cycle %0d, %b wanted", dacp, cycle, want_p));
    check(dacn === want_n, $sformatf("dacn %b in cycle %0d, %b wanted", dacn, cycle, want_n));
    check(valid === want_valid, $sformatf("valid %b in cycle %0d, %b wanted", valid, cycle, want_valid));
    if (want_valid) begin
      check(data === ready_code[9:0], $sformatf("data %0d, %0d wanted", data, ready_code));
      code_seen[ready_code] = 1'b1;
    end
  endtask

  always @(negedge rst_n) begin
    cycle = -1;
    code_ready = 1'b0;
    want_p = '0;
    want_n = '0;
    #(CHECK_DELAY_PS) check_outputs(clk);
  end

  always @(posedge clk) begin
    if (rst_n === 1'b1) begin
      code_ready = cycle == 11;
      ready_code = held_code;
      cycle = (cycle < 0 || cycle == 11) ? 0 : cycle + 1;
      if (cycle == 0) begin
        want_p = '0;
        want_n = '0;
      end
    end
    -> rising;
    #(CHECK_DELAY_PS) check_outputs(1'b1);
  end

  // The code is taken from the input at the end of tracking, and each of the nine array
  // decisions sets the bit that q named at the falling edge.
  always @(negedge clk) begin
    if (rst_n === 1'b1 && cycle >= 0) begin
      if (cycle == 1) held_code = expected_code(difference);
      if (cycle >= 2 && cycle <= 11) check(q === 1'b0 || q === 1'b1, "q unknown at a decision");
      if (cycle >= 2 && cycle <= 10) begin
        want_p[10 - cycle] = q === 1'b1;
        want_n[10 - cycle] = q !== 1'b1;
      end
    end
    #(CHECK_DELAY_PS) check_outputs(1'b0);
  end

  // STIMULUS
  // Each input is set in cycle 6, 100 ns before the next conversion tracks.
  task automatic next_conversion(input real value);
    do @(rising); while (cycle != 6);
    apply(value);
  endtask

  // Reset falls in cycle 6 of the conversion after next and is held for three cycles.
  task automatic interrupt(input real value, input real after_reset, input bit release_high);
    next_conversion(value);
    do @(rising); while (cycle != 6);
    #(RESET_DELAY_PS) rst_n = 1'b0;
    apply(after_reset);
    repeat (3) @(posedge clk);
    if (!release_high) @(negedge clk);
    #(RESET_DELAY_PS) rst_n = 1'b1;
  endtask

  real ends[8];

  initial begin
    if (!$test$plusargs("noise_off")) $fatal(1, "logic_bench: run with +noise_off");
    ends = '{-1.2 + 0.2 * LSB_V, 1.2 - 0.2 * LSB_V, -1.2 - 0.2 * LSB_V, 1.2 + 0.2 * LSB_V,
             -1.3, 1.3, -1.6, 1.6};

    // POWER-UP
    // rst_n starts unknown, so that its first value is a falling edge.
    apply(code_middle(0));
    #(CHECK_DELAY_PS) rst_n = 1'b0;
    #(START_PS - 5000.0 - $realtime) rst_n = 1'b1;

    // EVERY CODE AND BOTH ENDS
    for (int code = 1; code < 1024; code++) next_conversion(code_middle(code));
    foreach (ends[index]) next_conversion(ends[index]);

    // RESET DURING DECISIONS
    interrupt(code_middle(300), code_middle(801), 1'b1);
    next_conversion(code_middle(64));
    interrupt(code_middle(700), code_middle(222), 1'b0);
    next_conversion(code_middle(513));

    // Two more cycle 0s bring out the last code.
    repeat (2) do @(rising); while (cycle != 1);

    for (int code = 0; code < 1024; code++)
      check(code_seen[code], $sformatf("code %0d never checked", code));
    if (checks == 0) $fatal(1, "logic_bench: no check was made");
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
