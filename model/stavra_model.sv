// Real-number model of Stavra's VREF against trim code, temperature and supply, with its start-up.

`timescale 1ns / 1ps

// The defaults are the model bench's fit at tt on the circuit of commit cf59dca.
module stavra_model #(
  // CORE, VX = VX_27 + VX_SLOPE dT + VX_CURVATURE dT^2 + VX_SUPPLY (VDD - VDD_FIT)
  parameter real VX_27        = 0.84532,   // V
  parameter real VX_SLOPE     = -10.45e-6, // V/C
  parameter real VX_CURVATURE = 0.714e-6,  // V/C^2
  parameter real VX_SUPPLY    = 1.07e-3,   // V/V
  parameter real VDD_FIT      = 1.8,       // V, supply of the fit

  // BUFFER, VREF - VTAP
  parameter real OFFSET_27    = -0.2e-6,   // V
  parameter real OFFSET_SLOPE = -0.358e-6, // V/C

  // START-UP
  parameter real VDD_START    = 1.408,     // V, supply at which the bias leaves the zero-current state
  parameter real BIAS_DELAY   = 5.52e-6,   // s, from VDD_START to the buffer's release
  parameter real SLEW_RATE    = 0.214e6,   // V/s
  parameter real SETTLE_TAU   = 0.859e-6,  // s
  parameter real TIME_STEP    = 20e-9      // s
) (
  input  real        vdd,                  // V
  input  real        temp,                 // C
  input  logic [4:0] code,
  input  logic       half,                 // the half tap below the code
  output real        vref                  // V
);

  // LADDER
  // Units from each point of the string to VSS. Tap T_k sits at 178 + k units and its half
  // tap H_k one half unit below, under a top resistor of 63 units and a 2/3 unit segment.
  localparam real TOP_UNITS     = 63.0;
  localparam real SEGMENT_UNITS = 2.0 / 3.0;
  localparam real HALF_UNIT     = 0.5;
  localparam real BOTTOM_UNITS  = 177.5;
  localparam real TOTAL_UNITS   = TOP_UNITS + SEGMENT_UNITS + 63.0 * HALF_UNIT + BOTTOM_UNITS;

  function automatic real tap_ratio(input logic [4:0] tap, input logic below);
    real units;
    units = BOTTOM_UNITS + HALF_UNIT * (2.0 * tap + 1.0) - (below ? HALF_UNIT : 0.0);
    return units / TOTAL_UNITS;
  endfunction

  // SETTLED LEVEL
  function automatic real vx_level(input real celsius, input real supply);
    real delta;
    delta = celsius - 27.0;
    return VX_27 + VX_SLOPE * delta + VX_CURVATURE * delta * delta + VX_SUPPLY * (supply - VDD_FIT);
  endfunction

  function automatic real offset_level(input real celsius);
    return OFFSET_27 + OFFSET_SLOPE * (celsius - 27.0);
  endfunction

  function automatic real settled(input logic [4:0] tap, input logic below, input real celsius,
                                  input real supply);
    return vx_level(celsius, supply) * tap_ratio(tap, below) + offset_level(celsius);
  endfunction

  // START-UP AND SETTLING
  // VREF is held low until the bias has run for BIAS_DELAY, then moves towards its level
  // with a first-order step that the buffer's slew rate limits.
  real powered_for = 0.0;
  real target;
  real step;
  real limit;

  initial vref = 0.0;

  always #(TIME_STEP * 1e9) begin
    if (vdd < VDD_START) powered_for = 0.0;
    else                 powered_for = powered_for + TIME_STEP;

    target = powered_for > BIAS_DELAY ? settled(code, half, temp, vdd) : 0.0;
    step   = (target - vref) * (1.0 - $exp(-TIME_STEP / SETTLE_TAU));
    limit  = SLEW_RATE * TIME_STEP;
    if (step > limit)  step = limit;
    if (step < -limit) step = -limit;
    vref = vref + step;
  end

endmodule
