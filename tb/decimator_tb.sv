// Decimator testbench

`timescale 1ns / 1ps

module decimator_tb;

  localparam real VREF = 0.3;
  localparam int  CLOCK_LIMIT = 20000;
  localparam int  RESET_CLOCKS = 16;
  localparam int  CONVERSION_CLOCKS = 256;
  localparam int  REPORTED_MISMATCHES = 20;

  // Rising edge k after the release of rst_n has phase k. int_reset falls at
  // the falling edge after the 16th, the decision of the next rising edge is
  // the first counted, and the code loads at the edge after the 256th counted.
  localparam int  FIRST_COUNTED = RESET_CLOCKS + 1;
  localparam int  FIRST_LOAD = FIRST_COUNTED + CONVERSION_CLOCKS;

  // The sum of the first N codes stays within one code of N times the ideal
  // code, since the level of the integrator stays within one reference step
  // of its trip level. The comparator's delay adds 1 % of a step each side.
  localparam real SUM_TOLERANCE = 1.02;

  real        vin = 0.2;
  real        vref = VREF;
  logic       clk = 1'b0;
  logic       rst_n;
  logic       running = 1'b1;
  logic       q;
  logic [7:0] code;
  logic       done;
  logic       int_reset;

  adc_model modulator (
    .vin(vin), .vref(vref), .clk(clk), .rstb(!int_reset), .q(q)
  );

  decimator control (
    .clk(clk), .rst_n(rst_n), .decision(q), .code(code), .done(done), .int_reset(int_reset)
  );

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

  // Track the expected timing and count the decisions
  int         phase = 0;
  logic       holding = 1'b1;
  logic       load_edge = 1'b0;
  int         ones = 0;
  int         count = 0;
  logic [7:0] expected_code = '0;
  int         loads = 0;
  int         own_counts [0:1023];
  int         window_counts [0:1023];
  int         codes [0:1023];
  int         load_rises [0:1023];
  int         int_reset_errors = 0;
  int         done_errors = 0;
  int         code_errors = 0;

  always @(negedge rst_n) begin
    holding = 1'b1;
    expected_code = '0;
    ones = 0;
  end

  always @(posedge rst_n) begin
    holding = 1'b0;
    phase = 0;
    ones = 0;
  end

  // Count each decision at the falling edge, as the decimator samples it, and
  // compare int_reset 10 ns later: it falls at the falling edge of phase 16
  // and rises at the one after an overload's load.
  always @(negedge clk) begin
    logic expected_reset;

    if (!holding && phase >= FIRST_COUNTED && q === 1'b1)
      ones++;
    #10;
    expected_reset = holding || phase < RESET_CLOCKS;
    if (int_reset !== expected_reset) begin
      int_reset_errors++;
      mismatch("int_reset after a falling edge", int_reset, expected_reset);
    end
  end

  // Independent count of the first counted edge: from the first rising edge
  // after int_reset falls, the decision of each rising edge, read 10 ns after
  // it, in windows of 256 edges. A rise of int_reset drops the open window.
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
        if (window_edges == CONVERSION_CLOCKS) begin
          window_result = window_ones;
          window_end = rises;
          window_first = window_opening;
          window_opening = 1'b0;
          window_edges = 0;
          window_ones = 0;
        end
      end
    end

  // Advance the reference at the rising edge and compare 10 ns later. A count of
  // 256 ones restarts the reset sequence at the falling edge after the load.
  always @(posedge clk) begin
    logic expected_reset;
    logic window_ok;

    load_edge = 1'b0;
    if (!holding) begin
      phase++;
      if (phase >= FIRST_LOAD && (phase - FIRST_LOAD) % CONVERSION_CLOCKS == 0) begin
        load_edge = 1'b1;
        count = ones;
        ones = 0;
        expected_code = count > 255 ? 8'd255 : 8'(count);
        if (count == CONVERSION_CLOCKS) phase = 0;
      end
    end

    #10;
    expected_reset = holding || (phase >= 1 && phase <= RESET_CLOCKS);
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
        if (!window_ok || code !== (window_result > 255 ? 8'd255 : 8'(window_result))) begin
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
      loads++;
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
  // rst_n forces it high
  int int_reset_changes = 0;
  int int_reset_forced = 0;
  int int_reset_edge_errors = 0;

  always @(int_reset)
    if (rst_n !== 1'b1 && int_reset === 1'b1) begin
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
  string failed [0:127];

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

  // Take the next conversion that the reference expects
  int taken = 0;

  task automatic next_conversion(output int own, output int window, output int value);
    wait (loads > taken);
    own = own_counts[taken];
    window = window_counts[taken];
    value = codes[taken];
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

  // The code against both counts of ones
  function automatic bit exact(input int value, input int own, input int window);
    return value == (own > 255 ? 255 : own) && window == own;
  endfunction

  function automatic real ideal_code(input real voltage);
    return 256.0 * voltage / VREF;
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

  real inputs [0:9] = '{0.0, 0.001, 0.01, 0.075, 0.123, 0.15, 0.2, 0.25, 0.29, 0.299};

  initial begin
    int    edges;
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
    bit    sums_ok;
    bit    rise_ok;
    bit    dones_seen;
    real   level;
    string rise_detail;

    // Assert rst_n with the clock running
    $display("decimator_tb: reset held for 20 clocks at 0.2 V");
    #5 rst_n = 1'b0;
    ok = 1'b1;
    repeat (20) begin
      next_sample();
      if (code !== 8'd0 || done !== 1'b0 || int_reset !== 1'b1) ok = 1'b0;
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

    // Convert an overload, then 0.15 V. int_reset rises at the falling edge
    // after the load, holds for 16 rising edges and falls at a falling edge.
    $display("decimator_tb: overload at 0.36 V, then 0.15 V");
    restart(0.36);
    next_conversion(own, window, value);
    check("overload_code", value == 255 && own == 256 && window == 256,
          $sformatf("code %0d, own count %0d, window count %0d", value, own, window));
    vin = 0.15;
    ok = int_reset === 1'b0;
    await_int_reset(1'b1, 2, rise_ok);
    rise_ok = ok && rise_ok && rises == load_rises[taken - 1] && clk === 1'b0 && $realtime == last_fall;
    rise_detail = $sformatf("int_reset %0s at the falling edge after the load",
                            rise_ok ? "rose" : "did not rise");
    start = rises;
    await_int_reset(1'b0, 4 * RESET_CLOCKS, ok);
    previous = rises - start;
    ok = ok && rise_ok && previous == RESET_CLOCKS && clk === 1'b0 && $realtime == last_fall;
    start = rises;
    await_done(2 * CONVERSION_CLOCKS, dones_seen);
    edges = rises - start;
    check("overload_reset", ok && dones_seen && edges == CONVERSION_CLOCKS + 1,
          $sformatf("%0s, fell after %0d rising edges, next done at rising edge %0d after the fall",
                    rise_detail, previous, edges));
    next_conversion(own, window, value);
    check("overload_recovery", exact(value, own, window) && near(value, 0.15),
          $sformatf("code %0d, own count %0d, window count %0d", value, own, window));

    // Assert rst_n in the middle of a conversion
    $display("decimator_tb: rst_n asserted in the middle of a conversion");
    restart(0.15);
    next_conversion(own, window, value);
    repeat (100) @(posedge clk);
    previous = code;
    #30 rst_n = 1'b0;
    #1;
    check("reset_midway_outputs", code === 8'd0 && done === 1'b0 && int_reset === 1'b1 && q === 1'b0,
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

    // Print the figure and the failed checks
    $display("decimator_tb: %0d checks in %0d clocks", checks, ticks / 2);
    $display("failures = %0d", failures);
    for (int index = 0; index < failures; index++)
      $display("failed check %s", failed[index]);
    $finish;
  end

endmodule
