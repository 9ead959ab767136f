// Testbench of the converter model for coherent sine records and DC levels.

`timescale 1ps / 1fs

module model_tb;

  localparam real START_PS = 20000.0;
  localparam real CONVERSION_PS = 200000.0;
  localparam real TRACK_STEP_PS = 250.0;              // the model's own step
  localparam real PI = 3.14159265358979;
  localparam int  LEVELS_MAX = 64;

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

  // SETTINGS
  string mode, out_path, levels_path;
  int    conversions, record, signal_bin, out_fd, level_count;
  real   amplitude, frequency;
  real   level[LEVELS_MAX];

  initial begin
    real dbfs;
    int  fd;
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "model_tb: no +mode=");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "model_tb: no +out=");
    out_fd = $fopen(out_path, "w");
    if (out_fd == 0) $fatal(1, "model_tb: cannot write %s", out_path);

    if (mode == "sine") begin
      if (!$value$plusargs("record=%d", record)) record = 4096;
      if (!$value$plusargs("bin=%d", signal_bin)) signal_bin = 1983;
      if (!$value$plusargs("dbfs=%f", dbfs)) dbfs = -1.0;
      amplitude = 1.2 * $pow(10.0, dbfs / 20.0);
      frequency = signal_bin * 5.0e6 / record;
      conversions = record + 2;
    end else if (mode == "dc") begin
      if (!$value$plusargs("levels=%s", levels_path)) $fatal(1, "model_tb: no +levels=");
      fd = $fopen(levels_path, "r");
      if (fd == 0) $fatal(1, "model_tb: cannot open %s", levels_path);
      level_count = 0;
      while (level_count < LEVELS_MAX && $fscanf(fd, "%f", level[level_count]) == 1) level_count++;
      $fclose(fd);
      if (level_count == 0) $fatal(1, "model_tb: %s holds no level", levels_path);
      conversions = level_count;
    end else
      $fatal(1, "model_tb: unknown mode %s", mode);
  end

  // INPUTS
  // A sine is set at the middle of each of the model's tracking steps, and at every clock edge
  // for the hold leakage. A DC level changes 100 ns before its conversion tracks, as on the
  // transistor bench.
  task automatic set_sine(input real now_ps);
    real differential;
    differential = amplitude * $sin(2.0 * PI * frequency * (now_ps - START_PS) * 1e-12);
    vinp = 0.6 + 0.5 * differential;
    vinn = 0.6 - 0.5 * differential;
  endtask

  always @(posedge sample) if (mode == "sine") begin
    #(TRACK_STEP_PS / 2);
    while (sample) begin
      set_sine($realtime);
      #(TRACK_STEP_PS);
    end
  end

  always @(clk) if (mode == "sine" && !sample) set_sine($realtime);

  initial begin
    #1;
    if (mode == "dc") begin
      vinp = 0.6 + 0.5 * level[0];
      vinn = 0.6 - 0.5 * level[0];
      for (int index = 1; index < level_count; index++) begin
        #(START_PS + index * CONVERSION_PS - 100000.0 - $realtime);
        vinp = 0.6 + 0.5 * level[index];
        vinn = 0.6 - 0.5 * level[index];
      end
    end
  end

  // CLOCK AND RESET
  // rst_n starts unknown, so that its first value is a falling edge.
  bench_clock #(.START_PS(START_PS)) clock (.clk(clk));

  initial begin
    rst_n = 1'b0;
    #(START_PS - 5000.0) rst_n = 1'b1;
  end

  // CODES
  // A code is written in cycle 0 of the next conversion, while valid is high.
  int written = 0;

  always @(posedge clk) begin
    #1;
    if (valid) begin
      $fdisplay(out_fd, "%0d", data);
      written++;
      if (written == conversions) begin
        $fclose(out_fd);
        $finish;
      end
    end
  end

endmodule
