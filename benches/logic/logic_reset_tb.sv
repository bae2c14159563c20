// Reset test of stavra_trim: every input unknown before and during reset, no unknown output after it.

`timescale 1ns / 1ps

module stavra_trim_reset_tb;

  localparam real PERIOD = 10000.0;        // ns
  localparam int  CYCLES = 40;             // periods watched after the release

  logic       clk;
  logic       rst_n;
  logic       test;
  logic [4:0] trim;
  logic       comp;
  logic       en;
  logic [4:0] code;
  logic       half;
  logic       comp_en;
  logic       sdo;
  logic       done;
  logic [8:0] outputs;
  logic [8:0] unknown;
  int         unknown_outputs = 0;
  bit         clock_running = 1'b0;

  stavra_trim dut (.clk(clk), .rst_n(rst_n), .test(test), .trim(trim), .comp(comp), .en(en),
                   .code(code), .half(half), .comp_en(comp_en), .sdo(sdo), .done(done));

  assign outputs = {code, half, comp_en, sdo, done};

  always #(PERIOD / 2.0) if (clock_running) clk = !clk;

  task automatic sample();
    for (int index = 0; index < 9; index++)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) unknown[index] = 1'b1;
  endtask

  // The release comes from RST_N, or from EN with RST_N already high.
  task automatic watch(input logic test_level, input bit release_by_en);
    unknown = '0;

    // INPUTS UNKNOWN
    clock_running = 1'b0;
    {clk, rst_n, test, trim, comp, en} = 'x;
    #(3 * PERIOD);
    rst_n = 1'b0;
    #(3 * PERIOD);

    // KNOWN LEVELS, STILL IN RESET
    clk = 1'b0;
    test = test_level;
    trim = 5'b10110;
    comp = 1'b0;
    en = !release_by_en;
    clock_running = 1'b1;
    #(1.3 * PERIOD);
    if (release_by_en) rst_n = 1'b1;
    #(2 * PERIOD);
    if (release_by_en) en = 1'b1;
    else               rst_n = 1'b1;

    // EVERY OUTPUT BIT, ON BOTH EDGES, FROM THE RELEASE ON
    #1;
    sample();
    repeat (2 * CYCLES) begin
      @(clk);
      comp = !comp;
      #1;
      sample();
    end
    $display("TEST %b, release by %0s: unknown output bits %b (code[4:0] half comp_en sdo done)",
             test_level, release_by_en ? "EN" : "RST_N", unknown);
    unknown_outputs += $countones(unknown);
  endtask

  initial begin
    watch(1'b0, 1'b0);
    watch(1'b1, 1'b0);
    watch(1'b0, 1'b1);
    watch(1'b1, 1'b1);
    $display("reset_unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
