// Lowtide real-number model

`timescale 1ns / 1ps

// Defaults are the fit at the typical corner (tt, 1.8 V, 27 C) made by bench/model.py.
module lowtide #(
    parameter real T0 = 27.0,
    parameter real VDD0 = 1.8,
    parameter real VREF_BAL = 1.22499,
    parameter real TC1 = 9.21e-6,
    parameter real TC2 = -7.70e-7,
    parameter real LINE = 3.87e-4,
    parameter real LINE2 = -1.46e-3,
    parameter real GAIN = 10.56,
    parameter real WEIGHT0 = 0.3627e-3,
    parameter real WEIGHT1 = 0.7152e-3,
    parameter real WEIGHT2 = 1.4178e-3,
    parameter real WEIGHT3 = 2.8117e-3,
    parameter real WEIGHT4 = 5.6342e-3,
    parameter real OFFSET = 0.0080e-3,
    parameter real OFFSET_TC = 6.06e-7,
    parameter real OFFSET_LINE = 4.54e-5,
    parameter real OFFSET_LINE2 = -1.34e-5,
    parameter real HALF_STEP = 0.5,
    parameter real CMP_DELAY = 5.0e-6,
    parameter real VDD_ON = 1.4,
    parameter real VDD_OFF = 1.2,
    parameter real T_START = 58.3e-6,
    parameter real TAU = 20.0e-6,
    parameter real TIME_STEP = 1.0e-6
) (
    input  real        vdd,
    input  real        temperature,
    input  logic       clk,
    input  logic       rst_n,
    output real        vref,
    output logic       ready,
    output logic       cal,
    output logic [4:0] trim
);

  localparam real NANOSECONDS = 1.0e9;
  localparam int START_STEPS = int'(T_START / TIME_STEP);
  localparam real SETTLE_FRACTION = 1.0 - $exp(-TIME_STEP / TAU);

  // A testbench may write these before a power-up
  real offset = OFFSET;
  real cmp_delay = CMP_DELAY;

  real delta;
  real supply;
  real dac;
  real error;
  real target;
  logic core_ok;
  logic cmp;
  logic cmp_next;
  event cmp_changed;
  logic running;
  logic armed;
  int start_count;

  lt_cal calibration (
      .clk,
      .rst_n,
      .core_ok,
      .cmp,
      .cal,
      .trim,
      .ready
  );

  // Sum the trim DAC, zero at code 10000
  assign dac = (trim[0] ? WEIGHT0 : 0.0) + (trim[1] ? WEIGHT1 : 0.0) + (trim[2] ? WEIGHT2 : 0.0) +
      (trim[3] ? WEIGHT3 : 0.0) + (trim[4] ? WEIGHT4 : 0.0) - WEIGHT4;

  // Find the input error and the closed-loop target
  assign delta = temperature - T0;
  assign supply = vdd - VDD0;
  assign error = offset + OFFSET_TC * delta + OFFSET_LINE * supply + OFFSET_LINE2 * supply * supply + dac;
  assign target = VREF_BAL + TC1 * delta + TC2 * delta * delta + LINE * supply + LINE2 * supply * supply + GAIN * error;

  // Compare while cal is high, high while the code is too low
  // Each change starts its own delayed write, so the delay is a transport
  // delay in Icarus and in Verilator alike. The write goes through an event
  // so that cmp changes after the flops have sampled it, in both simulators.
  // A zero delay is allowed, which Verilator warns of.
  task automatic compare(input logic decision, input real delay);
    /* verilator lint_off ZERODLY */
    #(delay);
    /* verilator lint_on ZERODLY */
    cmp_next = decision;
    ->cmp_changed;
  endtask

  always begin
    @(cal, error);
    fork
      compare(cal && error - HALF_STEP * WEIGHT0 < 0.0, cmp_delay * NANOSECONDS);
    join_none
  end

  initial cmp = 1'b0;
  always @(cmp_changed) cmp <= cmp_next;

  // Start and stop the core
  // The start counts steps from the first one that sees vdd at VDD_ON, so
  // core_ok rises up to one step late. It is written late in the time step
  // so that an edge of clk at the same time still sees the old value.
  initial begin
    core_ok = 1'b0;
    running = 1'b0;
    armed = 1'b0;
    start_count = 0;
    vref = 0.0;
  end

  always begin
    #(TIME_STEP * NANOSECONDS);
    if (vdd < VDD_OFF) begin
      running = 1'b0;
      armed = 1'b0;
    end else if (!running) begin
      if (vdd < VDD_ON) armed = 1'b0;
      else if (!armed) begin
        armed = 1'b1;
        start_count = 0;
      end else begin
        start_count++;
        if (start_count >= START_STEPS) running = 1'b1;
      end
    end
    core_ok <= running;

    // Settle vref, hold it while the loop is open
    if (!running) vref = 0.0;
    else if (!cal) vref = vref + (target - vref) * SETTLE_FRACTION;
  end

endmodule
