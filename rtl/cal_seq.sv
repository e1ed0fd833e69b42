// Calibration sequencer

// One input vector and one output vector, because ngspice's vlnggen reorders scalar ports.
// in_bus  = {dec, rst_n, clk}
// out_bus = {err, done, code[4:0], strobe, step, az, ren, byp, half, dac[4:0]}
module cal_seq (
    input  logic [2:0]  in_bus,
    output logic [17:0] out_bus
);
  localparam int WaitCycles   = 25;
  localparam int BitCycles    = 10;
  localparam int SettleCycles = 10;
  localparam int AzEnd        = 7;   // last cycle of a bit with the auto-zero switches closed
  localparam int StepCycle    = 8;   // the test current steps at the falling edge of this cycle
  localparam int StrobeCycle  = 9;

  typedef enum logic [1:0] {Wait, Search, Settle, Done} state_t;

  logic clk, rst_n, dec;
  assign {dec, rst_n, clk} = in_bus;

  state_t     state;
  logic [4:0] count;      // wait and settle cycles, or the cycle within a bit
  logic [2:0] bit_index;  // bit under trial, 4 down to 0
  logic [4:0] trial;      // the DAC bus: trial code in the search, the result afterwards
  logic [4:0] code;
  logic       half, byp, ren, az, strobe, step, done, err;

  // Sequence the phases
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= Wait;
      count     <= '0;
      bit_index <= 3'd4;
      trial     <= '0;
      code      <= '0;
      half      <= 1'b0;
      byp       <= 1'b0;
      ren       <= 1'b0;
      az        <= 1'b0;
      strobe    <= 1'b0;
      done      <= 1'b0;
      err       <= 1'b0;
    end else begin
      unique case (state)
        Wait: begin
          ren <= 1'b1;
          az  <= 1'b1;
          if (count == 5'(WaitCycles - 1)) begin
            state            <= Search;
            count            <= '0;
            trial[bit_index] <= 1'b1;
          end else begin
            count <= count + 5'd1;
          end
        end

        Search: begin
          az     <= (count + 5'd1 <= 5'(AzEnd)) || (count == 5'(BitCycles - 1));
          strobe <= (count + 5'd1 == 5'(StrobeCycle));
          if (count == 5'(BitCycles - 1)) begin
            // Keep the bit while the replica's step is the larger one
            trial[bit_index] <= dec;
            count            <= '0;
            if (bit_index == 3'd0) begin
              state <= Settle;
              half  <= 1'b1;
              az    <= 1'b0;
            end else begin
              bit_index                 <= bit_index - 3'd1;
              trial[bit_index - 3'd1]   <= 1'b1;
              // Close the filter bypass for the last bit and the settle cycles only. Closed from reset, it
              // let the lines reach the channels before their inputs conducted, which overstressed their npns.
              if (bit_index == 3'd1) byp <= 1'b1;
            end
          end else begin
            count <= count + 5'd1;
          end
        end

        Settle: begin
          if (count == 5'(SettleCycles - 1)) begin
            state <= Done;
            done  <= 1'b1;
            byp   <= 1'b0;
            ren   <= 1'b0;
            code  <= trial;
            err   <= (trial == 5'd0) || (trial == 5'd31);
          end else begin
            count <= count + 5'd1;
          end
        end

        Done: ;

        default: state <= Done;
      endcase
    end
  end

  // Step half a cycle after the auto-zero switches open
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) step <= 1'b0;
    else        step <= (state == Search) && (count == 5'(StepCycle) || count == 5'(StrobeCycle));
  end

  assign out_bus = {err, done, code, strobe, step, az, ren, byp, half, trial};
endmodule
