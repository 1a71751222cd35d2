// Testbench for lt_cal

`timescale 1ns / 1ps

module lt_cal_tb;

  localparam int PERIOD = 10_000;
  localparam int SAMPLE_DELAY = 1_000;
  localparam logic [4:0] MID_CODE = 5'b10000;

  // Expected edges, counted from the first edge that reads core_ok high
  localparam int SYNC_EDGES = 2;
  localparam int OK_EDGES = 4;
  localparam int SETTLE_PERIODS = 16;
  localparam int DECIDE_PERIODS = 8;
  localparam int RECLOSE_PERIODS = 32;
  localparam int COMPARE_START = 2;
  localparam int COMPARE_END = 6;
  localparam int DECIDE_EDGE = SYNC_EDGES + OK_EDGES + SETTLE_PERIODS;
  localparam int DECIDE_END_EDGE = DECIDE_EDGE + 5 * DECIDE_PERIODS;
  localparam int CAL_RISE_EDGE = DECIDE_EDGE + COMPARE_START;
  localparam int CAL_FALL_EDGE = DECIDE_EDGE + 4 * DECIDE_PERIODS + COMPARE_END;
  localparam int READY_EDGE = DECIDE_END_EDGE + RECLOSE_PERIODS;
  localparam int HOLD_PERIODS = 20;

  logic clk = 1'b0;
  logic rst_n;
  logic core_ok;
  logic cmp;
  logic cal;
  logic [4:0] trim;
  logic ready;

  logic [4:0] target = MID_CODE;
  int comparator_delay = 2_000;
  logic cmp_model = 1'b0;
  logic cmp_forced = 1'b0;
  logic cmp_force_value = 1'b0;

  int passed = 0;
  int failed = 0;
  int edge_index = 0;
  int gated_edges = 0;
  int seed = 17;

  lt_cal dut (
      .clk,
      .rst_n,
      .core_ok,
      .cmp,
      .cal,
      .trim,
      .ready
  );

  always #(PERIOD / 2) clk = ~clk;

  always @(posedge dut.clock_gated) gated_edges++;

  // Model the readout, cmp high while the code is still too low
  always @(trim, cal, target) cmp_model <= #(comparator_delay) cal && trim <= target;

  assign cmp = cmp_forced ? cmp_force_value : cmp_model;

  task automatic check(input bit condition, input string name);
    if (condition) begin
      passed++;
      $display("  pass  %s", name);
    end else begin
      failed++;
      $display("  FAIL  %s", name);
    end
  endtask

  // Flag an unknown or floating output
  // A reduction XOR is used because Icarus gets $isunknown of a
  // concatenation wrong.
  function automatic bit outputs_unknown();
    return ^{cal, trim, ready} === 1'bx;
  endfunction

  task automatic next_edge();
    @(posedge clk);
    edge_index++;
    #(SAMPLE_DELAY);
  endtask

  task automatic start_reset();
    @(negedge clk);
    rst_n = 1'b0;
    core_ok = 1'b0;
    #1;
    check(cal === 1'b0 && trim === MID_CODE && ready === 1'b0,
          $sformatf("reset values (cal %b, trim %b, ready %b)", cal, trim, ready));
    repeat (3) @(negedge clk);
  endtask

  // Run one calibration and check every step against its period count
  task automatic calibrate(input string label, input logic [4:0] code, input int low_edges,
                           input int glitch_edges, input int delay, input bit late_flip);
    int cal_rise = -1;
    int cal_fall = -1;
    int ready_rise = -1;
    int cal_changes = 0;
    int cal_wrong_edges = 0;
    bit cal_expected;
    int ready_changes = 0;
    int unknown_edges = 0;
    int idle_changes = 0;
    int hold_changes = 0;
    int gated_at_ready;
    int trim_changes[8];
    int expected_changes[8];
    int trim_change_count = 0;
    int expected_change_count = 0;
    bit changes_match;
    string changes_text = "";
    string expected_text = "";
    logic [4:0] trial[5];
    logic [4:0] expected_trial;
    logic [4:0] lower_mask;
    logic [4:0] final_code;
    logic cal_last;
    logic ready_last;
    logic [4:0] trim_last;

    $display("run: %s, target %b", label, code);
    target = code;
    comparator_delay = delay;
    cmp_forced = 1'b0;
    start_reset();
    rst_n = 1'b1;

    // Hold core_ok low, then pulse it short of four edges
    repeat (SYNC_EDGES + OK_EDGES + low_edges) begin
      next_edge();
      if (cal !== 1'b0 || trim !== MID_CODE || ready !== 1'b0) idle_changes++;
    end
    if (glitch_edges > 0) begin
      @(negedge clk);
      core_ok = 1'b1;
      repeat (glitch_edges) begin
        next_edge();
        if (cal !== 1'b0 || trim !== MID_CODE || ready !== 1'b0) idle_changes++;
      end
      @(negedge clk);
      core_ok = 1'b0;
      next_edge();
    end
    check(idle_changes == 0, $sformatf("outputs idle while core_ok is not qualified (%0d bad edges)",
                                       idle_changes));

    // Raise core_ok for good and record every output change
    @(negedge clk);
    core_ok = 1'b1;
    edge_index = 0;
    cal_last = cal;
    ready_last = ready;
    trim_last = trim;
    while (edge_index < READY_EDGE) begin
      next_edge();
      if (outputs_unknown()) unknown_edges++;
      if (cal !== cal_last) begin
        cal_changes++;
        if (cal && cal_rise < 0) cal_rise = edge_index;
        if (!cal) cal_fall = edge_index;
      end
      cal_expected = edge_index >= DECIDE_EDGE && edge_index < DECIDE_END_EDGE &&
                     (edge_index - DECIDE_EDGE) % DECIDE_PERIODS >= COMPARE_START &&
                     (edge_index - DECIDE_EDGE) % DECIDE_PERIODS < COMPARE_END;
      if (cal !== cal_expected) cal_wrong_edges++;
      if (ready !== ready_last) begin
        ready_changes++;
        ready_rise = edge_index;
      end
      if (trim !== trim_last && trim_change_count < 8) begin
        trim_changes[trim_change_count] = edge_index;
        trim_change_count++;
      end
      for (int k = 0; k < 5; k++) if (edge_index == DECIDE_EDGE + k * DECIDE_PERIODS) trial[k] = trim;

      // Invert cmp after the sampling edge of each decision
      if (late_flip && edge_index >= DECIDE_EDGE) begin
        if ((edge_index - DECIDE_EDGE) % DECIDE_PERIODS == DECIDE_PERIODS - SYNC_EDGES) begin
          cmp_force_value = !cmp_model;
          cmp_forced = 1'b1;
        end else if ((edge_index - DECIDE_EDGE) % DECIDE_PERIODS == 0) begin
          cmp_forced = 1'b0;
        end
      end

      cal_last = cal;
      ready_last = ready;
      trim_last = trim;
    end
    final_code = trim;

    // Check the sequence
    check(cal_rise == CAL_RISE_EDGE,
          $sformatf("cal first rises after 4 core_ok edges, 16 settle periods and 2 closed periods (edge %0d, expected %0d)", cal_rise,
                    CAL_RISE_EDGE));
    for (int k = 0; k < 5; k++) begin
      lower_mask = (5'b10000 >> k) - 5'd1;
      expected_trial = (code & ~lower_mask) | (5'b10000 >> k);
      check(trial[k] === expected_trial, $sformatf("trial code of decision %0d (%b, expected %b)", k, trial[k],
                                                   expected_trial));
    end
    for (int k = 1; k <= 5; k++) begin
      if (k < 5 || !code[0]) begin
        expected_changes[expected_change_count] = DECIDE_EDGE + k * DECIDE_PERIODS;
        expected_change_count++;
      end
    end
    changes_match = trim_change_count == expected_change_count;
    for (int i = 0; i < trim_change_count; i++) begin
      changes_text = {changes_text, $sformatf(" %0d", trim_changes[i])};
      if (i < expected_change_count && trim_changes[i] != expected_changes[i]) changes_match = 0;
    end
    for (int i = 0; i < expected_change_count; i++)
      expected_text = {expected_text, $sformatf(" %0d", expected_changes[i])};
    check(changes_match, $sformatf("trim changes only at decision ends (edges%s, expected%s)", changes_text,
                                   expected_text));
    check(cal_fall == CAL_FALL_EDGE && cal_changes == 10,
          $sformatf("cal falls for good in the fifth decision (edge %0d, expected %0d, %0d changes)", cal_fall,
                    CAL_FALL_EDGE, cal_changes));
    check(cal_wrong_edges == 0, $sformatf("cal high for periods 2 to 5 of each decision and low otherwise (%0d bad edges)",
                                          cal_wrong_edges));
    check(ready_rise == READY_EDGE && ready_changes == 1,
          $sformatf("ready rises after the 32-period reclose (edge %0d, expected %0d)", ready_rise, READY_EDGE));
    check(final_code === code, $sformatf("final code %b", final_code));
    check(unknown_edges == 0, $sformatf("no unknown output (%0d bad edges)", unknown_edges));

    // Toggle the inputs after ready and watch the outputs and the gated clock
    gated_at_ready = gated_edges;
    cmp_forced = 1'b1;
    repeat (HOLD_PERIODS) begin
      @(negedge clk);
      core_ok = $random(seed);
      cmp_force_value = $random(seed);
      next_edge();
      if (cal !== 1'b0 || trim !== code || ready !== 1'b1) hold_changes++;
    end
    check(hold_changes == 0, $sformatf("outputs held for %0d periods after ready (%0d bad edges)", HOLD_PERIODS,
                                       hold_changes));
    check(gated_edges == gated_at_ready, $sformatf("clock gated after ready (%0d gated edges)",
                                                   gated_edges - gated_at_ready));
  endtask

  // Reset in the middle of the decisions while the clock is high
  task automatic abort_calibration();
    int held_bad = 0;

    $display("run: reset during the decisions");
    target = 5'b01010;
    comparator_delay = 2_000;
    cmp_forced = 1'b0;
    start_reset();
    rst_n = 1'b1;
    @(negedge clk);
    core_ok = 1'b1;
    edge_index = 0;
    while (edge_index < DECIDE_EDGE + 2 * DECIDE_PERIODS + 3) next_edge();
    check(cal === 1'b1 && trim !== MID_CODE, $sformatf("calibration under way (cal %b, trim %b)", cal, trim));
    #(PERIOD / 4);
    rst_n = 1'b0;
    #1;
    check(cal === 1'b0 && trim === MID_CODE && ready === 1'b0,
          $sformatf("reset acts without a clock edge (cal %b, trim %b, ready %b)", cal, trim, ready));
    repeat (3) begin
      next_edge();
      if (cal !== 1'b0 || trim !== MID_CODE || ready !== 1'b0) held_bad++;
    end
    check(held_bad == 0, "reset values held while reset is asserted");
  endtask

  initial begin
    $display("lt_cal testbench");

    calibrate("lowest code", 5'b00000, 0, 0, 2_000, 0);
    calibrate("rerun after ready, highest code", 5'b11111, 0, 0, 2_000, 0);
    calibrate("mid code", 5'b10000, 0, 0, 2_000, 0);
    calibrate("just below mid", 5'b01111, 0, 0, 2_000, 0);
    calibrate("low code", 5'b00101, 0, 0, 2_000, 0);
    calibrate("high code", 5'b11010, 0, 0, 2_000, 0);
    calibrate("core_ok drops after 2 edges", 5'b10110, 0, 2, 2_000, 0);
    calibrate("core_ok low for 20 edges, then drops after 3", 5'b01001, 20, 3, 2_000, 0);

    // Let the comparator settle 3.5 periods after cal rises in each decision
    calibrate("slow comparator", 5'b01101, 0, 0, 35_000, 0);

    // Flip cmp for the last two periods of each decision, after it is read
    calibrate("late cmp change", 5'b10011, 0, 0, 2_000, 1);

    abort_calibration();
    calibrate("rerun after an aborted calibration", 5'b00001, 0, 0, 2_000, 0);
    calibrate("rerun, second highest code", 5'b11110, 0, 0, 2_000, 0);

    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

  // Stop a hung run
  initial begin
    #(4000 * PERIOD);
    $display("FAIL  time-out");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $finish(0);
  end

endmodule
