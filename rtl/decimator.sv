// Sigma-delta decimator

module decimator (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       decision,
  output logic [7:0] code,
  output logic       done,
  output logic       int_reset
);

  localparam int RESET_CLOCKS = 16;

  logic       sample;
  logic       resetting;
  logic       held;
  logic       counting;
  logic [7:0] clocks;
  logic [8:0] ones;
  logic [8:0] total;

  // Sample the decision on the falling edge, halfway through the period
  // in which it steers the reference current.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) sample <= 1'b0;
    else        sample <= decision;

  assign total = ones + {8'd0, sample};

  // Open the reset gate on a falling edge. The comparator's clock is low
  // then, and adc_analog gates it with the reset, so the decision of the
  // release period stays low and the first rising edge after the release is
  // the first one counted.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) held <= 1'b1;
    else        held <= resetting;

  // Drive int_reset from rst_n as well, because a model that starts with
  // rst_n low sees no reset edge until the first clock.
  assign int_reset = !rst_n || held;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      resetting <= 1'b1;
      counting  <= 1'b0;
      clocks    <= '0;
      ones      <= '0;
      code      <= '0;
      done      <= 1'b0;
    end else begin
      done   <= 1'b0;
      clocks <= clocks + 8'd1;

      // Hold the integrator at its trip level
      if (resetting) begin
        if (clocks == 8'(RESET_CLOCKS - 1)) begin
          resetting <= 1'b0;
          clocks    <= '0;
        end

      // Drop the held decision of the release period
      end else if (!counting) begin
        counting <= 1'b1;
        clocks   <= '0;
        ones     <= '0;

      // Count ones and load the code every 256 clocks
      end else begin
        ones <= total;
        if (clocks == 8'd255) begin
          code <= total[8] ? 8'hff : total[7:0];
          done <= 1'b1;
          ones <= '0;

          // An overload leaves the integrator outside its band, so reset it again.
          if (total[8]) begin
            resetting <= 1'b1;
            counting  <= 1'b0;
          end
        end
      end
    end
  end

endmodule
