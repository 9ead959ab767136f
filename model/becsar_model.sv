// Real-number model of the becsar converter around the sar_logic RTL.

`timescale 1ps / 1fs

module becsar_model (
  input  logic       clk,
  input  logic       rst_n,
  input  real        vinp,    // source voltages, behind rs_ohm each
  input  real        vinn,
  output logic       sample,
  output logic       en,
  output logic       q,
  output logic [8:0] dacp,
  output logic [8:0] dacn,
  output logic [9:0] data,
  output logic       valid
);

  localparam int  TABLE_MAX = 32;
  localparam real TRACK_STEP_PS = 250.0;
  localparam real BOLTZMANN = 1.380649e-23;

  // PARAMETERS
  // Read from the file that +params= names, written by becsar.params. Tables are indexed in
  // the file's order, so step[side][0] is weight 256. Icarus passes no arrays to functions, so
  // the tables sit in one array and are named by index.
  localparam int RON_P = 0, RON_N = 1, PEDESTAL_P = 2, PEDESTAL_N = 3, OFFSET = 4, NOISE = 5;

  real temp_c, vdd, vref, rs;
  real ctot[2];
  real step[2][9];
  real droop[2][2];
  int  level_count;
  real level[TABLE_MAX];
  int  cm_count;
  real cmp_cm[TABLE_MAX];
  real entry[6][TABLE_MAX];
  real values[TABLE_MAX];
  bit  noise_on;

  // STATE
  real top[2];                // p, n
  real updated_at[2];         // time in s up to which each top plate is integrated
  longint unsigned rng_state;

  sar_logic logic_core (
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

  // PARAMETER FILE
  task automatic read_values(input int fd, input string name, input int count);
    if (count < 1 || count > TABLE_MAX) $fatal(1, "model: %s has %0d values", name, count);
    for (int index = 0; index < count; index++)
      if ($fscanf(fd, "%f", values[index]) != 1) $fatal(1, "model: %s value %0d unreadable", name, index);
  endtask

  task automatic expect_count(input string name, input int count, input int wanted);
    if (count != wanted) $fatal(1, "model: %s has %0d values, %0d wanted", name, count, wanted);
  endtask

  task automatic keep_table(input int id, input int count);
    for (int index = 0; index < count; index++) entry[id][index] = values[index];
  endtask

  task automatic read_parameters(input string path);
    int    fd, count, found;
    string name, rest;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model: cannot open %s", path);
    found = 0;
    while ($fscanf(fd, "%s", name) == 1) begin
      if (name.substr(0, 0) == "#") begin
        void'($fgets(rest, fd));
        continue;
      end
      if ($fscanf(fd, "%d", count) != 1) $fatal(1, "model: %s has no count", name);
      read_values(fd, name, count);
      found++;
      if (name == "temp_c") temp_c = values[0];
      else if (name == "vdd_v") vdd = values[0];
      else if (name == "vref_v") vref = values[0];
      else if (name == "rs_ohm") rs = values[0];
      else if (name == "ctot_p_f") ctot[0] = values[0];
      else if (name == "ctot_n_f") ctot[1] = values[0];
      else if (name == "step_p_v" || name == "step_n_v") begin
        expect_count(name, count, 9);
        for (int k = 0; k < 9; k++) step[name == "step_n_v"][k] = values[k];
      end
      else if (name == "level_v") begin
        level_count = count;
        for (int k = 0; k < count; k++) level[k] = values[k];
      end else if (name == "ron_p_ohm") keep_table(RON_P, count);
      else if (name == "ron_n_ohm") keep_table(RON_N, count);
      else if (name == "pedestal_p_v") keep_table(PEDESTAL_P, count);
      else if (name == "pedestal_n_v") keep_table(PEDESTAL_N, count);
      else if (name == "droop_p_v_per_s" || name == "droop_n_v_per_s") begin
        expect_count(name, count, 2);
        droop[name == "droop_n_v_per_s"][0] = values[0];
        droop[name == "droop_n_v_per_s"][1] = values[1];
      end
      else if (name == "cmp_cm_v") begin
        cm_count = count;
        for (int k = 0; k < count; k++) cmp_cm[k] = values[k];
      end else if (name == "cmp_offset_v") keep_table(OFFSET, count);
      else if (name == "cmp_noise_v") keep_table(NOISE, count);
      else $fatal(1, "model: unknown parameter %s", name);
    end
    $fclose(fd);
    if (found != 18) $fatal(1, "model: %s holds %0d of the 18 parameters", path, found);
  endtask

  // TABLES
  // Linear in between, held at the end values outside the grid. Tables below OFFSET lie on
  // level, the others on cmp_cm.
  function real grid(input int id, input int index);
    return id < OFFSET ? level[index] : cmp_cm[index];
  endfunction

  function real lookup(input int id, input real point);
    int  count;
    real fraction;
    count = id < OFFSET ? level_count : cm_count;
    if (point <= grid(id, 0)) return entry[id][0];
    for (int index = 1; index < count; index++)
      if (point <= grid(id, index)) begin
        fraction = (point - grid(id, index - 1)) / (grid(id, index) - grid(id, index - 1));
        return entry[id][index - 1] + fraction * (entry[id][index] - entry[id][index - 1]);
      end
    return entry[id][count - 1];
  endfunction

  // RANDOM NUMBERS
  // xorshift64* seeded from +seed=, and Box-Muller for a unit normal.
  function real uniform();
    longint unsigned scrambled;
    rng_state = rng_state ^ (rng_state >> 12);
    rng_state = rng_state ^ (rng_state << 25);
    rng_state = rng_state ^ (rng_state >> 27);
    scrambled = rng_state * 64'h2545F4914F6CDD1D;
    return (real'(scrambled >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function real normal();
    return $sqrt(-2.0 * $ln(uniform())) * $cos(2.0 * 3.14159265358979 * uniform());
  endfunction

  // TRACKING
  // dv/dt = (vin - v) / ((rs + ron(vin)) ctot), solved exactly for vin held over each step.
  function real source(input int side);
    return side == 0 ? vinp : vinn;
  endfunction

  task track_to(input int side, input real now);
    real vin, tau;
    vin = source(side);
    tau = (rs + lookup(RON_P + side, vin)) * ctot[side];
    if (now > updated_at[side])
      top[side] = vin + (top[side] - vin) * $exp(-(now - updated_at[side]) / tau);
    updated_at[side] = now;
  endtask

  // HOLD
  // Leakage from the measured droop rates, linear in the switch's input between 0 and 1.2 V.
  task hold_to(input int side, input real now);
    real rate;
    rate = droop[side][0] + (droop[side][1] - droop[side][0]) * source(side) / 1.2;
    top[side] = top[side] + rate * (now - updated_at[side]);
    updated_at[side] = now;
  endtask

  task settle_to(input real now);
    for (int side = 0; side < 2; side++)
      if (sample) track_to(side, now);
      else hold_to(side, now);
  endtask

  initial begin
    string path;
    int    seed;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "model: no +params= file");
    read_parameters(path);
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    rng_state = 64'h9E3779B97F4A7C15 ^ longint'(seed);
    noise_on = !$test$plusargs("noise_off");
    top[0] = 0.0;
    top[1] = 0.0;
    updated_at[0] = 0.0;
    updated_at[1] = 0.0;
    q = 1'b0;
  end

  // The loop integrates every step while tracking. The switch's opening is integrated exactly
  // at the falling edge of sample, so the step size never moves the sampling instant.
  always @(posedge sample) begin
    settle_to($realtime * 1e-12);
    while (sample) begin
      #(TRACK_STEP_PS);
      if (sample) settle_to($realtime * 1e-12);
    end
  end

  always @(negedge sample) begin
    for (int side = 0; side < 2; side++) begin
      track_to(side, $realtime * 1e-12);
      top[side] = top[side] + lookup(PEDESTAL_P + side, top[side]);
      if (noise_on) top[side] = top[side] + $sqrt(BOLTZMANN * (temp_c + 273.15) / ctot[side]) * normal();
    end
  end

  // DAC STEPS
  // A bottom plate pulled to ground moves its top plate down by the measured step, and back up
  // when it returns to vref.
  logic [8:0] dac_before[2];

  initial begin
    dac_before[0] = '0;
    dac_before[1] = '0;
  end

  always @(dacp or dacn) begin
    settle_to($realtime * 1e-12);
    for (int k = 0; k < 9; k++) begin
      if (dacp[k] && !dac_before[0][k]) top[0] = top[0] - step[0][8 - k];
      if (!dacp[k] && dac_before[0][k]) top[0] = top[0] + step[0][8 - k];
      if (dacn[k] && !dac_before[1][k]) top[1] = top[1] - step[1][8 - k];
      if (!dacn[k] && dac_before[1][k]) top[1] = top[1] + step[1][8 - k];
    end
    dac_before[0] = dacp;
    dac_before[1] = dacn;
  end

  // COMPARATOR
  // Decides at each clk1 edge, the rising clk edge with en high. The offset is the differential
  // threshold at the held common mode. q stays until the next decision, as the SR latch holds it.
  real decided_cm;
  real decided_difference;

  always @(posedge clk) begin
    if (en) begin
      settle_to($realtime * 1e-12);
      decided_cm = 0.5 * (top[0] + top[1]);
      decided_difference = top[0] - top[1] - lookup(OFFSET, decided_cm);
      if (noise_on) decided_difference += lookup(NOISE, decided_cm) * normal();
      q = decided_difference > 0.0;
    end
  end

endmodule
