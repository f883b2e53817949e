// Decimator reset test

`timescale 1ns / 1ps

module reset_tb;

  localparam int HELD_CLOCKS = 10;
  localparam int RUN_CLOCKS = 1000;

  real        vin = 0.36;
  real        vref = 0.3;
  logic       clk = 1'bx;
  logic       rst_n;
  logic       driven = 1'b0;
  logic       running = 1'b0;
  logic       watching = 1'b0;
  logic       q;
  logic       decision;
  logic [7:0] code;
  logic       done;
  logic       int_reset;

  adc_model modulator (
    .vin(vin), .vref(vref), .clk(clk), .rstb(!int_reset), .q(q)
  );

  assign decision = driven ? q : 1'bx;

  // Leave the decision unknown while int_reset is high and through the
  // release period, which the decimator drops, and drive it from the model
  // at the first counted rising edge
  always @(posedge int_reset) driven = 1'b0;

  always @(negedge int_reset) begin
    @(posedge clk);
    driven = 1'b1;
  end

  decimator control (
    .clk(clk), .rst_n(rst_n), .decision(decision), .code(code), .done(done), .int_reset(int_reset)
  );

  // 10 MHz once started
  always #50 if (running) clk = clk === 1'b0;

  // Sample every output bit 1 ps after each clock edge and every 5 ns
  logic [9:0] unknown = '0;
  int         samples = 0;

  task automatic sample();
    logic [9:0] outputs;
    outputs = {int_reset, done, code};
    samples++;
    for (int index = 0; index < 10; index++)
      if ($isunknown(outputs[index])) unknown[index] = 1'b1;
  endtask

  always @(clk) if (watching) #0.001 sample();

  always begin
    #5;
    if (watching) #0.001 sample();
  end

  // Follow the overload with a normal input
  always @(posedge done) begin
    vin = 0.15;
    #1 $display("reset_tb: code %0d at %0.0f ns", code, $realtime);
  end

  initial begin
    int count;

    // Assert rst_n with clk and the decision unknown
    $display("reset_tb: rst_n low with clk and decision unknown");
    #10 rst_n = 1'b0;
    watching = 1'b1;
    #0.001 sample();
    #1000;

    // Start the clock with the decision still unknown
    $display("reset_tb: clock started, decision still unknown");
    running = 1'b1;
    repeat (HELD_CLOCKS) @(posedge clk);

    // Release between edges and run
    $display("reset_tb: rst_n released, running %0d clocks", RUN_CLOCKS);
    #25 rst_n = 1'b1;
    repeat (RUN_CLOCKS) @(posedge clk);
    #50;

    // The decision must have been driven, or the codes were never counted
    if (!driven) $fatal(1, "reset_tb: the decision was never driven");

    // Count and name the unknown bits
    count = 0;
    for (int index = 0; index < 10; index++)
      if (unknown[index]) begin
        count++;
        if (index < 8) $display("reset_tb: code[%0d] unknown", index);
        else if (index == 8) $display("reset_tb: done unknown");
        else $display("reset_tb: int_reset unknown");
      end
    $display("reset_tb: %0d samples, last code %0d", samples, code);
    $display("unknown_outputs = %0d", count);
    if (count > 0) $fatal(1, "reset_tb: outputs were unknown");
    $finish;
  end

endmodule
