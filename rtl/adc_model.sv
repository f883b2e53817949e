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

  // bow of each converter from its line, a quartic in (v - 0.15 V)
  parameter real INPUT_BOW_0        = 0.0,           // A
  parameter real INPUT_BOW_1        = 0.0,           // A/V
  parameter real INPUT_BOW_2        = 0.0,           // A/V^2
  parameter real INPUT_BOW_3        = 0.0,           // A/V^3
  parameter real INPUT_BOW_4        = 0.0,           // A/V^4
  parameter real REFERENCE_BOW_0    = 0.0,
  parameter real REFERENCE_BOW_1    = 0.0,
  parameter real REFERENCE_BOW_2    = 0.0,
  parameter real REFERENCE_BOW_3    = 0.0,
  parameter real REFERENCE_BOW_4    = 0.0,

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
  input  logic en,
  output logic q
);

  localparam real SECOND = 1.0e-9;
  localparam real BOW_CENTRE = 0.15;  // V

  real  level = 0.0;
  real  last_edge = 0.0;
  real  release_time = 0.0;
  logic previous = 1'b0;
  logic decision = 1'b0;
  logic fresh = 1'b1;
  logic latched = 1'b0;

  // The comparator's latch is forced low while rstb is low, whatever
  // decision is still on its way out. en low holds rstb low as well,
  // through the decimator, and the model leaves out the bias's wake-up.
  assign q = latched && rstb && en;

  // b(v) = b0 + b1 x + b2 x^2 + b3 x^3 + b4 x^4, x = v - 0.15 V
  function automatic real bow(input real v, input real b0, input real b1, input real b2,
                              input real b3, input real b4);
    real x;
    x = v - BOW_CENTRE;
    return b0 + x * (b1 + x * (b2 + x * (b3 + x * b4)));
  endfunction

  // Iin = k Gref (1 + e) (vin - Vos,in) + bin(vin), never below its leakage at 0 V
  function automatic real input_current();
    real current;
    current = SLOPE_RATIO * REFERENCE_SLOPE * (1.0 + MIRROR_ERROR) * (vin - INPUT_OFFSET)
            + bow(vin, INPUT_BOW_0, INPUT_BOW_1, INPUT_BOW_2, INPUT_BOW_3, INPUT_BOW_4);
    return current > INPUT_ZERO_CURRENT ? current : INPUT_ZERO_CURRENT;
  endfunction

  // Irev = (1 + e) (Gref (vref - Vos,ref) + bref(vref))
  function automatic real reversed_current();
    return (1.0 + MIRROR_ERROR) * (REFERENCE_SLOPE * (vref - REFERENCE_OFFSET)
            + bow(vref, REFERENCE_BOW_0, REFERENCE_BOW_1, REFERENCE_BOW_2, REFERENCE_BOW_3, REFERENCE_BOW_4));
  endfunction

  // Hold int at its trip level while the reset gate is closed. The
  // comparator's clock is gated off then and its latch holds q low, so no
  // decision taken at vth steers charge.
  always @(negedge rstb) begin
    level    = 0.0;
    previous = 1'b0;
    decision = 1'b0;
    fresh    = 1'b1;
    // a decision taken within the comparator's delay before reset still
    // lands; this one lands after it and leaves the latch low at release
    latched <= #(COMPARATOR_DELAY) 1'b0;
  end
  always @(posedge rstb) release_time = $realtime;

  always @(posedge clk) begin
    real now, start, change, held, steered, charge, threshold;
    now = $realtime;

    if (rstb) begin
      // Integrate since the last edge or the release: the old decision
      // steers until the comparator's delay has passed, the new one after it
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

      // Decide against the trip level. The kick of the last decision is
      // taken at its peak, still present at this edge with the sign that
      // holds that decision, which is its worst case. The first edge after
      // the release follows no decision and sees no kick.
      threshold = COMPARATOR_OFFSET;
      if (!fresh) threshold += decision ? -COMPARATOR_KICK : COMPARATOR_KICK;
      previous  = decision;
      decision  = level > threshold;
      fresh     = 1'b0;
      latched <= #(COMPARATOR_DELAY) decision;
    end
    last_edge = now;
  end

endmodule
