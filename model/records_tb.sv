// Long records of the Lowtide model

`timescale 1ns / 1ps

module records_tb;

  localparam real PERIOD = 10_000.0;
  localparam real MICROSECONDS = 1_000.0;
  localparam real TIME_STEP = 1.0e-6;
  localparam real RAMP = 20.0 * MICROSECONDS;
  localparam int RAMP_STEPS = 200;
  localparam real RESET_VDD = 1.55;
  localparam real RESET_DELAY = 50.0 * MICROSECONDS;
  localparam int SETTLE_TAUS = 20;
  localparam int WAIT_EDGES = 400;
  localparam real TC_LIMIT = 60.0;  // the specification's calibrated TC, ppm/C
  localparam real T_LOW = 0.0;
  localparam real T_HIGH = 70.0;
  localparam real T_STEP = 5.0;

  real vdd = 0.0;
  real temperature = 27.0;
  logic clk = 1'b0;
  logic rst_n;
  real vref;
  logic ready;
  logic cal;
  logic [4:0] trim;

  string record = "";
  string out_name = "";
  int out_file;
  int points = 0;
  int misses = 0;
  logic [4:0] forced_code = 5'b10000;
  real reading;

  lowtide #(
`ifdef MODEL_PARAMS
`include `MODEL_PARAMS
`endif
      .TIME_STEP(TIME_STEP)
  ) dut (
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

  function automatic real absolute(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // Write one line to the results and the log
  task automatic report(input string text);
    $display("%s", text);
    $fdisplay(out_file, "%s", text);
  endtask

  task automatic miss(input string text);
    misses++;
    report($sformatf("MISS  %s", text));
  endtask

  // Run the core at T0 and VDD0 with the logic in reset
  task automatic start_core();
    rst_n = 1'b0;
    temperature = dut.T0;
    vdd = dut.VDD0;
    force dut.calibration.trim = forced_code;
    #(dut.T_START * 1.0e9 + SETTLE_TAUS * dut.TAU * 1.0e9);
    if (dut.core_ok !== 1'b1) miss("the core did not start at VDD0");
  endtask

  // Force a code and read the settled vref
  // Icarus wrote every reading into the first element when an array element
  // was passed as an output argument, so the reading goes through a module
  // variable.
  task automatic read_code(input logic [4:0] code);
    forced_code = code;
    #(SETTLE_TAUS * dut.TAU * 1.0e9);
    reading = vref;
  endtask

  // Step through every code
  task automatic linearity();
    real values[32];
    real lsb;
    real dnl;
    real inl;
    real worst_dnl = 0.0;
    real worst_inl = 0.0;

    start_core();
    for (int code = 0; code < 32; code++) begin
      read_code(code[4:0]);
      values[code] = reading;
    end
    lsb = (values[31] - values[0]) / 31.0;
    report("code   vref V     step mV   DNL LSB   INL LSB");
    for (int code = 0; code < 32; code++) begin
      dnl = code == 0 ? 0.0 : (values[code] - values[code-1]) / lsb - 1.0;
      inl = (values[code] - values[0]) / lsb - code;
      report($sformatf("%b  %9.6f  %8.4f  %8.4f  %8.4f", code[4:0], values[code],
                       code == 0 ? 0.0 : (values[code] - values[code-1]) * 1.0e3, dnl, inl));
      if (code > 0 && dnl <= -1.0) miss($sformatf("code %b does not move vref the way of the others", code[4:0]));
      if (absolute(dnl) > worst_dnl) worst_dnl = absolute(dnl);
      if (absolute(inl) > worst_inl) worst_inl = absolute(inl);
      points++;
    end
    report($sformatf("LSB %0.4f mV, span %0.3f mV, worst DNL %0.4f LSB, worst INL %0.4f LSB", lsb * 1.0e3,
                     (values[31] - values[0]) * 1.0e3, worst_dnl, worst_inl));
  endtask

  // Sweep the temperature at every code
  task automatic tempco();
    real value;
    real nominal;
    real low;
    real high;
    real at_low;
    real at_high;
    real coefficient;
    real worst = 0.0;
    logic [4:0] worst_code = 5'd0;

    start_core();
    report("code   vref 0 C   vref 27 C  vref 70 C  TC ppm/C");
    for (int code = 0; code < 32; code++) begin
      temperature = dut.T0;
      read_code(code[4:0]);
      nominal = reading;
      low = nominal;
      high = nominal;
      for (real celsius = T_LOW; celsius <= T_HIGH + 1.0e-9; celsius += T_STEP) begin
        temperature = celsius;
        read_code(code[4:0]);
        value = reading;
        if (value < low) low = value;
        if (value > high) high = value;
        if (celsius == T_LOW) at_low = value;
        if (celsius == T_HIGH) at_high = value;
      end
      coefficient = (high - low) / (nominal * (T_HIGH - T_LOW)) * 1.0e6;
      report($sformatf("%b  %9.6f  %9.6f  %9.6f  %7.2f", code[4:0], at_low, nominal, at_high, coefficient));
      if (coefficient > TC_LIMIT) miss($sformatf("code %b at %0.2f ppm/C", code[4:0], coefficient));
      if (coefficient > worst) begin
        worst = coefficient;
        worst_code = code[4:0];
      end
      points++;
    end
    report($sformatf("worst box TC %0.2f ppm/C at code %b over %0.0f to %0.0f C in %0.0f C steps", worst, worst_code,
                     T_LOW, T_HIGH, T_STEP));
  endtask

  // Work out the input error and the best code at T0
  function automatic real input_error(input logic [4:0] code);
    real error;
    error = dut.offset - dut.WEIGHT4;
    if (code[0]) error += dut.WEIGHT0;
    if (code[1]) error += dut.WEIGHT1;
    if (code[2]) error += dut.WEIGHT2;
    if (code[3]) error += dut.WEIGHT3;
    if (code[4]) error += dut.WEIGHT4;
    return error;
  endfunction

  function automatic logic [4:0] best_code();
    logic [4:0] best = 5'd0;
    for (int code = 1; code < 32; code++)
      if (absolute(input_error(code[4:0])) < absolute(input_error(best))) best = code[4:0];
    return best;
  endfunction

  // Power up once and calibrate
  task automatic calibrate(output real raw, output real calibrated);
    int edges = 0;
    bit released = 0;
    bit opened = 0;

    rst_n = 1'b0;
    vdd = 0.0;
    repeat (2) @(negedge clk);
    #(MICROSECONDS / 2);
    for (int step = 1; step <= RAMP_STEPS; step++) begin
      #(RAMP / RAMP_STEPS);
      vdd = dut.VDD0 * step / RAMP_STEPS;
      if (vdd >= RESET_VDD && !released) begin
        released = 1;
        fork
          begin
            #(RESET_DELAY);
            rst_n = 1'b1;
          end
        join_none
      end
    end
    raw = 0.0;
    while (ready !== 1'b1 && edges < WAIT_EDGES) begin
      @(posedge clk);
      if (cal === 1'b1 && !opened) begin
        opened = 1;
        raw = vref;
      end
      edges++;
    end
    calibrated = vref;
  endtask

  // Calibrate over seeded offsets
  task automatic offsets();
    int samples = 1000;
    int seed = 1;
    int draw_seed;
    int mean_uv = 0;
    int sigma_uv = 1333;
    real raw;
    real calibrated;
    real balanced;
    real residual;
    real worst = 0.0;
    real worst_offset = 0.0;
    real sum = 0.0;
    real square = 0.0;
    real raw_sum = 0.0;
    real raw_square = 0.0;
    real mean;
    real sigma;
    real raw_mean;
    real raw_sigma;
    int off_best = 0;
    int clamped = 0;
    logic [4:0] best;

    void'($value$plusargs("samples=%d", samples));
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("mean_uv=%d", mean_uv));
    void'($value$plusargs("sigma_uv=%d", sigma_uv));
    draw_seed = seed;
    temperature = dut.T0;
    balanced = dut.VREF_BAL;
    report($sformatf("%0d offsets, mean %0d uV, sigma %0d uV, seed %0d, at %0.1f C and %0.2f V", samples, mean_uv,
                     sigma_uv, seed, dut.T0, dut.VDD0));
    $fdisplay(out_file, "sample  offset mV  best   code   raw V      vref V     residual mV");
    for (int sample = 1; sample <= samples; sample++) begin
      dut.offset = $dist_normal(draw_seed, mean_uv, sigma_uv) * 1.0e-6;
      best = best_code();
      calibrate(raw, calibrated);
      residual = calibrated - balanced;
      $fdisplay(out_file, "%6d  %9.4f  %b  %b  %9.6f  %9.6f  %9.4f", sample, dut.offset * 1.0e3, best, trim, raw,
                calibrated, residual * 1.0e3);
      if (ready !== 1'b1) miss($sformatf("sample %0d: ready did not rise", sample));
      else if (trim > best + 1 || trim + 1 < best)
        miss($sformatf("sample %0d: code %b, best %b", sample, trim, best));
      if (trim != best) off_best++;
      if (best == 5'b00000 || best == 5'b11111) clamped++;
      if (absolute(residual) > absolute(worst)) begin
        worst = residual;
        worst_offset = dut.offset;
      end
      sum += calibrated;
      square += calibrated * calibrated;
      raw_sum += raw;
      raw_square += raw * raw;
      points++;
      if (sample % 100 == 0) $display("  %0d samples done", sample);
    end
    mean = sum / samples;
    sigma = $sqrt(square / samples - mean * mean > 0.0 ? square / samples - mean * mean : 0.0);
    raw_mean = raw_sum / samples;
    raw_sigma = $sqrt(raw_square / samples - raw_mean * raw_mean > 0.0 ? raw_square / samples - raw_mean * raw_mean : 0.0);
    report("figure                          before      after");
    report($sformatf("mean vref V                     %9.6f   %9.6f", raw_mean, mean));
    report($sformatf("sigma mV                        %9.4f   %9.4f", raw_sigma * 1.0e3, sigma * 1.0e3));
    report($sformatf("3 sigma spread %%                %9.4f   %9.4f", 300.0 * raw_sigma / raw_mean,
                     300.0 * sigma / mean));
    report($sformatf("worst residual %0.4f mV (%0.3f LSB at vref) at offset %0.4f mV", worst * 1.0e3,
                     worst / (dut.GAIN * dut.WEIGHT0), worst_offset * 1.0e3));
    report($sformatf("%0d samples off the best code, %0d with the best code at an end of the range", off_best,
                     clamped));
  endtask

  initial begin
    void'($value$plusargs("record=%s", record));
    void'($value$plusargs("out=%s", out_name));
    if (out_name == "") begin
      $display("error: no +out=FILE given");
      $finish(0);
    end
    out_file = $fopen(out_name, "w");
    if (out_file == 0) begin
      $display("error: cannot write %s", out_name);
      $finish(0);
    end
    $display("lowtide model record %s", record);
    #1;
    rst_n = 1'b0;

    if (record == "linearity") linearity();
    else if (record == "tempco") tempco();
    else if (record == "offsets") offsets();
    else begin
      $display("error: unknown record '%s'", record);
      $finish(0);
    end

    report($sformatf("record %s: %0d points, %0d misses", record, points, misses));
    $fclose(out_file);
    $finish(0);
  end

endmodule
