// Sequencer testbench
`timescale 1ns/1ps

module cal_seq_tb;
  localparam int Period      = 100;
  localparam int Quarter     = Period / 4;
  localparam int WaitCycles  = 25;
  localparam int BitCycles   = 10;
  localparam int SettleStart = WaitCycles + 5 * BitCycles;
  localparam int DoneCycle   = SettleStart + 10;
  localparam int HoldCycles  = 20;
  localparam int ResetCycles = 3;
  localparam int StopPeriods = 40;
  localparam int ShownLimit  = 40;
  localparam int DecisionDelay = 5;
  // The trial code must stand through its settling cycles and the auto-zero before the switches open
  localparam realtime SettleTime = 700.0;

  typedef struct packed {
    logic       err;
    logic       done;
    logic [4:0] code;
    logic       strobe;
    logic       step;
    logic       az;
    logic       ren;
    logic       byp;
    logic       half;
    logic [4:0] dac;
  } outputs_t;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic dec = 1'b0;
  logic [17:0] out_bus;
  outputs_t seen;

  cal_seq dut (.in_bus({dec, rst_n, clk}), .out_bus(out_bus));
  assign seen = out_bus;

  int target = 0;
  int cycles = 0;
  int failures = 0;
  int run_failures = 0;
  int done_cycle = -1;
  int done_code = -1;
  int done_err = -1;
  string run_name = "";
  int by_check[string];
  int reset_points[3] = '{44, 49, 68};
  logic completed = 1'b0;

  // Count one mismatch under its check
  task automatic fail(string check, string what);
    failures++;
    run_failures++;
    if (by_check.exists(check)) by_check[check]++;
    else by_check[check] = 1;
    if (failures <= ShownLimit) $display("  mismatch at %0d ns, cycle %0d of %s: %s", $time, cycles, run_name, what);
    else if (failures == ShownLimit + 1) $display("  further mismatches are counted but not shown");
  endtask

  // Model the comparator
  // The replica's step is the larger one (dec = 1) while the trial code is at or below the target, because
  // the search keeps the largest code whose R_in is still high. A decision strobed without a settled trial
  // code, an open auto-zero and a step after it comes out wrong, and counts as a mismatch.
  realtime dac_changed = 0.0;
  realtime az_opened = 0.0;
  realtime step_rose = 0.0;

  always @(seen.dac) dac_changed = $realtime;
  always @(negedge seen.az) az_opened = $realtime;
  always @(posedge seen.step) step_rose = $realtime;

  always @(posedge seen.strobe) begin
    automatic logic high = int'(seen.dac) <= target;
    automatic logic valid = seen.ren && !seen.az && seen.step && step_rose > az_opened
                            && az_opened - dac_changed >= SettleTime;
    if (!valid) fail("comparator", $sformatf("strobe without a settled code, open switches and a step (code %0d)",
                                             seen.dac));
    #(DecisionDelay) dec = valid ? high : !high;
  end

  // Step after the falling edge of a cycle
  function automatic logic stepped(int cycle);
    return cycle >= WaitCycles && cycle < SettleStart && (cycle - WaitCycles) % BitCycles >= 8;
  endfunction

  // Work out the outputs of a cycle counted from reset release, before or after its falling edge
  function automatic outputs_t expected(int cycle, logic fallen, int code);
    outputs_t want = '0;
    logic [4:0] result = 5'(code);
    want.step = fallen ? stepped(cycle) : stepped(cycle - 1);
    if (cycle >= DoneCycle) begin
      want.done = 1'b1;
      want.err  = code == 0 || code == 31;
      want.code = result;
      want.half = 1'b1;
      want.dac  = result;
    end else if (cycle >= SettleStart) begin
      want.ren  = 1'b1;
      want.byp  = 1'b1;
      want.half = 1'b1;
      want.dac  = result;
    end else if (cycle >= WaitCycles) begin
      automatic int index = 4 - (cycle - WaitCycles) / BitCycles;
      automatic int position = (cycle - WaitCycles) % BitCycles;
      want.ren    = 1'b1;
      want.az     = position <= 7;
      want.strobe = position == 9;
      want.byp    = index == 0;
      for (int bit_index = 4; bit_index > index; bit_index--) want.dac[bit_index] = result[bit_index];
      want.dac[index] = 1'b1;
    end else if (cycle >= 1) begin
      want.ren = 1'b1;
      want.az  = 1'b1;
    end
    return want;
  endfunction

  // Compare one output
  task automatic compare(string name, int got, int want, logic fallen);
    string half;
    if (fallen) half = "after";
    else half = "before";
    if (got != want) fail(name, $sformatf("%s is %0d, expected %0d (%s the falling edge)", name, got, want, half));
  endtask

  // Compare every output with the sequence
  task automatic check(logic fallen);
    outputs_t want = rst_n ? expected(cycles, fallen, target) : '0;
    compare("ERR", int'(seen.err), int'(want.err), fallen);
    compare("DONE", int'(seen.done), int'(want.done), fallen);
    compare("CODE", int'(seen.code), int'(want.code), fallen);
    compare("STROBE", int'(seen.strobe), int'(want.strobe), fallen);
    compare("STEP", int'(seen.step), int'(want.step), fallen);
    compare("AZ", int'(seen.az), int'(want.az), fallen);
    compare("REN", int'(seen.ren), int'(want.ren), fallen);
    compare("BYP", int'(seen.byp), int'(want.byp), fallen);
    compare("HALF", int'(seen.half), int'(want.half), fallen);
    compare("DAC", int'(seen.dac), int'(want.dac), fallen);
    if (rst_n && !fallen && seen.done && done_cycle < 0) begin
      done_cycle = cycles;
      done_code = int'(seen.code);
      done_err = int'(seen.err);
    end
  endtask

  // Drive the rising and the falling half of a cycle
  task automatic rise();
    clk = 1'b1;
    if (rst_n) cycles++;
    #(Quarter) check(1'b0);
    #(Quarter);
  endtask

  task automatic fall();
    clk = 1'b0;
    #(Quarter) check(1'b1);
    #(Quarter);
  endtask

  task automatic tick();
    rise();
    fall();
  endtask

  task automatic run_to(int cycle);
    while (cycles < cycle) tick();
  endtask

  // Hold the clock where it is and check that nothing moves
  task automatic stop_clock(logic fallen);
    repeat (2 * StopPeriods) #(Period / 2) check(fallen);
  endtask

  // Assert reset in the middle of a high phase, which must clear every output at once
  task automatic assert_reset();
    clk = 1'b1;
    if (rst_n) cycles++;
    #(Quarter) check(1'b0);
    rst_n = 1'b0;
    #1 check(1'b0);
    #(Quarter - 1);
    fall();
  endtask

  // Release reset in the middle of a low phase
  task automatic release_reset();
    rise();
    clk = 1'b0;
    #(Quarter) check(1'b1);
    rst_n = 1'b1;
    cycles = 0;
    #1 check(1'b1);
    #(Quarter - 1);
  endtask

  // Start a search from reset
  task automatic start(int code, string name);
    assert_reset();
    target = code;
    run_name = name;
    run_failures = 0;
    done_cycle = -1;
    done_code = -1;
    done_err = -1;
    repeat (ResetCycles) tick();
    release_reset();
  endtask

  // Run past DONE and report
  task automatic finish();
    run_to(DoneCycle + HoldCycles);
    if (done_cycle < 0) fail("DONE cycle", "DONE never rose");
    else begin
      if (done_cycle != DoneCycle)
        fail("DONE cycle", $sformatf("DONE rose at cycle %0d, expected %0d", done_cycle, DoneCycle));
      if (done_code != target)
        fail("CODE at DONE", $sformatf("CODE at DONE is %0d, expected %0d", done_code, target));
    end
    $display("%s: target %0d, code %0d and ERR %0d at DONE, DONE at cycle %0d, %0d mismatches", run_name, target,
             done_code, done_err, done_cycle, run_failures);
  endtask

  initial begin
    // Sweep every target code
    $display("sweeping the target code from 0 to 31");
    for (int code = 0; code < 32; code++) begin
      start(code, "sweep");
      finish();
    end

    // Reset in the middle of the search: on a strobe, inside a bit, with the bypass closed
    $display("asserting reset in the middle of the search");
    foreach (reset_points[point]) begin
      automatic int cycle = reset_points[point];
      start(21, $sformatf("reset at cycle %0d", cycle));
      run_to(cycle - 1);
      assert_reset();
      $display("reset asserted at cycle %0d: %0d mismatches so far", cycle, run_failures);
      target = 10;
      repeat (ResetCycles) tick();
      release_reset();
      finish();
    end

    // Stop the clock high before a step and low inside a bit
    $display("stopping the clock in the middle of the search");
    start(13, "clock stopped");
    run_to(32);
    rise();
    stop_clock(1'b0);
    $display("clock held high for %0d periods at cycle %0d: DONE %0d, %0d mismatches", StopPeriods, cycles, seen.done,
             run_failures);
    fall();
    run_to(59);
    stop_clock(1'b1);
    $display("clock held low for %0d periods at cycle %0d: DONE %0d, %0d mismatches", StopPeriods, cycles, seen.done,
             run_failures);
    finish();

    // Sum the mismatches by check
    foreach (by_check[check]) $display("mismatches of %s: %0d", check, by_check[check]);
    completed = 1'b1;
    $finish;
  end

  // Print the count last, after the simulator's own notice of $finish
  final begin
    if (completed) $display("failures = %0d", failures);
    else $display("the testbench stopped before its last run");
  end
endmodule
