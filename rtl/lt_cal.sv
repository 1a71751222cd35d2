// Lowtide calibration logic

module lt_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       core_ok,
    input  logic       cmp,
    output logic       cal,
    output logic [4:0] trim,
    output logic       ready
);

  // Sequence counter values
  // The counter restarts at WAIT_START whenever core_ok reads low, so four
  // high reads in a row carry it to SETTLE_START. Decisions start on a
  // multiple of eight to take the bit under test from the upper count bits.
  localparam logic [6:0] WAIT_START = 7'd4;
  localparam logic [6:0] SETTLE_START = 7'd8;
  localparam logic [6:0] DECIDE_START = 7'd24;
  localparam logic [6:0] RECLOSE_START = 7'd64;
  localparam logic [6:0] READY_START = 7'd96;
  localparam logic [4:0] MID_CODE = 5'b10000;
  localparam logic [2:0] COMPARE_START = 3'd2;
  localparam logic [2:0] COMPARE_END = 3'd6;

  logic [6:0] count;
  logic [1:0] core_ok_sync;
  logic [1:0] cmp_sync;
  logic [6:0] count_next;
  logic       deciding;
  logic       decision_end;
  logic [4:0] trial_bit;
  logic       clock_enable;
  logic       clock_gated;

  // Gate the clock after ready
  always_latch begin
    if (!clk) clock_enable = !ready;
  end

  assign clock_gated = clk & clock_enable;

  // Synchronise analog inputs
  always_ff @(posedge clock_gated or negedge rst_n) begin
    if (!rst_n) begin
      core_ok_sync <= '0;
      cmp_sync <= '0;
    end else begin
      core_ok_sync <= {core_ok_sync[0], core_ok};
      cmp_sync <= {cmp_sync[0], cmp};
    end
  end

  // Decode the bit under test
  assign deciding = count >= DECIDE_START && count < RECLOSE_START;
  assign decision_end = deciding && count[2:0] == 3'd7;
  assign trial_bit = 5'b10000 >> (count[5:3] - 3'd3);

  // Count through the sequence
  assign count_next = count + 7'd1;

  always_ff @(posedge clock_gated or negedge rst_n) begin
    if (!rst_n) count <= WAIT_START;
    else if (count < SETTLE_START && !core_ok_sync[1]) count <= WAIT_START;
    else count <= count_next;
  end

  // Drive the loop state and ready
  // cal is high for periods 2 to 5 of each decision and low for the rest. The loop then
  // stays closed for four periods between comparisons, which brings the open-loop first
  // stage back to its trip point. Otherwise it keeps integrating the last decision's
  // imbalance and the next decision can go the wrong way.
  always_ff @(posedge clock_gated or negedge rst_n) begin
    if (!rst_n) begin
      cal <= 1'b0;
      ready <= 1'b0;
    end else begin
      cal <= count_next >= DECIDE_START && count_next < RECLOSE_START &&
             count_next[2:0] >= COMPARE_START && count_next[2:0] < COMPARE_END;
      if (count == READY_START - 7'd1) ready <= 1'b1;
    end
  end

  // Keep or clear the bit under test, then try the next one
  // The synchroniser delays cmp by two edges, so each decision uses cmp as it
  // stood at the end of period 5, the last period with cal high.
  always_ff @(posedge clock_gated or negedge rst_n) begin
    if (!rst_n) trim <= MID_CODE;
    else if (decision_end)
      trim <= (cmp_sync[1] ? trim : trim & ~trial_bit) | (trial_bit >> 1);
  end

endmodule
