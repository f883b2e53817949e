// Decimator reset test

`timescale 1ns / 1ps

// One modulator and decimator, overloaded until the first load, then at 0.15 V
module reset_lane (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        en,
  input  logic [1:0]  resolution,
  output logic [11:0] outputs,
  output logic        driven
);

  real        vin = 0.36;
  real        vref = 0.3;
  logic       q;
  logic       decision;
  logic [9:0] code;
  logic       done;
  logic       int_reset;

  adc_model modulator (
    .vin(vin), .vref(vref), .clk(clk), .rstb(!int_reset), .en(en), .q(q)
  );

  decimator control (
    .clk(clk), .rst_n(rst_n), .en(en), .resolution(resolution), .decision(decision),
    .code(code), .done(done), .int_reset(int_reset)
  );

  assign outputs = {int_reset, done, code};

  // Leave the decision unknown while int_reset is high and through the
  // release period, which the decimator drops, and drive it from the model
  // at the first counted rising edge
  initial driven = 1'b0;

  assign decision = driven ? q : 1'bx;

  always @(posedge int_reset) driven = 1'b0;

  always @(negedge int_reset) begin
    @(posedge clk);
    driven = 1'b1;
  end

  // Follow the overload with a normal input
  always @(posedge done) begin
    vin = 0.15;
    #1 $display("reset_tb: %m: code %0d at %0.0f ns", code, $realtime);
  end

endmodule

module reset_tb;

  localparam int HELD_CLOCKS = 10;
  localparam int RUN_CLOCKS = 2500;
  localparam int OUTPUTS = 12;

  logic              clk = 1'bx;
  logic              rst_n;
  logic              en;
  logic [1:0]        resolution = 2'bxx;
  logic              running = 1'b0;
  logic              watching = 1'b0;
  logic [OUTPUTS-1:0] reset_outputs;
  logic [OUTPUTS-1:0] wake_outputs;
  logic              reset_driven;
  logic              wake_driven;

  // One decimator reset by rst_n with en high, one powered down by en with
  // rst_n high. The second converts at resolution 3 (10 bits).
  reset_lane by_rst_n (
    .clk(clk), .rst_n(rst_n), .en(1'b1), .resolution(resolution),
    .outputs(reset_outputs), .driven(reset_driven)
  );

  reset_lane by_en (
    .clk(clk), .rst_n(1'b1), .en(en), .resolution(resolution | 2'b10),
    .outputs(wake_outputs), .driven(wake_driven)
  );

  // 10 MHz once started
  always #50 if (running) clk = clk === 1'b0;

  // Sample every output bit 1 ps after each clock edge and every 5 ns
  logic [OUTPUTS-1:0] reset_unknown = '0;
  logic [OUTPUTS-1:0] wake_unknown = '0;
  int                 samples = 0;

  task automatic sample();
    samples++;
    for (int index = 0; index < OUTPUTS; index++) begin
      if ($isunknown(reset_outputs[index])) reset_unknown[index] = 1'b1;
      if ($isunknown(wake_outputs[index])) wake_unknown[index] = 1'b1;
    end
  endtask

  always @(clk) if (watching) #0.001 sample();

  always begin
    #5;
    if (watching) #0.001 sample();
  end

  // Name the unknown bits of one decimator and count them
  function automatic int report(input string lane, input logic [OUTPUTS-1:0] unknown);
    int count;
    count = 0;
    for (int index = 0; index < OUTPUTS; index++)
      if (unknown[index]) begin
        count++;
        if (index < 10) $display("reset_tb: %s: code[%0d] unknown", lane, index);
        else if (index == 10) $display("reset_tb: %s: done unknown", lane);
        else $display("reset_tb: %s: int_reset unknown", lane);
      end
    return count;
  endfunction

  initial begin
    int count;

    // Assert rst_n and drop en with clk, resolution and the decisions unknown
    $display("reset_tb: rst_n low and en low with clk, resolution and decision unknown");
    #10;
    rst_n = 1'b0;
    en = 1'b0;
    watching = 1'b1;
    #0.001 sample();
    #1000;

    // Start the clock with the decisions still unknown
    $display("reset_tb: clock started at resolution 1 and 3, decisions still unknown");
    running = 1'b1;
    resolution = 2'd1;
    repeat (HELD_CLOCKS) @(posedge clk);

    // Release both between edges and run
    $display("reset_tb: rst_n and en released, running %0d clocks", RUN_CLOCKS);
    #25;
    rst_n = 1'b1;
    en = 1'b1;
    repeat (RUN_CLOCKS) @(posedge clk);
    #50;

    // The decisions must have been driven, or the codes were never counted
    if (!reset_driven) $fatal(1, "reset_tb: the decision after rst_n was never driven");
    if (!wake_driven) $fatal(1, "reset_tb: the decision after en was never driven");

    // Count and name the unknown bits
    count = report("after rst_n", reset_unknown) + report("after en", wake_unknown);
    $display("reset_tb: %0d samples, last codes %0d after rst_n and %0d after en",
             samples, reset_outputs[9:0], wake_outputs[9:0]);
    $display("unknown_outputs = %0d", count);
    if (count > 0) $fatal(1, "reset_tb: outputs were unknown");
    $finish;
  end

endmodule
