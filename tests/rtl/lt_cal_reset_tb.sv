// Reset test for lt_cal

`timescale 1ns / 1ps

module lt_cal_reset_tb;

  localparam int PERIOD = 10_000;
  localparam logic [4:0] MID_CODE = 5'b10000;

  logic clk = 1'b0;
  logic rst_n;
  logic core_ok;
  logic cmp;
  logic cal;
  logic [4:0] trim;
  logic ready;

  int passed = 0;
  int failed = 0;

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

  // Count one check, and print the outputs when it fails
  task automatic check(input bit condition, input string name);
    if (condition) begin
      passed++;
      $display("  pass  %s", name);
    end else begin
      failed++;
      $display("  FAIL  %s (cal %b, trim %b, ready %b)", name, cal, trim, ready);
    end
  endtask

  // Check that every output is known and at its reset value
  // A reduction XOR is used because Icarus gets $isunknown of a
  // concatenation wrong.
  task automatic check_reset(input string name);
    check(^{cal, trim, ready} !== 1'bx && cal === 1'b0 && trim === MID_CODE && ready === 1'b0, name);
  endtask

  task automatic check_known(input string name);
    check(^{cal, trim, ready} !== 1'bx, name);
  endtask

  initial begin
    $display("lt_cal reset test");

    // Assert reset with the analog inputs unknown
    core_ok = 1'bx;
    cmp = 1'bx;
    #100;
    rst_n = 1'b0;
    #1;
    check_reset("outputs known right after reset at power-up");
    for (int i = 1; i <= 4; i++) begin
      @(posedge clk);
      #1;
      check_reset($sformatf("outputs known on clock edge %0d in reset", i));
    end

    // Float the analog inputs
    core_ok = 1'bz;
    cmp = 1'bz;
    @(posedge clk);
    #1;
    check_reset("outputs known in reset with floating inputs");

    // Release and run into the decisions
    @(negedge clk);
    rst_n = 1'b1;
    core_ok = 1'b1;
    cmp = 1'b1;
    repeat (40) @(posedge clk);
    #1;
    check_known("outputs known during the decisions");

    // Assert reset while the clock is high
    #(PERIOD / 4);
    rst_n = 1'b0;
    #1;
    check_reset("outputs known right after reset with the clock high");

    // Run to ready, then assert reset while the clock is low
    @(negedge clk);
    rst_n = 1'b1;
    repeat (120) @(posedge clk);
    #1;
    check(ready === 1'b1, "ready reached before the second reset");
    @(negedge clk);
    #(PERIOD / 4);
    core_ok = 1'bx;
    cmp = 1'bx;
    rst_n = 1'b0;
    #1;
    check_reset("outputs known right after reset with the clock gated");
    repeat (2) @(posedge clk);
    #1;
    check_reset("outputs known two edges later");

    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

endmodule
