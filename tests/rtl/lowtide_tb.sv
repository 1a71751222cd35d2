// Testbench for the Lowtide model and its calibration

`timescale 1ns / 1ps

module lowtide_tb;

  localparam real PERIOD = 10_000.0;
  localparam real MICROSECONDS = 1_000.0;
  localparam real RAMP = 20.0 * MICROSECONDS;
  localparam int RAMP_STEPS = 200;
  localparam real RESET_VDD = 1.55;
  localparam real RESET_DELAY = 50.0 * MICROSECONDS;
  localparam real SPEC_VDD = 1.62;
  localparam logic [4:0] MID_CODE = 5'b10000;

  // Edges from the last edge before core_ok rises (or rst_n is released)
  // to the edge that raises cal, and to the edge that raises ready. The first
  // edge after that point loads core_ok into the synchroniser, the next one
  // passes it on, four more count the high reads, and then come 16 settle
  // periods, 5 decisions of 8 and 32 reclose periods. cal rises on period 2
  // of the first decision.
  localparam int CAL_EDGES = 2 + 4 + 16 + 2;
  localparam int READY_EDGES = 2 + 4 + 16 + 5 * 8 + 32;

  // cmp is sampled on the edge that ends period 5 of a decision, four
  // periods after cal rises, and passes through two flops before it is used.
  // A change that lands on that edge is already too late.
  localparam real CMP_LIMIT = 4.0 * PERIOD;

  localparam int RANDOM_CASES = 40;
  localparam real OFFSET_SPAN = 8.0e-3;
  localparam real SETTLED_MARGIN = 0.1e-3;
  localparam real NULL_MARGIN = 0.1e-3;
  localparam int WAIT_EDGES = 400;
  localparam int HOLD_EDGES = 50;
  localparam int MAX_EDGES = 100_000;

  real vdd = 0.0;
  real temperature = 27.0;
  logic clk = 1'b0;
  logic rst_n;
  real vref;
  logic ready;
  logic cal;
  logic [4:0] trim;

  int passed = 0;
  int failed = 0;
  int seed = 7411;
  int edge_count = 0;
  int unknown_edges = 0;
  int gated_edges = 0;
  int ok_edge = -1;
  int ok_rises = 0;
  int rst_edge = -1;
  int cal_edge = -1;
  int cal_rises = 0;
  int ready_edge = -1;
  bit watching = 0;
  real spec_time = 0.0;
  real ready_time = 0.0;

  lowtide dut (
      .vdd,
      .temperature,
      .clk,
      .rst_n,
      .vref,
      .ready,
      .cal,
      .trim
  );

  always #(PERIOD / 2) clk = ~clk;

  // Count edges and watch the outputs
  // A reduction XOR is used because Icarus gets $isunknown of a
  // concatenation wrong.
  always @(posedge clk) begin
    edge_count++;
    if (watching && (^{ready, cal, trim} === 1'bx || vref != vref)) unknown_edges++;
    if (edge_count > MAX_EDGES) begin
      $display("  FAIL  time-out after %0d edges", MAX_EDGES);
      $display("%0d passed, %0d failed", passed, failed + 1);
      $finish(0);
    end
  end

  // Note the edge count at each event
  // core_ok changes late in its time step, so an edge at the same time has
  // already been counted and reads the old value, as the flops do.
  always @(posedge dut.core_ok) begin
    ok_edge = edge_count;
    ok_rises++;
  end

  always @(posedge cal) begin
    if (cal_edge < 0) cal_edge = edge_count;
    cal_rises++;
  end

  always @(posedge ready) begin
    ready_edge = edge_count;
    ready_time = $realtime;
  end

  always @(posedge dut.calibration.clock_gated) gated_edges++;

  task automatic check(input bit condition, input string name);
    if (condition) passed++;
    else begin
      failed++;
      $display("  FAIL  %s", name);
    end
  endtask

  function automatic real uniform(input real low, input real high);
    return low + (high - low) * ($random(seed) & 32'h7fff_ffff) / 2147483648.0;
  endfunction

  // Work out the model's input error and target at a code
  function automatic real input_error(input logic [4:0] code);
    real error;
    error = dut.offset + dut.OFFSET_TC * (temperature - dut.T0) + dut.OFFSET_LINE * (vdd - dut.VDD0) +
        dut.OFFSET_LINE2 * (vdd - dut.VDD0) * (vdd - dut.VDD0) - dut.WEIGHT4;
    if (code[0]) error += dut.WEIGHT0;
    if (code[1]) error += dut.WEIGHT1;
    if (code[2]) error += dut.WEIGHT2;
    if (code[3]) error += dut.WEIGHT3;
    if (code[4]) error += dut.WEIGHT4;
    return error;
  endfunction

  function automatic real target_at(input logic [4:0] code);
    real delta;
    delta = temperature - dut.T0;
    return dut.VREF_BAL + dut.TC1 * delta + dut.TC2 * delta * delta + dut.LINE * (vdd - dut.VDD0) +
        dut.LINE2 * (vdd - dut.VDD0) * (vdd - dut.VDD0) + dut.GAIN * input_error(code);
  endfunction

  // Find the code with the least input error
  function automatic logic [4:0] best_code();
    logic [4:0] best = 5'd0;
    for (int code = 1; code < 32; code++) begin
      if (absolute(input_error(code[4:0])) < absolute(input_error(best))) best = code[4:0];
    end
    return best;
  endfunction

  function automatic real absolute(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic int distance(input logic [4:0] first, input logic [4:0] second);
    return first > second ? first - second : second - first;
  endfunction

  // Switch off, set the conditions and ramp the supply
  // The ramp starts half a microsecond after a falling edge, so the release
  // of rst_n never lands on a rising edge.
  task automatic power_up(input real offset, input real celsius, input real supply, input real delay);
    rst_n = 1'b0;
    vdd = 0.0;
    repeat (2) @(negedge clk);
    dut.offset = offset;
    dut.cmp_delay = delay;
    temperature = celsius;
    ok_edge = -1;
    ok_rises = 0;
    rst_edge = -1;
    cal_edge = -1;
    cal_rises = 0;
    ready_edge = -1;
    unknown_edges = 0;
    spec_time = -1.0;
    #(MICROSECONDS / 2);
    for (int step = 1; step <= RAMP_STEPS; step++) begin
      #(RAMP / RAMP_STEPS);
      vdd = supply * step / RAMP_STEPS;
      if (vdd >= SPEC_VDD && spec_time < 0.0) spec_time = $realtime;
      if (vdd >= RESET_VDD && rst_edge < 0) begin
        rst_edge = 0;
        fork
          begin
            #(RESET_DELAY);
            rst_n = 1'b1;
            rst_edge = edge_count;
          end
        join_none
      end
    end
  endtask

  // Wait for ready within a count of edges
  task automatic wait_ready();
    int start = edge_count;
    while (ready !== 1'b1 && edge_count - start < WAIT_EDGES) @(posedge clk);
    #(MICROSECONDS);
  endtask

  // Check the code, the timing and vref of one calibration
  task automatic check_calibration(input string label);
    logic [4:0] best = best_code();
    int start = ok_edge > rst_edge ? ok_edge : rst_edge;
    real settled = target_at(trim);
    real null_vref = target_at(best) - dut.GAIN * input_error(best);
    real half_step = absolute(dut.GAIN) * dut.HALF_STEP * dut.WEIGHT0;
    bit in_range = absolute(input_error(best)) <= dut.HALF_STEP * dut.WEIGHT0;

    $display("%s: offset %7.3f mV, %4.1f C, %5.3f V, best %b, found %b, ready %0.3f ms after %0.2f V, vref %0.5f V",
             label, dut.offset * 1.0e3, temperature, vdd, best, trim, (ready_time - spec_time) / 1.0e6, SPEC_VDD,
             vref);
    check(ready === 1'b1, $sformatf("%s: ready rises within %0d edges", label, WAIT_EDGES));
    check(distance(trim, best) <= 1, $sformatf("%s: code %b within one step of the best code %b", label, trim, best));
    check(cal_edge == start + CAL_EDGES, $sformatf("%s: cal first rises on edge %0d (expected %0d)", label,
                                                   cal_edge - start, CAL_EDGES));
    check(ready_edge == start + READY_EDGES, $sformatf("%s: ready rises on edge %0d (expected %0d)", label,
                                                       ready_edge - start, READY_EDGES));
    check(absolute(vref - settled) <= SETTLED_MARGIN,
          $sformatf("%s: vref %0.5f V settled on the target %0.5f V of the code", label, vref, settled));
    if (in_range)
      check(absolute(vref - null_vref) <= half_step + NULL_MARGIN,
            $sformatf("%s: vref %0.5f V within half a step of %0.5f V", label, vref, null_vref));
    check(unknown_edges == 0, $sformatf("%s: no unknown output after reset (%0d bad edges)", label, unknown_edges));
  endtask

  // Calibrate over seeded offsets, temperatures and supplies
  task automatic random_cases();
    for (int index = 1; index <= RANDOM_CASES; index++) begin
      power_up(uniform(-OFFSET_SPAN, OFFSET_SPAN), uniform(0.0, 70.0), uniform(1.62, 1.98), dut.CMP_DELAY);
      wait_ready();
      check_calibration($sformatf("random %0d", index));
    end
  endtask

  // Hold the code and the gated clock after ready
  task automatic clock_gate_case();
    logic [4:0] code;
    logic [6:0] count;
    int gated_start;
    int changes = 0;

    power_up(-1.3e-3, 27.0, 1.8, dut.CMP_DELAY);
    wait_ready();
    check_calibration("clock gate");
    code = trim;
    count = dut.calibration.count;
    gated_start = gated_edges;
    repeat (HOLD_EDGES) begin
      @(posedge clk);
      #(MICROSECONDS);
      if (trim !== code || cal !== 1'b0 || ready !== 1'b1 || dut.calibration.count !== count) changes++;
    end
    check(changes == 0, $sformatf("clock gate: outputs and count held for %0d periods (%0d bad edges)", HOLD_EDGES,
                                  changes));
    check(gated_edges == gated_start, $sformatf("clock gate: no gated edge for %0d periods (%0d seen)", HOLD_EDGES,
                                                gated_edges - gated_start));
  endtask

  // Pulse rst_n in the third decision, with cal high
  task automatic reset_case();
    power_up(2.1e-3, 27.0, 1.8, dut.CMP_DELAY);
    wait (cal_rises == 3);
    @(posedge clk);
    #(PERIOD / 4);
    rst_n = 1'b0;
    #(MICROSECONDS);
    check(cal === 1'b0 && trim === MID_CODE && ready === 1'b0,
          $sformatf("reset: outputs at reset values (cal %b, trim %b, ready %b)", cal, trim, ready));
    #(MICROSECONDS);
    rst_n = 1'b1;
    rst_edge = edge_count;
    cal_edge = -1;
    cal_rises = 0;
    wait_ready();
    check(cal_rises == 5, $sformatf("reset: five decisions after the release (%0d)", cal_rises));
    check_calibration("reset");
  endtask

  // Drop vdd below VDD_OFF after three high reads of core_ok
  task automatic dip_case();
    power_up(-4.2e-3, 27.0, 1.8, dut.CMP_DELAY);
    wait (ok_rises == 1);
    repeat (3) @(posedge clk);
    #(2.0 * MICROSECONDS);
    vdd = 1.0;
    #(4.0 * PERIOD);
    check(dut.core_ok === 1'b0 && dut.calibration.count == dut.calibration.WAIT_START,
          $sformatf("dip: core_ok low and the wait restarted (core_ok %b, count %0d)", dut.core_ok,
                    dut.calibration.count));
    for (int step = 1; step <= 10; step++) begin
      #(MICROSECONDS);
      vdd = 1.0 + 0.08 * step;
    end
    wait_ready();
    check(ok_rises == 2, $sformatf("dip: core_ok rose twice (%0d)", ok_rises));
    check_calibration("dip");
  endtask

  // Delay cmp just short of and just past the sampling edge
  // Past the limit every decision reads the readout as it stood before cal
  // rose, which is low, so every bit is cleared and the code ends at 00000.
  task automatic late_cases();
    power_up(0.9e-3, 27.0, 1.8, CMP_LIMIT / 1.0e9 - 1.0e-6);
    wait_ready();
    check_calibration("late cmp 39 us");

    power_up(0.9e-3, 27.0, 1.8, CMP_LIMIT / 1.0e9 + 1.0e-6);
    wait_ready();
    $display("late cmp 41 us: expected code 00000, found %b, best %b", trim, best_code());
    check(trim === 5'b00000, $sformatf("late cmp 41 us: every bit cleared (code %b)", trim));
    check(ready_edge == (ok_edge > rst_edge ? ok_edge : rst_edge) + READY_EDGES,
          "late cmp 41 us: ready on time");
    check(absolute(vref - target_at(trim)) <= SETTLED_MARGIN, "late cmp 41 us: vref settled on the code");
    check(unknown_edges == 0, "late cmp 41 us: no unknown output after reset");
  endtask

  initial begin
    $display("lowtide model testbench");
    #1;
    rst_n = 1'b0;
    #1;
    watching = 1;

    random_cases();
    clock_gate_case();
    reset_case();
    dip_case();
    late_cases();

    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

endmodule
