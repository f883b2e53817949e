// Modulator model

`timescale 1ns / 1ps

module adc_model #(
  // converters, as the transfer bench fits them
  parameter real REFERENCE_SLOPE    = 1.0 / 60.0e3,  // A/V
  parameter real REFERENCE_OFFSET   = 0.0,           // V
  parameter real MIRROR_ERROR       = 0.0,
  parameter real SLOPE_RATIO        = 1.0,
  parameter real INPUT_OFFSET       = 0.0,           // V
  parameter real INPUT_ZERO_CURRENT = 0.0,           // A

  // integrator
  parameter real CAPACITANCE        = 20.0e-12,      // F
  parameter real CHARGE_PER_CHANGE  = 0.0,           // C
  parameter real WINDOW_LOW         = -0.25,         // V from the trip level
  parameter real WINDOW_HIGH        = 0.27,

  // comparator
  parameter real COMPARATOR_DELAY   = 1.0,           // ns
  parameter real COMPARATOR_OFFSET  = 0.0,           // V
  parameter real COMPARATOR_KICK    = 0.0            // V
) (
  input  real  vin,
  input  real  vref,
  input  logic clk,
  input  logic rstb,
  output logic q
);

  localparam real SECOND = 1.0e-9;

  real  level = 0.0;
  real  last_edge = 0.0;
  real  release_time = 0.0;
  logic previous = 1'b0;
  logic decision = 1'b0;

  initial q = 1'b0;

  // Iin = k Gref (vin - Vos,in), never below its leakage at 0 V
  function automatic real input_current();
    real current;
    current = SLOPE_RATIO * REFERENCE_SLOPE * (1.0 + MIRROR_ERROR) * (vin - INPUT_OFFSET);
    return current > INPUT_ZERO_CURRENT ? current : INPUT_ZERO_CURRENT;
  endfunction

  // Irev = Gref (1 + e) (vref - Vos,ref)
  function automatic real reversed_current();
    return REFERENCE_SLOPE * (1.0 + MIRROR_ERROR) * (vref - REFERENCE_OFFSET);
  endfunction

  // Hold int at its trip level while the reset gate is closed
  always @(negedge rstb) level = 0.0;
  always @(posedge rstb) release_time = $realtime;

  always @(posedge clk) begin
    real now, start, change, held, steered, charge, threshold;
    now = $realtime;

    // Integrate since the last edge: the old decision steers until the
    // comparator's delay has passed, the new one steered it
    if (!rstb) begin
      level = 0.0;
    end else begin
      start  = last_edge > release_time ? last_edge : release_time;
      change = last_edge + COMPARATOR_DELAY;
      held = (change < now ? change : now) - start;
      held = held > 0.0 ? held : 0.0;
      steered  = now - (change > start ? change : start);
      steered  = steered > 0.0 ? steered : 0.0;
      charge = input_current() * (now - start) * SECOND
             - reversed_current() * ((previous ? held : 0.0) + (decision ? steered : 0.0)) * SECOND;
      if (decision != previous && change > start)
        charge += CHARGE_PER_CHANGE;
      level += charge / CAPACITANCE;

      // Clamp at the edges of the integrator's window
      if (level > WINDOW_HIGH) level = WINDOW_HIGH;
      if (level < WINDOW_LOW)  level = WINDOW_LOW;
    end

    // Decide against the trip level. The kick is taken at its peak, still
    // present at the next edge with the sign that holds the last decision,
    // which is its worst case.
    threshold = COMPARATOR_OFFSET + (decision ? -COMPARATOR_KICK : COMPARATOR_KICK);
    previous  = decision;
    decision  = level > threshold;
    last_edge = now;
    q <= #(COMPARATOR_DELAY) decision;
  end

endmodule
