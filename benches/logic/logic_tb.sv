// Self-checking testbench of stavra_trim around the Stavra model, with a clocked comparator.

`timescale 1ns / 1ps

module stavra_trim_tb;

  localparam real PERIOD   = 10000.0;      // ns, 100 kHz tester clock
  localparam int  PATIENCE = 40;           // clock periods allowed for a search and its shift-out

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       test = 1'b0;
  logic [4:0] trim = 5'd0;
  logic       comp = 1'b0;
  logic       en = 1'b1;
  logic [4:0] code;
  logic       half;
  logic       comp_en;
  logic       sdo;
  logic       done;

  real        vdd = 1.8;
  real        temp = 27.0;
  real        vforce = 0.6;
  real        vref;
  bit         clock_running = 1'b1;
  int         failures = 0;
  int         cases = 0;

  stavra_trim dut (.clk(clk), .rst_n(rst_n), .test(test), .trim(trim), .comp(comp), .en(en),
                   .code(code), .half(half), .comp_en(comp_en), .sdo(sdo), .done(done));

  stavra_model model (.vdd(vdd), .temp(temp), .en(en), .iload(0.0), .code(code), .half(half), .vref(vref));

  // CLOCK
  // A stopped clock holds its level.
  always #(PERIOD / 2.0) if (clock_running) clk = !clk;

  // COMPARATOR
  // Decides on the falling edge while enabled. Its SR latch is cleared while COMP_EN is low.
  always @(negedge clk or negedge comp_en)
    if (!comp_en) comp <= 1'b0;
    else          comp <= vforce > vref;

  // CHECKS
  task automatic check(input bit ok, input string what);
    cases++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0t ns: %s (code %0d, trim %0d, half %b, comp_en %b, done %b)",
               $time / 1000, what, code, trim, half, comp_en, done);
    end
  endtask

  function automatic int nearest_code(input real target);
    int  best = 0;
    real best_error = 1.0e9;
    for (int candidate = 0; candidate < 32; candidate++)
      if ($abs(model.settled(candidate, 1'b0, temp, vdd) - target) < best_error) begin
        best_error = $abs(model.settled(candidate, 1'b0, temp, vdd) - target);
        best = candidate;
      end
    return best;
  endfunction

  task automatic normal_mode_follows(input string when);
    for (int value = 0; value < 32; value++) begin
      trim = value;
      #1;
      check(code == trim && !half && !comp_en && !done, $sformatf("normal mode %s: CODE follows TRIM %0d", when, value));
    end
    trim = 5'd9;
    #1;
  endtask

  task automatic test_off_returns_to_trim(input string when);
    test = 1'b0;
    #1;
    check(code == trim && !comp_en && !half && !done, $sformatf("TEST low %s returns CODE to TRIM at once", when));
  endtask

  // Waits for DONE, checks the code and reads the five SDO bits on falling edges.
  task automatic finish_and_check(input int expected, input string label);
    logic [4:0] shifted;
    finish_and_check_done(label);
    if (done !== 1'b1) return;
    check(code == expected, $sformatf("%s: found code %0d, nearest %0d", label, code, expected));
    check(!half && !comp_en, $sformatf("%s: HALF and COMP_EN low once done", label));
    for (int bit_index = 4; bit_index >= 0; bit_index--) begin
      @(posedge clk);
      @(negedge clk);
      shifted[bit_index] = sdo;
    end
    check(shifted == code, $sformatf("%s: SDO %b against CODE %b", label, shifted, code));
  endtask

  // Waits for DONE alone, where the code found is not judged.
  task automatic finish_and_check_done(input string label);
    int waited = 0;
    while (!done && waited < PATIENCE) begin
      @(posedge clk);
      #1;
      waited++;
    end
    check(done === 1'b1, $sformatf("%s: DONE within %0d periods", label, PATIENCE));
  endtask

  // TEST rises a fraction of a period after a rising clock edge.
  task automatic start_search(input real phase);
    @(posedge clk);
    #(phase * PERIOD);
    test = 1'b1;
  endtask

  task automatic powered_down(input string when);
    check(code == trim && !comp_en && !half && !done && !sdo,
          $sformatf("EN low %s: DONE, COMP_EN and SDO low, CODE follows TRIM", when));
  endtask

  // Waits for COMP_EN after EN or TEST rises and checks that the search starts at the MSB.
  task automatic restarts_at_msb(input string label);
    int waited = 0;
    while (!comp_en && waited < PATIENCE) begin
      @(clk);
      #1;
      waited++;
    end
    check(comp_en && half && code == 5'b10000, $sformatf("%s: search restarts at code 16", label));
  endtask

  // VDD from 1.8 V down to depth and back, with 1 us edges, held for hold_ns at the bottom.
  // Returns the highest VREF at the bottom after its first microsecond.
  task automatic supply_dip(input real depth, input real hold_ns, output real highest);
    for (int point = 1; point <= 20; point++) begin
      #50;
      vdd = 1.8 + (depth - 1.8) * point / 20.0;
    end
    highest = 0.0;
    for (real waited = 0.0; waited < hold_ns; waited += 20.0) begin
      #20;
      if (waited >= 1000.0 && vref > highest) highest = vref;
    end
    for (int point = 1; point <= 20; point++) begin
      #50;
      vdd = depth + (1.8 - depth) * point / 20.0;
    end
  endtask

  task automatic search(input real target, input real phase, input string label);
    vforce = target;
    start_search(phase);
    finish_and_check(nearest_code(target), label);
    test_off_returns_to_trim(label);
    repeat (2) @(posedge clk);
  endtask

  real low_tap;
  real step;
  real phases [4] = '{0.05, 0.3, 0.55, 0.8};
  real stop_phases [2] = '{0.1, 0.6};     // clock held high, then low
  real en_targets [4] = '{0.583, 0.596, 0.609, 0.622};

  initial begin
    // NORMAL MODE, NO CLOCK, IN RESET
    clock_running = 1'b0;
    normal_mode_follows("in reset without a clock");
    rst_n = 1'b1;
    normal_mode_follows("out of reset without a clock");

    // Supply up and VREF settled before the first search
    vdd = 1.8;
    clock_running = 1'b1;
    repeat (20) @(posedge clk);
    normal_mode_follows("with the clock running");

    // EVERY TARGET
    // Targets run from two steps below code 0 to two steps above code 31 in thirds of a step,
    // set 0.37 of a third off the step so that none lies on a half tap.
    low_tap = model.settled(5'd0, 1'b0, temp, vdd);
    step = model.settled(5'd31, 1'b0, temp, vdd) - model.settled(5'd30, 1'b0, temp, vdd);
    for (int third = -6; third <= 99; third++)
      search(low_tap + (third + 0.37) * step / 3.0, 0.25, $sformatf("target %0d thirds", third));

    // TEST RISING AT FOUR PHASES OF CLK
    foreach (phases[index])
      search(0.6, phases[index], $sformatf("TEST at %.2f of a period", phases[index]));

    // RESET IN THE MIDDLE OF A SEARCH
    vforce = 0.6;
    start_search(0.4);
    repeat (5) @(posedge clk);
    #(0.3 * PERIOD);
    rst_n = 1'b0;
    #1;
    check(code == trim && !comp_en && !half && !done, "reset in a search returns CODE to TRIM at once");
    repeat (2) @(posedge clk);
    #(0.7 * PERIOD);
    rst_n = 1'b1;
    finish_and_check(nearest_code(0.6), "search after a reset with TEST held high");
    test_off_returns_to_trim("after the reset case");
    repeat (2) @(posedge clk);

    // TEST DROPPED IN THE MIDDLE OF A SEARCH AND RAISED AGAIN
    vforce = 0.57;
    start_search(0.1);
    repeat (6) @(posedge clk);
    #(0.6 * PERIOD);
    test_off_returns_to_trim("in the middle of a search");
    #(1.5 * PERIOD);
    test = 1'b1;
    finish_and_check(nearest_code(0.57), "search after TEST was dropped and raised again");
    test_off_returns_to_trim("after the TEST drop case");
    repeat (2) @(posedge clk);

    // TEST DROPPED BETWEEN TWO CLOCK EDGES
    // No edge samples the short low, yet the logic must restart: once after a finished
    // search, where DONE must not come back with the old code, and once in a search.
    for (int round = 0; round < 2; round++) begin
      string where;
      where = round ? "in a search" : "after DONE";
      vforce = round ? 0.588 : 0.614;
      start_search(0.25);
      if (round) repeat (5) @(posedge clk);
      else       while (!done) @(posedge clk);
      #(0.3 * PERIOD);
      test_off_returns_to_trim({"for 0.4 of a period ", where});
      #(0.4 * PERIOD);
      test = 1'b1;
      #1;
      check(!done && !comp_en, {"TEST back after 0.4 of a period ", where, ": DONE and COMP_EN stay low"});
      restarts_at_msb({"TEST back after 0.4 of a period ", where});
      finish_and_check(nearest_code(vforce), {"search after a short TEST low ", where});
      test_off_returns_to_trim("after the short TEST low case");
      repeat (2) @(posedge clk);
    end

    // CLOCK STOPPED AND RESTARTED, HIGH AND LOW
    foreach (stop_phases[index]) begin
      vforce = 0.62;
      start_search(0.2);
      repeat (3 + index) @(posedge clk);
      #(stop_phases[index] * PERIOD);
      clock_running = 1'b0;
      #(30 * PERIOD);
      clock_running = 1'b1;
      finish_and_check(nearest_code(0.62), $sformatf("search with the clock stopped %s", index ? "low" : "high"));
      test_off_returns_to_trim("after the clock stop case");
      repeat (2) @(posedge clk);
    end

    // EN DROPPED IN A SEARCH AT FOUR PHASES OF CLK AND RAISED AGAIN
    // Each drop falls on a later trial, and EN rises again at another phase.
    foreach (phases[index]) begin
      vforce = en_targets[index];
      start_search(0.25);
      repeat (4 + 2 * index) @(posedge clk);
      #(phases[index] * PERIOD);
      check(comp_en === 1'b1, $sformatf("EN drop at %.2f: search running", phases[index]));
      en = 1'b0;
      #1;
      powered_down($sformatf("at %.2f of a period in a search, at once", phases[index]));
      repeat (6) begin
        @(clk);
        trim = trim + 5'd7;
        #1;
        powered_down($sformatf("after a drop at %.2f, clock running", phases[index]));
      end
      @(posedge clk);
      #(phases[(index + 2) % 4] * PERIOD);
      en = 1'b1;
      restarts_at_msb($sformatf("EN raised after a drop at %.2f", phases[index]));
      finish_and_check(nearest_code(vforce), $sformatf("search after EN dropped at %.2f", phases[index]));
      test_off_returns_to_trim("after the EN drop case");
      trim = 5'd9;
      repeat (2) @(posedge clk);
    end

    // EN LOW WITH TEST HIGH, THEN EN RISING AT FOUR PHASES
    // TEST rises while EN is low. Every edge is watched while TRIM steps through all
    // 32 codes.
    foreach (phases[index]) begin
      vforce = en_targets[3 - index];
      @(posedge clk);
      #(0.45 * PERIOD);
      en = 1'b0;
      #(0.2 * PERIOD);
      test = 1'b1;
      for (int value = 0; value < 32; value++) begin
        @(clk);
        trim = value;
        #1;
        powered_down($sformatf("with TEST high, TRIM %0d", value));
      end
      @(posedge clk);
      #(phases[index] * PERIOD);
      en = 1'b1;
      #1;
      powered_down("with TEST high, just after EN rises");
      restarts_at_msb($sformatf("EN rising at %.2f with TEST high", phases[index]));
      finish_and_check(nearest_code(vforce), $sformatf("search after EN rose at %.2f", phases[index]));
      test_off_returns_to_trim("after the EN rise case");
      trim = 5'd9;
      repeat (2) @(posedge clk);
    end

    // BROWN-OUT IN A SEARCH
    // A dip to 1.0 V, below VDD_STOP, in the third trial: the model holds VREF low and
    // restarts it. The logic has no supply of its own here and runs on, so the trials made
    // while VREF was low spoil that search: its code is printed, not judged. VREF must come
    // back, and the next search must find the nearest code. A dip to just above VDD_STOP
    // passes through the supply term, and the search around it must find the nearest code.
    begin
      real highest;
      vforce = model.settled(5'd13, 1'b0, temp, vdd);
      start_search(0.25);
      repeat (3) @(posedge clk);
      #(0.2 * PERIOD);
      supply_dip(1.0, 10000.0, highest);
      check(highest < 0.03, $sformatf("dip to 1.0 V in a search: VREF %.4f V at the bottom, under 30 mV", highest));
      finish_and_check_done("search through a dip to 1.0 V");
      $display("brownout_search_code = %0d", code);
      test_off_returns_to_trim("after the dip to 1.0 V");
      #50000;
      check($abs(vref - model.settled(trim, 1'b0, temp, vdd)) < 0.006,
            $sformatf("50 us after the dip to 1.0 V: VREF %.4f V within 1 %%", vref));
      search(vforce, 0.25, "search after the dip to 1.0 V");

      vforce = model.settled(5'd19, 1'b0, temp, vdd);
      start_search(0.25);
      repeat (3) @(posedge clk);
      #(0.2 * PERIOD);
      supply_dip(model.VDD_STOP + 0.02, 10000.0, highest);
      check(highest > 0.5, $sformatf("dip to %.3f V in a search: VREF %.4f V held up", model.VDD_STOP + 0.02, highest));
      finish_and_check(nearest_code(vforce), "search through a dip to 20 mV above VDD_STOP");
      test_off_returns_to_trim("after the shallow dip");
      repeat (2) @(posedge clk);
    end

    // EN TOGGLED IN NORMAL MODE
    // Steps of an eighth of a period. EN toggles every third step and TRIM moves every
    // second, so both meet the clock at every phase. The clock then stops for a second round.
    for (int round = 0; round < 2; round++) begin
      for (int step = 0; step < 64; step++) begin
        #(PERIOD / 8.0);
        if (step % 3 == 0) en = !en;
        if (step % 2 == 0) trim = trim + 5'd11;
        #1;
        check(code == trim && !comp_en && !half && !done,
              $sformatf("normal mode, EN %b, clock %s: CODE follows TRIM %0d", en, round ? "stopped" : "running", trim));
      end
      en = 1'b1;
      clock_running = 1'b0;
    end
    clock_running = 1'b1;
    repeat (2) @(posedge clk);

    $display("bench_cases = %0d", cases);
    $display("bench_failures = %0d", failures);
    $finish;
  end

endmodule
