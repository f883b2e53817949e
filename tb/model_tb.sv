// Model ramp

`timescale 1ns / 1ps

module model_tb #(
  parameter real REFERENCE_SLOPE    = 1.0 / 60.0e3,
  parameter real REFERENCE_OFFSET   = 0.0,
  parameter real MIRROR_ERROR       = 0.0,
  parameter real SLOPE_RATIO        = 1.0,
  parameter real INPUT_OFFSET       = 0.0,
  parameter real INPUT_ZERO_CURRENT = 0.0,
  parameter real INPUT_BOW_0        = 0.0,
  parameter real INPUT_BOW_1        = 0.0,
  parameter real INPUT_BOW_2        = 0.0,
  parameter real INPUT_BOW_3        = 0.0,
  parameter real INPUT_BOW_4        = 0.0,
  parameter real REFERENCE_BOW_0    = 0.0,
  parameter real REFERENCE_BOW_1    = 0.0,
  parameter real REFERENCE_BOW_2    = 0.0,
  parameter real REFERENCE_BOW_3    = 0.0,
  parameter real REFERENCE_BOW_4    = 0.0,
  parameter real CAPACITANCE        = 20.0e-12,
  parameter real CHARGE_PER_CHANGE  = 0.0,
  parameter real WINDOW_LOW         = -0.25,
  parameter real WINDOW_HIGH        = 0.27,
  parameter real COMPARATOR_DELAY   = 1.0,
  parameter real COMPARATOR_OFFSET  = 0.0,
  parameter real COMPARATOR_KICK    = 0.0
);

  real        vin = 0.0;
  real        vref = 0.3;
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       en = 1'b1;
  logic [1:0] resolution = 2'd0;
  logic       q;
  logic [9:0] code;
  logic       done;
  logic       int_reset;

  adc_model #(
    .REFERENCE_SLOPE(REFERENCE_SLOPE), .REFERENCE_OFFSET(REFERENCE_OFFSET),
    .MIRROR_ERROR(MIRROR_ERROR), .SLOPE_RATIO(SLOPE_RATIO), .INPUT_OFFSET(INPUT_OFFSET),
    .INPUT_ZERO_CURRENT(INPUT_ZERO_CURRENT),
    .INPUT_BOW_0(INPUT_BOW_0), .INPUT_BOW_1(INPUT_BOW_1), .INPUT_BOW_2(INPUT_BOW_2),
    .INPUT_BOW_3(INPUT_BOW_3), .INPUT_BOW_4(INPUT_BOW_4),
    .REFERENCE_BOW_0(REFERENCE_BOW_0), .REFERENCE_BOW_1(REFERENCE_BOW_1),
    .REFERENCE_BOW_2(REFERENCE_BOW_2), .REFERENCE_BOW_3(REFERENCE_BOW_3),
    .REFERENCE_BOW_4(REFERENCE_BOW_4), .CAPACITANCE(CAPACITANCE),
    .CHARGE_PER_CHANGE(CHARGE_PER_CHANGE), .WINDOW_LOW(WINDOW_LOW), .WINDOW_HIGH(WINDOW_HIGH),
    .COMPARATOR_DELAY(COMPARATOR_DELAY), .COMPARATOR_OFFSET(COMPARATOR_OFFSET),
    .COMPARATOR_KICK(COMPARATOR_KICK)
  ) modulator (
    .vin(vin), .vref(vref), .clk(clk), .rstb(!int_reset), .en(en), .q(q)
  );

  decimator control (
    .clk(clk), .rst_n(rst_n), .en(en), .resolution(resolution), .decision(q), .code(code),
    .done(done), .int_reset(int_reset)
  );

  // 10 MHz, first rising edge at 50 ns as in the transistor benches
  always #50 clk = !clk;

  // Convert one input after its own reset: rst_n low 5.025 us, as in the
  // transistor conversion, then the first code
  task automatic convert(input real value);
    rst_n = 1'b0;
    vin = value;
    #5025;
    rst_n = 1'b1;
    @(posedge done);
    #1;
    $display("conversion %0.12f %0d", vin, code);
    @(negedge clk);
  endtask

  // Take the resolution in bits, and the inputs from a file, one a line, or
  // from a ramp
  initial begin
    string path;
    real   low, high, value;
    int    points, file, bits;

    // Set the resolution before the first reset, where the decimator takes it
    if (!$value$plusargs("bits=%d", bits)) bits = 8;
    case (bits)
      8:       resolution = 2'd0;
      9:       resolution = 2'd1;
      10:      resolution = 2'd2;
      default: begin
        $display("model_tb: +bits=%0d, not 8, 9 or 10", bits);
        $fatal(1);
      end
    endcase

    if ($value$plusargs("inputs=%s", path)) begin
      file = $fopen(path, "r");
      if (file == 0) begin
        $display("model_tb: cannot open %0s", path);
        $fatal(1);
      end
      while ($fscanf(file, "%f", value) == 1)
        convert(value);
      if (!$feof(file)) begin
        $display("model_tb: %0s holds a line that is not a number", path);
        $fatal(1);
      end
      $fclose(file);
    end else if ($value$plusargs("low=%f", low) && $value$plusargs("high=%f", high)
                 && $value$plusargs("points=%d", points) && points >= 1) begin
      for (int index = 0; index < points; index++)
        convert(points == 1 ? low : low + (high - low) * index / (points - 1));
    end else begin
      $display("model_tb: give +inputs=FILE, or +low=V +high=V +points=N, and +bits=8, 9 or 10");
      $fatal(1);
    end
    $finish;
  end

endmodule
