// Real-number model of Stavra's VREF against trim code, temperature, supply, EN and load
// current, with its start-up, power-down, supply monitor, supply step and load step.

`timescale 1ns / 1ps

// The defaults are the model bench's fit at tt with all five blocks extracted; the datasheet
// lists the fit at each corner.
module stavra_model #(
  // CORE, VX = VX_27 + VX_SLOPE dT + VX_CURVATURE dT^2 + VX_SUPPLY (VDD - VDD_FIT)
  parameter real VX_27        = 0.84521,       // V
  parameter real VX_SLOPE     = -1.022e-05,    // V/C
  parameter real VX_CURVATURE = 7.217e-07,     // V/C^2
  parameter real VX_SUPPLY    = 0.001185,      // V/V
  parameter real VDD_FIT      = 1.8,           // V, supply of the fit

  // BUFFER, VREF - VTAP
  parameter real OFFSET_27    = 4.71e-06,      // V
  parameter real OFFSET_SLOPE = -5.148e-07,    // V/C

  // SUPPLY MONITOR, START-UP AND POWER-DOWN
  parameter real VDD_STOP     = 1.4121,        // V, VDD_OK falls below it
  parameter real VDD_START    = 1.4614,        // V, VDD_OK rises above it
  parameter real BIAS_DELAY   = 1.37e-05,      // s, from VDD_OK rising to the buffer's release
  parameter real WAKE_DELAY   = 7.205e-06,     // s, from EN rising with VDD_OK high to the release
  parameter real RESTART_DELAY = 4.123e-06,    // s, from VDD_OK rising with the bias kept running
  parameter real RESTART_LEVEL = 1.2,          // V, lowest supply of that fit
  parameter real SLEW_RATE    = 1.244e+05,     // V/s
  parameter real SETTLE_TAU   = 1.101e-06,     // s
  parameter real OFF_TAU      = 1.58e-08,      // s, VREF pulled to VSS by EN low or VDD_OK low

  // SUPPLY STEP, two first-order high-pass terms from VDD to VREF
  parameter real SUPPLY_GAIN_FAST = 0.02424,   // V/V at the edge
  parameter real SUPPLY_TAU_FAST  = 1.054e-06, // s
  parameter real SUPPLY_GAIN_SLOW = 0.004487,  // V/V at the edge
  parameter real SUPPLY_TAU_SLOW  = 7.798e-06, // s

  // LOAD STEP, VREF falls by LOAD_PEAK_R i at a step of i and settles to ROUT i
  parameter real ROUT         = 8.345,         // Ohm
  parameter real LOAD_PEAK_R  = 904.0,         // Ohm
  parameter real LOAD_TAU     = 5.809e-07,     // s

  parameter real TIME_STEP    = 20e-9          // s
) (
  input  real        vdd,                  // V
  input  real        temp,                 // C
  input  logic       en,                   // power-down when low
  input  real        iload,                // A, drawn from VREF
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

  // MODES
  // VDD_OK has the monitor's hysteresis. With EN high and VDD_OK high the buffer is released
  // BIAS_DELAY after VDD_OK rises from a start, WAKE_DELAY after EN rises where VDD_OK was
  // already high, or RESTART_DELAY after VDD_OK rises where the bias has kept running since
  // a release, EN high and VDD never below RESTART_LEVEL. Otherwise VREF is pulled to VSS.
  logic vdd_ok = 1'b0;
  logic was_ok = 1'b0;
  logic on = 1'b0;
  logic bias_kept = 1'b0;
  logic released;
  real  powered_for = 0.0;
  real  delay = 0.0;

  // STATE
  // level: the buffer's output towards the settled level, slew-limited;
  // supply_fast, supply_slow: the high-pass parts of a supply edge; load_part: the part of a
  // load step still settling.
  real level = 0.0;
  real supply_fast = 0.0;
  real supply_slow = 0.0;
  real load_part = 0.0;
  real vdd_before = 0.0;
  real iload_before = 0.0;
  real target;
  real step;
  real limit;

  initial vref = 0.0;

  always #(TIME_STEP * 1e9) begin
    was_ok = vdd_ok;
    if (vdd < VDD_STOP)  vdd_ok = 1'b0;
    if (vdd > VDD_START) vdd_ok = 1'b1;
    if (en !== 1'b1 || vdd < RESTART_LEVEL) bias_kept = 1'b0;
    if (en === 1'b1 && vdd_ok) begin
      if (!on) delay = bias_kept ? RESTART_DELAY : (was_ok ? WAKE_DELAY : BIAS_DELAY);
      on = 1'b1;
      powered_for = powered_for + TIME_STEP;
    end else begin
      on = 1'b0;
      powered_for = 0.0;
    end
    released = powered_for > delay;
    if (released) bias_kept = 1'b1;

    if (released) begin
      target = settled(code, half, temp, vdd);
      step   = (target - level) * (1.0 - $exp(-TIME_STEP / SETTLE_TAU));
      limit  = SLEW_RATE * TIME_STEP;
      if (step > limit)  step = limit;
      if (step < -limit) step = -limit;
      level       = level + step;
      supply_fast = supply_fast * $exp(-TIME_STEP / SUPPLY_TAU_FAST) + SUPPLY_GAIN_FAST * (vdd - vdd_before);
      supply_slow = supply_slow * $exp(-TIME_STEP / SUPPLY_TAU_SLOW) + SUPPLY_GAIN_SLOW * (vdd - vdd_before);
      load_part   = load_part * $exp(-TIME_STEP / LOAD_TAU) + (LOAD_PEAK_R - ROUT) * (iload - iload_before);
      vref        = level + supply_fast + supply_slow - ROUT * iload - load_part;
    end else begin
      level       = level * $exp(-TIME_STEP / OFF_TAU);
      supply_fast = 0.0;
      supply_slow = 0.0;
      load_part   = 0.0;
      vref        = level;
    end
    vdd_before   = vdd;
    iload_before = iload;
  end

endmodule
