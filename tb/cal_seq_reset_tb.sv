// Sequencer reset test
`timescale 1ns/1ps

module cal_seq_reset_tb;
  localparam int Period     = 100;
  localparam int Quarter    = Period / 4;
  localparam int Width      = 18;
  localparam int HoldCycles = 4;
  localparam int RunCycles  = 100;

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic dec = 1'bx;
  wire [Width-1:0] out_bus;
  logic [Width-1:0] unknown = '0;
  logic decision = 1'b0;

  cal_seq dut (.in_bus({dec, rst_n, clk}), .out_bus(out_bus));

  // Decide at every strobe, and alternate the decisions
  // The comparator's latch powers up undefined, so dec stays unknown until the first strobe.
  always @(posedge out_bus[10]) begin
    #5 dec = decision;
    decision = !decision;
  end

  // Count the output bits that are X or Z
  function automatic int count_unknown(logic [Width-1:0] bus);
    int count = 0;
    for (int bit_index = 0; bit_index < Width; bit_index++) count += $isunknown(bus[bit_index]) ? 1 : 0;
    return count;
  endfunction

  // Note every output bit that is X or Z
  task automatic sample(string when);
    logic [Width-1:0] bad;
    for (int bit_index = 0; bit_index < Width; bit_index++) bad[bit_index] = $isunknown(out_bus[bit_index]);
    if (bad != '0) $display("  %0d output bits unknown %s, at %0d ns: %b", count_unknown(out_bus), when, $time,
                            out_bus);
    unknown = unknown | bad;
  endtask

  // Drive one clock cycle and sample both halves
  task automatic tick(string when);
    clk = 1'b1;
    #(Quarter) sample(when);
    #(Quarter) clk = 1'b0;
    #(Quarter) sample(when);
    #(Quarter);
  endtask

  initial begin
    // Power up with every register unknown
    #(Quarter);
    $display("power-up: %0d of %0d output bits unknown before reset", count_unknown(out_bus), Width);
    if (count_unknown(out_bus) != Width) $fatal(1, "outputs known before reset, so the test shows nothing");

    // Assert reset with the clock stopped
    rst_n = 1'b0;
    #1 sample("with reset asserted and the clock stopped");
    $display("reset asserted: %0d output bits unknown", count_unknown(out_bus));

    // Hold reset with the clock running
    #(Quarter);
    repeat (HoldCycles) tick("in reset");
    $display("%0d cycles in reset: %0d output bits seen unknown so far", HoldCycles, $countones(unknown));

    // Release reset in the middle of a low phase
    clk = 1'b1;
    #(Quarter) sample("in reset");
    #(Quarter) clk = 1'b0;
    #(Quarter) rst_n = 1'b1;
    #(Quarter);
    repeat (RunCycles) tick("after reset release");
    $display("%0d cycles after release, DONE %b, CODE %0d: %0d output bits seen unknown", RunCycles, out_bus[16],
             out_bus[15:11], $countones(unknown));

    $display("unknown_outputs = %0d", $countones(unknown));
    $finish(0);
  end
endmodule
