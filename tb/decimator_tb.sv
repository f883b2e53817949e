// Decimator testbench

`timescale 1ns / 1ps

module decimator_tb;

  localparam real VREF = 0.3;
  localparam int  CLOCK_LIMIT = 150000;
  localparam int  RESET_CLOCKS = 16;
  localparam int  WAKE_CLOCKS = 500;
  localparam int  CONVERSION_CLOCKS = 256;
  localparam int  LONGEST_CONVERSION = 1024;
  localparam int  REPORTED_MISMATCHES = 20;

  // Rising edge k after the release of rst_n or en has phase k. int_reset
  // falls at the falling edge after the 16th (the 516th after a power-down),
  // the decision of the next rising edge is the first counted, and the code
  // loads at the edge after the last counted.

  // The sum of the first N codes stays within one code of N times the ideal
  // code, since the level of the integrator stays within one reference step
  // of its trip level. The comparator's delay adds 1 % of a step each side.
  localparam real SUM_TOLERANCE = 1.02;

  real        vin = 0.2;
  real        vref = VREF;
  logic       clk = 1'b0;
  logic       rst_n;
  logic       en = 1'b1;
  logic [1:0] resolution = 2'd0;
  logic       running = 1'b1;
  logic       q;
  logic [9:0] code;
  logic       done;
  logic       int_reset;

  adc_model modulator (
    .vin(vin), .vref(vref), .clk(clk), .rstb(!int_reset), .en(en), .q(q)
  );

  decimator control (
    .clk(clk), .rst_n(rst_n), .en(en), .resolution(resolution), .decision(q),
    .code(code), .done(done), .int_reset(int_reset)
  );

  // Clocks a conversion at each resolution, 10 bits for 2 and 3
  function automatic int clocks_of(input logic [1:0] mode);
    return mode == 2'd0 ? 256 : mode == 2'd1 ? 512 : 1024;
  endfunction

  // 10 MHz, first rising edge at 50 ns
  int ticks = 0;

  always #50 begin
    ticks++;
    if (running) clk = !clk;
    if (ticks >= 2 * CLOCK_LIMIT) begin
      $display("decimator_tb: time-out after %0d clocks", CLOCK_LIMIT);
      $fatal(1);
    end
  end

  // Number the rising edges and time the falling ones. Other blocks read
  // rises only after a delay or at an event that follows the edge.
  int  rises = 0;
  real last_fall = -1.0;

  always @(posedge clk) rises++;
  always @(negedge clk) last_fall = $realtime;

  // Report the first mismatches only
  int mismatches = 0;

  task automatic mismatch(input string name, input int value, input int expected);
    mismatches++;
    if (mismatches <= REPORTED_MISMATCHES)
      $display("mismatch at %0.0f ns: %s is %0d, expected %0d", $realtime, name, value, expected);
  endtask

  // Track the expected timing and count the decisions. A reset lasts
  // reset_length rising edges, 516 after a power-down and 16 otherwise, and
  // the resolution is taken at each of its last 16.
  int         phase = 0;
  int         reset_length = RESET_CLOCKS;
  int         conversion = CONVERSION_CLOCKS;
  logic [1:0] expected_mode = 2'd0;
  logic [1:0] loaded_mode = 2'd0;
  logic       asleep = 1'b0;
  logic       holding = 1'b1;
  logic       load_edge = 1'b0;
  int         ones = 0;
  int         count = 0;
  logic [9:0] expected_code = '0;
  int         loads = 0;
  int         own_counts [0:1023];
  int         window_counts [0:1023];
  int         codes [0:1023];
  int         load_rises [0:1023];
  int         load_clocks [0:1023];
  int         int_reset_errors = 0;
  int         done_errors = 0;
  int         code_errors = 0;

  always @(negedge rst_n or negedge en) begin
    holding = 1'b1;
    expected_code = '0;
    loaded_mode = 2'd0;
    ones = 0;
  end

  always @(negedge en) asleep = 1'b1;

  always @(posedge rst_n or posedge en)
    if (rst_n === 1'b1 && en === 1'b1) begin
      holding = 1'b0;
      phase = 0;
      ones = 0;
      reset_length = asleep ? WAKE_CLOCKS + RESET_CLOCKS : RESET_CLOCKS;
    end

  // Count each decision at the falling edge, as the decimator samples it, and
  // compare int_reset 10 ns later: it falls at the falling edge of the last
  // reset phase and rises at the one after an overload's load.
  always @(negedge clk) begin
    logic expected_reset;

    if (!holding && phase > reset_length && q === 1'b1)
      ones++;
    #10;
    expected_reset = holding || phase < reset_length;
    if (int_reset !== expected_reset) begin
      int_reset_errors++;
      mismatch("int_reset after a falling edge", int_reset, expected_reset);
    end
  end

  // Independent count of the first counted edge: from the first rising edge
  // after int_reset falls, the decision of each rising edge, read 10 ns after
  // it, in windows of one conversion. A rise of int_reset drops the open window.
  logic armed = 1'b0;
  logic window_opening = 1'b0;
  int   window_edges = 0;
  int   window_ones = 0;
  int   window_result = -1;
  int   window_end = -1;
  logic window_first = 1'b0;
  int   window_checks = 0;
  int   window_errors = 0;
  int   first_checks = 0;
  int   first_errors = 0;

  always @(negedge int_reset) begin
    armed = 1'b1;
    window_opening = 1'b1;
    window_edges = 0;
    window_ones = 0;
  end

  always @(posedge int_reset) armed = 1'b0;

  always @(posedge clk)
    if (armed) begin
      #10;
      if (armed) begin
        if (q === 1'b1) window_ones++;
        window_edges++;
        if (window_edges == conversion) begin
          window_result = window_ones;
          window_end = rises;
          window_first = window_opening;
          window_opening = 1'b0;
          window_edges = 0;
          window_ones = 0;
        end
      end
    end

  // Advance the reference at the rising edge and compare 10 ns later. A
  // conversion of all ones restarts the reset sequence at the falling edge
  // after the load, without the wake-up.
  always @(posedge clk) begin
    logic expected_reset;
    logic window_ok;

    load_edge = 1'b0;
    if (en === 1'b1 && rst_n === 1'b0) asleep = 1'b0;
    if (!holding) begin
      phase++;
      if (reset_length > RESET_CLOCKS && phase == WAKE_CLOCKS) asleep = 1'b0;
      if (phase > reset_length - RESET_CLOCKS && phase <= reset_length) begin
        expected_mode = resolution;
        conversion = clocks_of(resolution);
      end
      if (phase > reset_length + 1 && (phase - reset_length - 1) % conversion == 0) begin
        load_edge = 1'b1;
        count = ones;
        ones = 0;
        expected_code = count >= conversion ? 10'(conversion - 1) : 10'(count);
        loaded_mode = expected_mode;
        if (count == conversion) begin
          phase = 0;
          reset_length = RESET_CLOCKS;
        end
      end
    end

    #10;
    expected_reset = holding || (phase >= 1 && phase <= reset_length);
    if (int_reset !== expected_reset) begin
      int_reset_errors++;
      mismatch("int_reset after a rising edge", int_reset, expected_reset);
    end
    if (done !== (load_edge && !holding)) begin
      done_errors++;
      mismatch("done", done, load_edge && !holding);
    end
    if (code !== expected_code) begin
      code_errors++;
      mismatch("code", code, expected_code);
    end

    // Each load against the window that ended at the edge before it
    if (load_edge && !holding) begin
      window_checks++;
      window_ok = window_end == rises - 1 && window_result == count;
      if (!window_ok) begin
        window_errors++;
        mismatch("window count", window_end == rises - 1 ? window_result : -1, count);
      end
      if (window_end == rises - 1 && window_first) begin
        first_checks++;
        if (!window_ok || code !== (window_result >= conversion ? 10'(conversion - 1) : 10'(window_result))) begin
          first_errors++;
          mismatch("code of the first window", code, window_result);
        end
      end
    end

    // Log the conversion for the sequence below
    if (load_edge && !holding) begin
      own_counts[loads] = count;
      window_counts[loads] = window_end == rises - 1 ? window_result : -1;
      codes[loads] = code;
      load_rises[loads] = rises;
      load_clocks[loads] = conversion;
      loads++;
    end
  end

  // The bits above the code of an 8- or 9-bit conversion stay low, from a
  // load in that mode until the next load or clear
  int upper_samples [0:1];
  int upper_errors [0:1];

  initial begin
    upper_samples = '{0, 0};
    upper_errors = '{0, 0};
  end

  always @(posedge clk) begin
    #10;
    if (loaded_mode == 2'd0) begin
      upper_samples[0]++;
      if (code[9:8] !== 2'b00) begin
        upper_errors[0]++;
        mismatch("code[9:8] of an 8-bit code", code[9:8], 0);
      end
    end else if (loaded_mode == 2'd1) begin
      upper_samples[1]++;
      if (code[9] !== 1'b0) begin
        upper_errors[1]++;
        mismatch("code[9] of a 9-bit code", code[9], 0);
      end
    end
  end

  // The held decision: q low at each clock edge while int_reset is high, and
  // from its fall up to and including the first counted rising edge. Values
  // are read as the edge comes, before the registers change. q must not rise
  // in that time either.
  logic quiet = 1'b1;
  int   quiet_edges = 0;
  int   held_errors = 0;

  always @(posedge int_reset) quiet = 1'b1;

  always @(clk) begin
    if (int_reset !== 1'b0 || quiet) begin
      quiet_edges++;
      if (q !== 1'b0) begin
        held_errors++;
        mismatch("q at a clock edge of the reset", q, 0);
      end
    end
    if (clk === 1'b1 && int_reset === 1'b0) quiet = 1'b0;
  end

  always @(posedge q)
    if (int_reset !== 1'b0 || quiet) begin
      held_errors++;
      mismatch("q rising in the reset", q, 0);
    end

  // int_reset changes at a falling edge only, while clk is low, except when
  // rst_n or en forces it high
  int int_reset_changes = 0;
  int int_reset_forced = 0;
  int int_reset_edge_errors = 0;

  always @(int_reset)
    if ((rst_n && en) !== 1'b1 && int_reset === 1'b1) begin
      int_reset_forced++;
    end else if (clk === 1'b0 && $realtime == last_fall) begin
      int_reset_changes++;
    end else begin
      int_reset_edge_errors++;
      mismatch("int_reset changing with clk", clk, 0);
    end

  // Record each check
  int    failures = 0;
  int    checks = 0;
  string failed [0:255];

  task automatic check(input string name, input bit ok, input string detail);
    checks++;
    if (ok) begin
      $display("pass %s: %s", name, detail);
    end else begin
      $display("FAIL %s: %s", name, detail);
      failed[failures] = name;
      failures++;
    end
  endtask

  // Take the next conversion that the reference expects, with its length
  int taken = 0;
  int taken_clocks = CONVERSION_CLOCKS;

  task automatic next_conversion(output int own, output int window, output int value);
    wait (loads > taken);
    own = own_counts[taken];
    window = window_counts[taken];
    value = codes[taken];
    taken_clocks = load_clocks[taken];
    taken++;
  endtask

  // Wait for the next rising edge. Sample 20 ns after it, so that any load the
  // reference logs at 10 ns is already counted.
  task automatic next_sample();
    @(posedge clk);
    #20;
  endtask

  // Wait for int_reset or done to reach a level, for at most limit rising
  // edges, so that a missed change fails a check instead of the run
  task automatic await_int_reset(input logic level, input int limit, output bit seen);
    int start;
    start = rises;
    while (int_reset !== level && rises - start < limit) @(clk or int_reset);
    seen = int_reset === level;
  endtask

  task automatic await_done(input int limit, output bit seen);
    int start;
    start = rises;
    while (done !== 1'b1 && rises - start < limit) @(clk or done);
    seen = done === 1'b1;
  endtask

  // Hold rst_n low for ten clocks and release it between edges
  task automatic restart(input real voltage);
    @(posedge clk);
    #30 rst_n = 1'b0;
    vin = voltage;
    repeat (10) @(posedge clk);
    #25 rst_n = 1'b1;
    taken = loads;
  endtask

  // Restart with a new resolution, set while rst_n is low
  task automatic restart_mode(input real voltage, input logic [1:0] mode);
    @(posedge clk);
    #30 rst_n = 1'b0;
    vin = voltage;
    resolution = mode;
    repeat (10) @(posedge clk);
    #25 rst_n = 1'b1;
    taken = loads;
  endtask

  // Count the rising edges from a release to the fall of int_reset, which
  // must come at a falling edge, and from there to the next done. Call both
  // before the first rising edge they count.
  task automatic reset_edges(output int edges, output bit ok);
    int start;
    start = rises;
    await_int_reset(1'b0, 2 * (WAKE_CLOCKS + RESET_CLOCKS), ok);
    edges = rises - start;
    ok = ok && clk === 1'b0 && $realtime == last_fall;
  endtask

  task automatic load_edges(output int edges, output bit ok);
    int start;
    start = rises;
    await_done(2 * LONGEST_CONVERSION, ok);
    edges = rises - start;
  endtask

  // The code against both counts of ones, for the length of the last taken
  // conversion
  function automatic bit exact(input int value, input int own, input int window);
    return value == (own >= taken_clocks ? taken_clocks - 1 : own) && window == own;
  endfunction

  function automatic real ideal_code(input real voltage);
    return taken_clocks * voltage / VREF;
  endfunction

  function automatic bit near(input int value, input real voltage);
    return value >= ideal_code(voltage) - 1.0 && value <= ideal_code(voltage) + 1.0;
  endfunction

  // The sum of the first codes against the ideal sum
  function automatic bit sum_near(input int sum, input int number, input real voltage);
    real error;
    error = sum - number * ideal_code(voltage);
    return error >= -SUM_TOLERANCE && error <= SUM_TOLERANCE;
  endfunction

  // Check the first two codes after a restart at one input, and their sum
  task automatic convert(input real voltage);
    int    first_own, second_own;
    int    first_window, second_window;
    int    first_code, second_code;
    string name;
    string detail;

    name = $sformatf("code_%0dmv", $rtoi(voltage * 1000.0 + 0.5));
    restart(voltage);
    next_conversion(first_own, first_window, first_code);
    next_conversion(second_own, second_window, second_code);
    detail = $sformatf("%0.3f V, codes %0d and %0d, own counts %0d and %0d, window counts %0d and %0d, ideal %0.2f",
                       voltage, first_code, second_code, first_own, second_own, first_window, second_window,
                       ideal_code(voltage));
    check({name, "_count"}, exact(first_code, first_own, first_window)
                            && exact(second_code, second_own, second_window), detail);
    check({name, "_ideal"}, near(first_code, voltage) && near(second_code, voltage), detail);
    check({name, "_sum"}, sum_near(first_code + second_code, 2, voltage),
          $sformatf("sum %0d, ideal %0.2f", first_code + second_code, 2.0 * ideal_code(voltage)));
  endtask

  // Check that the next two codes are right at 0.15 V
  task automatic recovered(input string name, input string when);
    int own, window, value;
    bit ok;
    ok = 1'b1;
    for (int index = 0; index < 2; index++) begin
      next_conversion(own, window, value);
      $display("decimator_tb: %s, code %0d, own count %0d, window count %0d", when, value, own, window);
      ok = ok && exact(value, own, window) && near(value, 0.15);
    end
    check(name, ok, {"two codes at 0.15 V ", when});
  endtask

  // Convert an overload at one resolution, then 0.15 V. The code saturates
  // at the largest code, and int_reset rises at the falling edge after the
  // load, holds for 16 rising edges and falls at a falling edge.
  task automatic overload(input string name, input logic [1:0] mode);
    int    own, window, value;
    int    length, edges;
    bit    ok, rise_ok, dones_seen;
    string rise_detail;

    restart_mode(0.36, mode);
    next_conversion(own, window, value);
    check({name, "_code"}, value == clocks_of(mode) - 1 && own == clocks_of(mode) && window == own,
          $sformatf("code %0d, own count %0d, window count %0d, %0d clocks", value, own, window, taken_clocks));
    vin = 0.15;
    ok = int_reset === 1'b0;
    await_int_reset(1'b1, 2, rise_ok);
    rise_ok = ok && rise_ok && rises == load_rises[taken - 1] && clk === 1'b0 && $realtime == last_fall;
    rise_detail = $sformatf("int_reset %0s at the falling edge after the load",
                            rise_ok ? "rose" : "did not rise");
    reset_edges(length, ok);
    ok = ok && rise_ok && length == RESET_CLOCKS;
    load_edges(edges, dones_seen);
    check({name, "_reset"}, ok && dones_seen && edges == clocks_of(mode) + 1,
          $sformatf("%0s, fell after %0d rising edges, next done at rising edge %0d after the fall",
                    rise_detail, length, edges));
    next_conversion(own, window, value);
    check({name, "_recovery"}, exact(value, own, window) && near(value, 0.15),
          $sformatf("code %0d, own count %0d, window count %0d", value, own, window));
  endtask

  // Convert at one resolution: the reset, the first load, the period of done
  // and two codes against both counts and the ideal code
  task automatic resolution_run(input logic [1:0] mode, input real voltage);
    int    first_own, second_own;
    int    first_window, second_window;
    int    first_code, second_code;
    int    length, first, period;
    bit    ok, seen;
    string name;

    name = $sformatf("resolution%0d_%0dmv", mode, $rtoi(voltage * 1000.0 + 0.5));
    restart_mode(voltage, mode);
    reset_edges(length, ok);
    load_edges(first, seen);
    next_conversion(first_own, first_window, first_code);
    next_conversion(second_own, second_window, second_code);
    period = load_rises[taken - 1] - load_rises[taken - 2];
    check({name, "_timing"}, ok && seen && length == RESET_CLOCKS && first == clocks_of(mode) + 1
                             && period == clocks_of(mode),
          $sformatf("int_reset for %0d rising edges, first done %0d edges after its fall, second %0d later",
                    length, first, period));
    check({name, "_codes"}, taken_clocks == clocks_of(mode) && exact(first_code, first_own, first_window)
                            && exact(second_code, second_own, second_window) && near(first_code, voltage)
                            && near(second_code, voltage) && sum_near(first_code + second_code, 2, voltage),
          $sformatf("%0d clocks, codes %0d and %0d, own counts %0d and %0d, window counts %0d and %0d, ideal %0.2f",
                    taken_clocks, first_code, second_code, first_own, second_own, first_window, second_window,
                    ideal_code(voltage)));
  endtask

  // After a release of rst_n at 0.15 V: a 16-clock reset, then a first
  // conversion of the mode's length whose code is exact and near the ideal.
  // ok keeps its value and takes these checks as well.
  task automatic first_after_reset(input logic [1:0] mode, inout bit ok,
                                   output int first, output int own, output int window, output int value);
    int length;
    bit seen;

    reset_edges(length, seen);
    ok = ok && seen && length == RESET_CLOCKS;
    load_edges(first, seen);
    ok = ok && seen;
    next_conversion(own, window, value);
    ok = ok && first == clocks_of(mode) + 1 && taken_clocks == clocks_of(mode)
            && exact(value, own, window) && near(value, 0.15);
  endtask

  // Change the resolution from one mode to another while rst_n is low: the
  // first conversion after the release has the new length
  task automatic change_at_reset(input logic [1:0] from, input logic [1:0] to);
    int    own, window, value;
    int    first;
    bit    ok;
    string name;

    name = $sformatf("change_%0dto%0d_at_reset", from, to);
    restart_mode(0.15, from);
    next_conversion(own, window, value);
    ok = taken_clocks == clocks_of(from);
    restart_mode(0.15, to);
    first_after_reset(to, ok, first, own, window, value);
    check(name, ok,
          $sformatf("first done %0d edges after int_reset fell, code %0d, own count %0d, window count %0d, ideal %0.2f",
                    first, value, own, window, ideal_code(0.15)));
  endtask

  // Change the resolution in the middle of a conversion: the next two
  // conversions keep the old length, and the new one follows the next reset
  task automatic change_counting(input logic [1:0] from, input logic [1:0] to);
    int    own, window, value;
    int    first, spacing, first_spacing;
    bit    ok;
    string name;

    name = $sformatf("change_%0dto%0d_counting", from, to);
    restart_mode(0.15, from);
    next_conversion(own, window, value);
    repeat (100) @(posedge clk);
    #30 resolution = to;
    ok = 1'b1;
    for (int index = 0; index < 2; index++) begin
      next_conversion(own, window, value);
      spacing = load_rises[taken - 1] - load_rises[taken - 2];
      if (index == 0) first_spacing = spacing;
      ok = ok && spacing == clocks_of(from) && taken_clocks == clocks_of(from)
              && exact(value, own, window) && near(value, 0.15);
    end
    restart(0.15);
    first_after_reset(to, ok, first, own, window, value);
    check(name, ok,
          $sformatf("loads %0d and %0d clocks apart after the change, first done %0d edges after the next reset, code %0d",
                    first_spacing, spacing, first, value));
  endtask

  real inputs [0:9] = '{0.0, 0.001, 0.01, 0.075, 0.123, 0.15, 0.2, 0.25, 0.29, 0.299};

  initial begin
    int    edges;
    int    length;
    int    start;
    int    highs;
    int    late;
    int    own;
    int    window;
    int    value;
    int    previous;
    int    dones;
    int    sum;
    int    total;
    bit    ok;
    bit    seen;
    bit    sums_ok;
    real   level;

    // Assert rst_n with the clock running
    $display("decimator_tb: reset held for 20 clocks at 0.2 V");
    #5 rst_n = 1'b0;
    ok = 1'b1;
    repeat (20) begin
      next_sample();
      if (code !== 10'd0 || done !== 1'b0 || int_reset !== 1'b1) ok = 1'b0;
    end
    check("reset_held", ok, "code 0, done 0 and int_reset 1 at every clock");

    // Count the rising edges of integrator reset, then those up to the load
    @(posedge clk);
    #25 rst_n = 1'b1;
    taken = loads;
    start = rises;
    await_int_reset(1'b0, 4 * RESET_CLOCKS, ok);
    edges = rises - start;
    check("int_reset_16", ok && edges == RESET_CLOCKS && clk === 1'b0 && $realtime == last_fall,
          $sformatf("int_reset fell at the falling edge after rising edge %0d of the release, clk %b",
                    edges, clk));
    start = rises;
    await_done(2 * CONVERSION_CLOCKS, ok);
    edges = rises - start;
    check("first_load", ok && edges == CONVERSION_CLOCKS + 1,
          $sformatf("first done at rising edge %0d after int_reset fell: 256 counted, then the load", edges));

    // Run eight conversions back to back. The codes after the first carry the
    // residue of the one before, so each sum of the first codes is checked.
    $display("decimator_tb: eight conversions back to back at 0.2 V");
    highs = 0;
    late = 0;
    for (edges = 1; edges <= 7 * CONVERSION_CLOCKS + 10; edges++) begin
      next_sample();
      if (done !== 1'b0) begin
        highs++;
        if (edges % CONVERSION_CLOCKS != 0) late++;
      end
    end
    check("done_every_256", highs == 7 && late == 0,
          $sformatf("%0d done samples in the next 7 conversions, %0d off the 256-clock grid", highs, late));
    ok = loads - taken == 8;
    sums_ok = ok;
    sum = 0;
    total = 0;
    for (int index = 0; index < 8 && ok; index++) begin
      next_conversion(own, window, value);
      sum += value;
      total += window;
      $display("decimator_tb: back to back, code %0d, own count %0d, window count %0d, sum %0d, ideal sum %0.2f",
               value, own, window, sum, (index + 1) * ideal_code(0.2));
      ok = exact(value, own, window) && near(value, 0.2);
      sums_ok = sums_ok && sum == total && sum_near(sum, index + 1, 0.2);
    end
    check("back_to_back_codes", ok, "eight codes at 0.2 V against both counts and within one code of ideal");
    check("back_to_back_sums", sums_ok,
          $sformatf("each sum of the first codes is the count of ones and within %0.2f of ideal, 8 codes sum to %0d",
                    SUM_TOLERANCE, sum));

    // Check codes across the input range
    foreach (inputs[index]) begin
      $display("decimator_tb: converting %0.3f V", inputs[index]);
      convert(inputs[index]);
    end

    // Convert an overload, then 0.15 V
    $display("decimator_tb: overload at 0.36 V, then 0.15 V");
    overload("overload", 2'd0);

    // Assert rst_n in the middle of a conversion
    $display("decimator_tb: rst_n asserted in the middle of a conversion");
    restart(0.15);
    next_conversion(own, window, value);
    repeat (100) @(posedge clk);
    previous = code;
    #30 rst_n = 1'b0;
    #1;
    check("reset_midway_outputs", code === 10'd0 && done === 1'b0 && int_reset === 1'b1 && q === 1'b0,
          $sformatf("code %0d before, then code %0d, done %b, int_reset %b, q %b", previous, code, done, int_reset, q));
    dones = 0;
    repeat (10) begin
      next_sample();
      if (done !== 1'b0) dones++;
    end
    @(posedge clk);
    #25 rst_n = 1'b1;
    taken = loads;
    while (loads == taken) begin
      next_sample();
      if (loads == taken && done !== 1'b0) dones++;
    end
    check("reset_midway_no_done", dones == 0,
          $sformatf("%0d done samples before the first expected load", dones));
    recovered("reset_midway_recovery", "after release");

    // Assert rst_n inside the comparator's delay after an edge that decided
    // high: that decision must not reach q while int is held
    $display("decimator_tb: rst_n asserted while a high decision is on its way to q");
    restart(0.15);
    next_conversion(own, window, value);
    do begin
      @(posedge clk);
      #0.1;
    end while (modulator.decision !== 1'b1 || q !== 1'b0);
    #0.4 rst_n = 1'b0;
    dones = 0;
    repeat (400) begin
      #5;
      if (q !== 1'b0) dones++;
    end
    check("reset_pending_decision", dones == 0,
          $sformatf("q high at %0d of 400 samples 5 ns apart after rst_n fell", dones));
    @(posedge clk);
    #25 rst_n = 1'b1;
    taken = loads;
    recovered("reset_pending_recovery", "after a reset with a decision pending");

    // Stop the clock for 20 us
    $display("decimator_tb: clock stopped for 20 us at 0.15 V");
    restart(0.15);
    next_conversion(own, window, value);
    repeat (100) @(posedge clk);
    @(negedge clk);
    #10 running = 1'b0;
    #20000 running = 1'b1;
    @(posedge clk);
    #5 level = modulator.level;
    check("stopped_clock_edge", level >= 0.27 - 1.0e-9 || level <= -0.25 + 1.0e-9,
          $sformatf("integrator at %0.3f V after the first edge", level));
    next_conversion(own, window, value);
    check("stopped_clock_count", exact(value, own, window),
          $sformatf("code %0d after the stop, own count %0d, window count %0d", value, own, window));
    restart(0.15);
    recovered("stopped_clock_recovery", "after rst_n");

    // Convert at every resolution, 3 as 10 bits
    for (int mode = 0; mode < 4; mode++) begin
      $display("decimator_tb: resolution %0d", mode);
      resolution_run(2'(mode), 0.01);
      resolution_run(2'(mode), 0.15);
      resolution_run(2'(mode), 0.299);
    end

    // Saturate at the largest code of the other resolutions
    for (int mode = 1; mode < 4; mode++) begin
      $display("decimator_tb: overload at 0.36 V at resolution %0d, then 0.15 V", mode);
      overload($sformatf("overload_resolution%0d", mode), 2'(mode));
    end

    // Change between every two modes, at a reset and while counting
    for (int from = 0; from < 3; from++)
      for (int to = 0; to < 3; to++)
        if (from != to) begin
          $display("decimator_tb: resolution %0d to %0d at a reset and while counting", from, to);
          change_at_reset(2'(from), 2'(to));
          change_counting(2'(from), 2'(to));
        end

    // Change the resolution while int_reset holds after the release
    $display("decimator_tb: resolution changed during the reset after a release");
    restart_mode(0.15, 2'd0);
    repeat (8) @(posedge clk);
    #30 resolution = 2'd1;
    reset_edges(length, ok);
    load_edges(edges, seen);
    next_conversion(own, window, value);
    check("change_in_release_reset", ok && seen && length == RESET_CLOCKS - 8 && edges == clocks_of(2'd1) + 1
                                     && exact(value, own, window) && near(value, 0.15),
          $sformatf("int_reset fell 8 + %0d edges after the release, first done %0d edges later, code %0d",
                    length, edges, value));

    // Drop en in the middle of a conversion: the outputs clear at once, and
    // after en rises int_reset holds for the wake-up and then the reset
    $display("decimator_tb: en low in the middle of a conversion");
    restart_mode(0.15, 2'd0);
    next_conversion(own, window, value);
    repeat (100) @(posedge clk);
    previous = code;
    #30 en = 1'b0;
    #1;
    check("power_down_outputs", code === 10'd0 && done === 1'b0 && int_reset === 1'b1 && q === 1'b0,
          $sformatf("code %0d before, then code %0d, done %b, int_reset %b, q %b", previous, code, done, int_reset, q));
    ok = 1'b1;
    repeat (10) begin
      next_sample();
      if (code !== 10'd0 || done !== 1'b0 || int_reset !== 1'b1 || q !== 1'b0) ok = 1'b0;
    end
    check("power_down_held", ok, "code 0, done 0, int_reset 1 and q 0 at every clock with en low");
    @(posedge clk);
    #25 en = 1'b1;
    taken = loads;
    reset_edges(length, ok);
    load_edges(edges, seen);
    check("wake_up_length", ok && seen && length == WAKE_CLOCKS + RESET_CLOCKS && edges == CONVERSION_CLOCKS + 1,
          $sformatf("int_reset for %0d rising edges after en rose, first done %0d edges after its fall",
                    length, edges));
    recovered("wake_up_recovery", "after en");

    // Reset by rst_n alone after a wake-up
    $display("decimator_tb: rst_n after a wake-up");
    restart(0.15);
    reset_edges(length, ok);
    check("reset_after_wake_up", ok && length == RESET_CLOCKS,
          $sformatf("int_reset for %0d rising edges after rst_n rose", length));

    // Pulse en low between two clock edges, at 10 bits
    $display("decimator_tb: en low for 10 ns at resolution 2");
    restart_mode(0.15, 2'd2);
    next_conversion(own, window, value);
    @(posedge clk);
    #30 en = 1'b0;
    #10 en = 1'b1;
    taken = loads;
    reset_edges(length, ok);
    load_edges(edges, seen);
    check("power_down_pulse", ok && seen && length == WAKE_CLOCKS + RESET_CLOCKS && edges == clocks_of(2'd2) + 1,
          $sformatf("int_reset for %0d rising edges after the pulse, first done %0d edges after its fall",
                    length, edges));
    recovered("power_down_pulse_recovery", "after a pulse of en");

    // Drop en while rst_n is low and release rst_n first
    $display("decimator_tb: en low during a reset by rst_n");
    @(posedge clk);
    #30 rst_n = 1'b0;
    resolution = 2'd0;
    repeat (3) @(posedge clk);
    #30 en = 1'b0;
    repeat (3) @(posedge clk);
    #25 rst_n = 1'b1;
    repeat (5) @(posedge clk);
    #25 en = 1'b1;
    taken = loads;
    reset_edges(length, ok);
    check("power_down_in_reset", ok && length == WAKE_CLOCKS + RESET_CLOCKS,
          $sformatf("int_reset for %0d rising edges after en rose", length));
    recovered("power_down_in_reset_recovery", "after en");

    // Judge the whole run against the reference and the monitors
    check("int_reset_timing", int_reset_errors == 0,
          $sformatf("%0d clock edges wrong", int_reset_errors));
    check("int_reset_falling_edges", int_reset_edge_errors == 0 && int_reset_changes > 0,
          $sformatf("%0d changes at falling edges, %0d forced by rst_n, %0d elsewhere",
                    int_reset_changes, int_reset_forced, int_reset_edge_errors));
    check("held_q", held_errors == 0 && quiet_edges > 0,
          $sformatf("q low at %0d clock edges of reset and release, %0d errors", quiet_edges, held_errors));
    check("first_counted_edge", first_errors == 0 && first_checks >= $size(inputs),
          $sformatf("%0d first codes against the count from the rising edge after int_reset fell, %0d wrong",
                    first_checks, first_errors));
    check("window_counts", window_errors == 0 && window_checks == loads,
          $sformatf("%0d of %0d loads against the windows from that edge, %0d wrong",
                    window_checks, loads, window_errors));
    check("done_timing", done_errors == 0, $sformatf("%0d clocks wrong", done_errors));
    check("code_held", code_errors == 0, $sformatf("%0d clocks wrong", code_errors));
    check("upper_bits_8bit", upper_errors[0] == 0 && upper_samples[0] > 0,
          $sformatf("code[9:8] low at %0d clocks of 8-bit codes, %0d errors", upper_samples[0], upper_errors[0]));
    check("upper_bits_9bit", upper_errors[1] == 0 && upper_samples[1] > 0,
          $sformatf("code[9] low at %0d clocks of 9-bit codes, %0d errors", upper_samples[1], upper_errors[1]));

    // Print the figure and the failed checks
    $display("decimator_tb: %0d checks in %0d clocks", checks, ticks / 2);
    $display("failures = %0d", failures);
    for (int index = 0; index < failures; index++)
      $display("failed check %s", failed[index]);
    $finish;
  end

endmodule
