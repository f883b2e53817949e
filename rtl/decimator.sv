// Sigma-delta decimator

module decimator (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic [1:0] resolution,
  input  logic       decision,
  output logic [9:0] code,
  output logic       done,
  output logic       int_reset
);

  localparam int RESET_CLOCKS = 16;

  // After en rises the bias starts (under 3 us) and the PMOS mirrors'
  // gates slew down from vdd on the input current alone, which at 0.01 V
  // takes about 45 us at ss_cold (design notes, waking from zero current),
  // before the usual reset begins.
  localparam int WAKE_CLOCKS = 500;

  logic        clear_n;
  logic        sample;
  logic        resetting;
  logic        waking;
  logic        held;
  logic        counting;
  logic [1:0]  mode;
  logic [9:0]  clocks;
  logic [9:0]  last_clock;
  logic [10:0] ones;
  logic [10:0] total;
  logic        overload;

  // en low powers the modulator down and acts as rst_n
  assign clear_n = rst_n && en;

  // Sample the decision on the falling edge, halfway through the period
  // in which it steers the reference current.
  always_ff @(negedge clk or negedge clear_n)
    if (!clear_n) sample <= 1'b0;
    else          sample <= decision;

  assign total = ones + {10'd0, sample};

  // Clocks a conversion: 256, 512 or 1024 for 8, 9 or 10 bits (3 as 2)
  always_comb
    case (mode)
      2'd0:    last_clock = 10'd255;
      2'd1:    last_clock = 10'd511;
      default: last_clock = 10'd1023;
    endcase

  // Overload when every decision of the conversion is one
  assign overload = mode == 2'd0 ? total[8] : mode == 2'd1 ? total[9] : total[10];

  // Open the reset gate on a falling edge. The comparator's clock is low
  // then, and adc_analog gates it with the reset, so the decision of the
  // release period stays low and the first rising edge after the release is
  // the first one counted.
  always_ff @(negedge clk or negedge clear_n)
    if (!clear_n) held <= 1'b1;
    else          held <= resetting;

  // Drive int_reset from clear_n as well, because a model that starts with
  // rst_n low sees no reset edge until the first clock.
  assign int_reset = !clear_n || held;

  // Remember a power-down until its wake-up time has passed. A clock edge
  // with rst_n low and en high clears it, since nothing else defines it
  // after power-on, so the clock must run while rst_n is low.
  always_ff @(posedge clk or negedge en)
    if (!en)                                           waking <= 1'b1;
    else if (!rst_n || clocks == 10'(WAKE_CLOCKS - 1)) waking <= 1'b0;

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      resetting <= 1'b1;
      counting  <= 1'b0;
      mode      <= 2'd0;
      clocks    <= '0;
      ones      <= '0;
      code      <= '0;
      done      <= 1'b0;
    end else begin
      done   <= 1'b0;
      clocks <= clocks + 10'd1;

      // Hold the integrator while the modulator wakes up
      if (waking) begin
        if (clocks == 10'(WAKE_CLOCKS - 1)) clocks <= '0;

      // Hold the integrator at its trip level; take a new resolution
      end else if (resetting) begin
        mode <= resolution;
        if (clocks == 10'(RESET_CLOCKS - 1)) begin
          resetting <= 1'b0;
          clocks    <= '0;
        end

      // Drop the held decision of the release period
      end else if (!counting) begin
        counting <= 1'b1;
        clocks   <= '0;
        ones     <= '0;

      // Count ones and load the code at the end of each conversion
      end else begin
        ones <= total;
        if (clocks == last_clock) begin
          code   <= overload ? last_clock : total[9:0];
          done   <= 1'b1;
          ones   <= '0;
          clocks <= '0;

          // An overload leaves the integrator outside its band, so reset it again.
          if (overload) begin
            resetting <= 1'b1;
            counting  <= 1'b0;
          end
        end
      end
    end
  end

endmodule
