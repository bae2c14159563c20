// Runs the Stavra model through the stimuli of the model bench's own transistor runs: the
// supply step and load step, the monitor's ramp, and EN low and high again.

`timescale 1ns / 1ps

module stavra_model_steps_tb #(
  parameter real VX_27        = 0.84521,
  parameter real VX_SLOPE     = -1.022e-05,
  parameter real VX_CURVATURE = 7.217e-07,
  parameter real VX_SUPPLY    = 0.001185,
  parameter real VDD_FIT      = 1.8,
  parameter real OFFSET_27    = 4.71e-06,
  parameter real OFFSET_SLOPE = -5.148e-07,
  parameter real VDD_STOP     = 1.4121,
  parameter real VDD_START    = 1.4614,
  parameter real BIAS_DELAY   = 1.37e-05,
  parameter real WAKE_DELAY   = 7.205e-06,
  parameter real RESTART_DELAY = 4.123e-06,
  parameter real RESTART_LEVEL = 1.2,
  parameter real SLEW_RATE    = 1.244e+05,
  parameter real SETTLE_TAU   = 1.101e-06,
  parameter real OFF_TAU      = 1.58e-08,
  parameter real SUPPLY_GAIN_FAST = 0.02424,
  parameter real SUPPLY_TAU_FAST  = 1.054e-06,
  parameter real SUPPLY_GAIN_SLOW = 0.004487,
  parameter real SUPPLY_TAU_SLOW  = 7.798e-06,
  parameter real ROUT         = 8.345,
  parameter real LOAD_PEAK_R  = 904.0,
  parameter real LOAD_TAU     = 5.809e-07,
  parameter real VDD          = 1.8,           // V, corner supply
  parameter real TEMP         = 27.0,          // C, corner temperature
  // Stimulus times in s, as the transistor runs printed them
  parameter real T_AWAY       = 70e-6,
  parameter real T_BACK       = 110e-6,
  parameter real T_ON         = 150e-6,
  parameter real T_OFF        = 180e-6,
  parameter real T_STOP       = 210e-6,
  parameter real ILOAD        = 100e-6,
  parameter real T_DOWN       = 50e-6,
  parameter real T_BOTTOM     = 110e-6,
  parameter real V_BOTTOM     = 1.2,           // V, lowest supply of the ramp
  parameter real T_UP         = 170e-6,
  parameter real T_STOP_RAMP  = 210e-6,
  parameter real T_EN_FALL    = 150e-6,
  parameter real T_EN_RISE    = 180e-6,
  parameter real T_STOP_EN    = 230e-6
);

  localparam real TICK = 10e-9;            // s, stimulus update
  localparam real STEP = (VDD < 1.9) ? 0.2 : -0.2;

  real  vdd_steps = 0.0, vdd_ramp = 0.0, vdd_en = 0.0;
  real  iload_steps = 0.0;
  logic en_steps = 1'b1, en_ramp = 1'b1, en_wake = 1'b1;
  real  vref_steps, vref_ramp, vref_en;
  real  now;
  int   steps_file, ramp_file, en_file;

  `define STAVRA_MODEL_PARAMETERS \
    .VX_27(VX_27), .VX_SLOPE(VX_SLOPE), .VX_CURVATURE(VX_CURVATURE), .VX_SUPPLY(VX_SUPPLY), \
    .VDD_FIT(VDD_FIT), .OFFSET_27(OFFSET_27), .OFFSET_SLOPE(OFFSET_SLOPE), .VDD_STOP(VDD_STOP), \
    .VDD_START(VDD_START), .BIAS_DELAY(BIAS_DELAY), .WAKE_DELAY(WAKE_DELAY), .RESTART_DELAY(RESTART_DELAY), .RESTART_LEVEL(RESTART_LEVEL), .SLEW_RATE(SLEW_RATE), .SETTLE_TAU(SETTLE_TAU), \
    .OFF_TAU(OFF_TAU), .SUPPLY_GAIN_FAST(SUPPLY_GAIN_FAST), .SUPPLY_TAU_FAST(SUPPLY_TAU_FAST), \
    .SUPPLY_GAIN_SLOW(SUPPLY_GAIN_SLOW), .SUPPLY_TAU_SLOW(SUPPLY_TAU_SLOW), .ROUT(ROUT), \
    .LOAD_PEAK_R(LOAD_PEAK_R), .LOAD_TAU(LOAD_TAU)

  stavra_model #(`STAVRA_MODEL_PARAMETERS) steps (
    .vdd(vdd_steps), .temp(TEMP), .en(en_steps), .iload(iload_steps), .code(5'd16), .half(1'b0), .vref(vref_steps));
  stavra_model #(`STAVRA_MODEL_PARAMETERS) ramp (
    .vdd(vdd_ramp), .temp(TEMP), .en(en_ramp), .iload(0.0), .code(5'd16), .half(1'b0), .vref(vref_ramp));
  stavra_model #(`STAVRA_MODEL_PARAMETERS) wake (
    .vdd(vdd_en), .temp(TEMP), .en(en_wake), .iload(0.0), .code(5'd16), .half(1'b0), .vref(vref_en));

  // Straight between two points, held outside them
  function automatic real ramp_between(input real t, input real t0, input real v0, input real t1, input real v1);
    if (t <= t0) return v0;
    if (t >= t1) return v1;
    return v0 + (v1 - v0) * (t - t0) / (t1 - t0);
  endfunction

  initial begin
    steps_file = $fopen("model_steps_trace.dat", "w");
    ramp_file  = $fopen("model_monitor_trace.dat", "w");
    en_file    = $fopen("model_en_trace.dat", "w");
    for (int tick = 0; tick * TICK <= T_STOP || tick * TICK <= T_STOP_RAMP || tick * TICK <= T_STOP_EN; tick++) begin
      now = tick * TICK;
      vdd_steps = ramp_between(now, 0.0, 0.0, 10e-6, VDD)
                + ramp_between(now, T_AWAY, 0.0, T_AWAY + 1e-6, STEP)
                - ramp_between(now, T_BACK, 0.0, T_BACK + 1e-6, STEP);
      iload_steps = ramp_between(now, T_ON, 0.0, T_ON + 100e-9, ILOAD)
                  - ramp_between(now, T_OFF, 0.0, T_OFF + 100e-9, ILOAD);
      vdd_ramp = ramp_between(now, 0.0, 0.0, 10e-6, VDD)
               + ramp_between(now, T_DOWN, 0.0, T_BOTTOM, V_BOTTOM - VDD)
               - ramp_between(now, T_BOTTOM, 0.0, T_UP, V_BOTTOM - VDD);
      vdd_en  = ramp_between(now, 0.0, 0.0, 10e-6, VDD);
      en_wake = !(now >= T_EN_FALL && now < T_EN_RISE);
      #(TICK * 1e9);
      // Time in s, the stimulus and VREF, every 20 ns
      if (tick % 2 == 1) begin
        if (now <= T_STOP)      $fdisplay(steps_file, "%.9e %.9f %.9e %.9f", now + TICK, vdd_steps, iload_steps, vref_steps);
        if (now <= T_STOP_RAMP) $fdisplay(ramp_file, "%.9e %.9f %.9f", now + TICK, vdd_ramp, vref_ramp);
        if (now <= T_STOP_EN)   $fdisplay(en_file, "%.9e %.9f %.9f", now + TICK, vdd_en, vref_en);
      end
    end
    $fclose(steps_file);
    $fclose(ramp_file);
    $fclose(en_file);
    $display("model_steps_done = 1");
    $finish;
  end

endmodule
