// Lowtide calibration logic for d_cosim

module lt_cal_cosim (
    input  logic [3:0] din,
    output logic [6:0] dout
);

  logic       cal;
  logic [4:0] trim;
  logic       ready;

  // din = {clk, rst_n, core_ok, cmp}, dout = {ready, cal, trim[4:0]}
  lt_cal calibration (
      .clk(din[3]),
      .rst_n(din[2]),
      .core_ok(din[1]),
      .cmp(din[0]),
      .cal,
      .trim,
      .ready
  );

  // Show the reset values while rst_n is low
  // Flops start at zero in the Verilator model, and an rst_n that starts low
  // gives no reset edge, so until the first clock edge lt_cal would drive
  // code 00000.
  // Outside that interval this matches the asynchronous reset exactly.
  assign dout = din[2] ? {ready, cal, trim} : 7'b0010000;

endmodule
