// Runs the Stavra model through a supply ramp and over temperature at one code.

`timescale 1ns / 1ps

module stavra_model_tb #(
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
  parameter int  CODE         = 16
);

  localparam real RAMP_NS = 10000.0;
  localparam int  SAMPLES = 4000;          // 100 ns apart, 400 us

  real        vdd;
  real        temp;
  logic [4:0] code;
  logic       half;
  real        vref;
  real        trace [SAMPLES];
  real        final_level;
  real        settle_ns;
  real        error_pct;
  int         temperatures [13] = '{-20, -10, 0, 10, 20, 27, 30, 40, 50, 60, 70, 80, 85};
  int         trace_file;

  stavra_model #(
    .VX_27(VX_27), .VX_SLOPE(VX_SLOPE), .VX_CURVATURE(VX_CURVATURE), .VX_SUPPLY(VX_SUPPLY),
    .VDD_FIT(VDD_FIT), .OFFSET_27(OFFSET_27), .OFFSET_SLOPE(OFFSET_SLOPE), .VDD_STOP(VDD_STOP),
    .VDD_START(VDD_START), .BIAS_DELAY(BIAS_DELAY), .WAKE_DELAY(WAKE_DELAY), .RESTART_DELAY(RESTART_DELAY), .RESTART_LEVEL(RESTART_LEVEL), .SLEW_RATE(SLEW_RATE), .SETTLE_TAU(SETTLE_TAU),
    .OFF_TAU(OFF_TAU), .SUPPLY_GAIN_FAST(SUPPLY_GAIN_FAST), .SUPPLY_TAU_FAST(SUPPLY_TAU_FAST),
    .SUPPLY_GAIN_SLOW(SUPPLY_GAIN_SLOW), .SUPPLY_TAU_SLOW(SUPPLY_TAU_SLOW), .ROUT(ROUT),
    .LOAD_PEAK_R(LOAD_PEAK_R), .LOAD_TAU(LOAD_TAU)
  ) model (.vdd(vdd), .temp(temp), .en(1'b1), .iload(0.0), .code(code), .half(half), .vref(vref));

  initial begin
    vdd  = 0.0;
    temp = 27.0;
    code = CODE;
    half = 1'b0;

    // SUPPLY RAMP
    fork
      for (int step = 0; step <= 1000; step++) begin
        vdd = VDD * step / 1000.0;
        #(RAMP_NS / 1000.0);
      end
      for (int sample = 0; sample < SAMPLES; sample++) begin
        #100;
        trace[sample] = vref;
      end
    join

    // Time in us, VDD and VREF, one row a sample
    trace_file = $fopen("model_startup.dat", "w");
    for (int sample = 0; sample < SAMPLES; sample++)
      $fdisplay(trace_file, "%.3f %.6f %.9f", 0.1 * (sample + 1),
                VDD * ((sample + 1) * 100.0 < RAMP_NS ? (sample + 1) * 100.0 / RAMP_NS : 1.0), trace[sample]);
    $fclose(trace_file);

    final_level = trace[SAMPLES - 1];
    settle_ns = 0.0;
    for (int sample = 0; sample < SAMPLES; sample++)
      if ($abs(trace[sample] - final_level) > 0.01 * final_level) settle_ns = 100.0 * (sample + 1);
    error_pct = 100.0 * $abs(trace[599] - final_level) / final_level;
    $display("model_settle_us = %.4f", (settle_ns - RAMP_NS) / 1000.0);
    $display("model_startup_error_pct = %.6f", error_pct);

    // TEMPERATURE
    foreach (temperatures[index]) begin
      temp = temperatures[index];
      #20000;
      $display("model_at_temp = %0d %.9f", temperatures[index], vref);
    end
    $finish;
  end

endmodule
