// Decimator testbench

`timescale 1ns / 1ps

module decimator_tb;

  localparam real VREF = 0.3;
  localparam int  CLOCK_LIMIT = 20000;
  localparam int  RESET_CLOCKS = 16;
  localparam int  SETTLE_CLOCKS = 4;
  localparam int  CONVERSION_CLOCKS = 256;
  localparam int  FIRST_LOAD = RESET_CLOCKS + SETTLE_CLOCKS + CONVERSION_CLOCKS;
  localparam int  REPORTED_MISMATCHES = 20;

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

  // Track the expected timing and count the decisions
  int         phase = 0;
  logic       holding = 1'b1;
  logic       load_edge = 1'b0;
  int         ones = 0;
  int         count = 0;
  logic [7:0] expected_code = '0;
  int         loads = 0;
  int         own_counts [0:1023];
  int         codes [0:1023];
  int         mismatches = 0;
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

  // Count each decision at the falling edge, as the decimator samples it
  always @(negedge clk)
    if (!holding && phase >= RESET_CLOCKS + SETTLE_CLOCKS && q === 1'b1)
      ones++;

  // Advance the reference at the rising edge and compare 10 ns later. A count of
  // 256 ones restarts the reset sequence at the loading edge itself.
  always @(posedge clk) begin
    logic expected_reset;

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
    expected_reset = holding || phase < RESET_CLOCKS;
    if (int_reset !== expected_reset) begin
      int_reset_errors++;
      mismatch("int_reset", int_reset, expected_reset);
    end
    if (done !== (load_edge && !holding)) begin
      done_errors++;
      mismatch("done", done, load_edge && !holding);
    end
    if (code !== expected_code) begin
      code_errors++;
      mismatch("code", code, expected_code);
    end

    // Log the conversion for the sequence below
    if (load_edge && !holding) begin
      own_counts[loads] = count;
      codes[loads] = code;
      loads++;
    end
  end

  // Report the first mismatches only
  task automatic mismatch(input string name, input logic [7:0] value, input logic [7:0] expected);
    mismatches++;
    if (mismatches <= REPORTED_MISMATCHES)
      $display("mismatch at %0.0f ns: %s is %0d, expected %0d", $realtime, name, value, expected);
  endtask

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

  task automatic next_conversion(output int own, output int value);
    wait (loads > taken);
    own = own_counts[taken];
    value = codes[taken];
    taken++;
  endtask

  // Wait for the next rising edge. Sample 20 ns after it, so that any load the
  // reference logs at 10 ns is already counted.
  task automatic next_sample();
    @(posedge clk);
    #20;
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

  function automatic bit exact(input int value, input int own);
    return value == (own > 255 ? 255 : own);
  endfunction

  function automatic bit near(input int value, input real voltage);
    real ideal;
    ideal = 256.0 * voltage / VREF;
    return value >= ideal - 1.0 && value <= ideal + 1.0;
  endfunction

  // Check the first two codes after a restart at one input
  task automatic convert(input real voltage);
    int    first_own, second_own;
    int    first_code, second_code;
    string name;
    string detail;

    name = $sformatf("code_%0dmv", $rtoi(voltage * 1000.0 + 0.5));
    restart(voltage);
    next_conversion(first_own, first_code);
    next_conversion(second_own, second_code);
    detail = $sformatf("%0.3f V, codes %0d and %0d, own counts %0d and %0d, ideal %0.2f",
                       voltage, first_code, second_code, first_own, second_own, 256.0 * voltage / VREF);
    check({name, "_count"}, exact(first_code, first_own) && exact(second_code, second_own), detail);
    check({name, "_ideal"}, near(first_code, voltage) && near(second_code, voltage), detail);
  endtask

  // Check that the next two codes are right at 0.15 V
  task automatic recovered(input string name, input string when);
    int own, value;
    bit ok;
    ok = 1'b1;
    for (int index = 0; index < 2; index++) begin
      next_conversion(own, value);
      $display("decimator_tb: %s, code %0d, own count %0d", when, value, own);
      ok = ok && exact(value, own) && near(value, 0.15);
    end
    check(name, ok, {"two codes at 0.15 V ", when});
  endtask

  real inputs [0:9] = '{0.0, 0.001, 0.01, 0.075, 0.123, 0.15, 0.2, 0.25, 0.29, 0.299};

  initial begin
    int    edges;
    int    highs;
    int    late;
    int    own;
    int    value;
    int    previous;
    int    dones;
    bit    ok;
    real   level;

    // Assert rst_n with the clock running
    $display("decimator_tb: reset held for 20 clocks at 0.2 V");
    #5 rst_n = 1'b0;
    ok = 1'b1;
    repeat (20) begin
      next_sample();
      if (code !== 8'd0 || done !== 1'b0 || int_reset !== 1'b1) ok = 1'b0;
    end
    check("reset_held", ok, "code 0, done 0 and int_reset 1 at every clock");

    // Count the clocks of integrator reset and free running
    @(posedge clk);
    #25 rst_n = 1'b1;
    taken = loads;
    edges = 0;
    do begin
      next_sample();
      edges++;
    end while (int_reset === 1'b1 && edges < 100);
    check("int_reset_16", edges == RESET_CLOCKS,
          $sformatf("int_reset fell at clock %0d after release", edges));
    edges = 0;
    do begin
      next_sample();
      edges++;
    end while (done !== 1'b1 && edges < 1000);
    check("free_clocks_4", edges == SETTLE_CLOCKS + CONVERSION_CLOCKS,
          $sformatf("first done %0d clocks after int_reset fell", edges));

    // Run eight conversions back to back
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
    for (int index = 0; index < 8 && ok; index++) begin
      next_conversion(own, value);
      $display("decimator_tb: back to back, code %0d, own count %0d", value, own);
      ok = exact(value, own) && near(value, 0.2);
    end
    check("back_to_back_codes", ok, "eight codes at 0.2 V against own count and ideal");

    // Check codes across the input range
    foreach (inputs[index]) begin
      $display("decimator_tb: converting %0.3f V", inputs[index]);
      convert(inputs[index]);
    end

    // Convert an overload, then 0.15 V
    $display("decimator_tb: overload at 0.36 V, then 0.15 V");
    restart(0.36);
    next_conversion(own, value);
    check("overload_code", value == 255 && own == 256,
          $sformatf("code %0d, own count %0d", value, own));
    vin = 0.15;
    ok = int_reset === 1'b1;
    edges = 0;
    do begin
      next_sample();
      edges++;
    end while (int_reset === 1'b1 && edges < 100);
    ok = ok && edges == RESET_CLOCKS;
    previous = edges;
    edges = 0;
    do begin
      next_sample();
      edges++;
    end while (done !== 1'b1 && edges < 1000);
    check("overload_reset", ok && edges == SETTLE_CLOCKS + CONVERSION_CLOCKS,
          $sformatf("int_reset for %0d clocks after the load, next done %0d clocks later", previous, edges));
    next_conversion(own, value);
    check("overload_recovery", exact(value, own) && near(value, 0.15),
          $sformatf("code %0d, own count %0d", value, own));

    // Assert rst_n in the middle of a conversion
    $display("decimator_tb: rst_n asserted in the middle of a conversion");
    restart(0.15);
    next_conversion(own, value);
    repeat (100) @(posedge clk);
    previous = code;
    #30 rst_n = 1'b0;
    #1;
    check("reset_midway_outputs", code === 8'd0 && done === 1'b0 && int_reset === 1'b1,
          $sformatf("code %0d before, then code %0d, done %b, int_reset %b", previous, code, done, int_reset));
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

    // Stop the clock for 20 us
    $display("decimator_tb: clock stopped for 20 us at 0.15 V");
    restart(0.15);
    next_conversion(own, value);
    repeat (100) @(posedge clk);
    @(negedge clk);
    #10 running = 1'b0;
    #20000 running = 1'b1;
    @(posedge clk);
    #5 level = modulator.level;
    check("stopped_clock_edge", level >= 0.27 - 1.0e-9 || level <= -0.25 + 1.0e-9,
          $sformatf("integrator at %0.3f V after the first edge", level));
    next_conversion(own, value);
    check("stopped_clock_count", exact(value, own),
          $sformatf("code %0d after the stop, own count %0d", value, own));
    restart(0.15);
    recovered("stopped_clock_recovery", "after rst_n");

    // Judge the whole run against the reference
    check("int_reset_timing", int_reset_errors == 0, $sformatf("%0d clocks wrong", int_reset_errors));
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
