`timescale 1ns / 1ps

module reset_test;

  localparam realtime HALF_PERIOD = 10.417;  // 48 MHz
  localparam realtime DECISION = 6.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       decision = 1'b0;
  logic       calibrate = 1'b0;
  logic [3:0] trim = 4'd5;
  logic       sample;
  logic       comp_en;
  logic [9:0] sub;
  logic [5:0] err;
  logic [3:0] trim_code;
  logic [9:0] dout;
  logic       dvalid;
  logic       fallback;

  // The third conversion after each release calibrates, so with calibrate high
  // every reset of the fourth lands in the arithmetic that follows it.
  whinchat_ctrl #(.PERIOD(4), .ACQUIRE_SHIFT(11), .TRACK_SHIFT(13), .ACQUIRE_CALIBRATIONS(64),
                  .ACQUIRE_INTERVAL(16), .TRACK_INTERVAL(32), .WINDOW(8)) control (.*);

  always #HALF_PERIOD clk = ~clk;

  // INPUT AND COMPARATOR
  // The level moves by slope codes at every hold: a small slope keeps the conversions predicted, a large one
  // saturates the error search, and the wrap at 1024 is a step that clears the history.
  integer level = 300;
  integer slope = 7;

  always @(negedge sample) level = (level + slope) % 1024;

  function automatic integer error_sum(input logic [5:0] code);
    return 16 * code[5] + 8 * code[4] + 8 * code[3] + 4 * code[2] + 2 * code[1] + code[0];
  endfunction

  always @(negedge clk)
    if (comp_en === 1'b1) begin
      #DECISION;
      decision = (level >= sub + error_sum(err));
    end

  // CHECKS
  integer checks = 0;
  integer unknown_outputs = 0;
  integer reset_failures = 0;
  integer results = 0;
  logic   armed = 1'b0;

  task automatic check(input string moment);
    logic [7:0] unknown;
    unknown = {$isunknown(sample), $isunknown(comp_en), $isunknown(sub), $isunknown(err),
               $isunknown(trim_code), $isunknown(dout), $isunknown(dvalid), $isunknown(fallback)};
    checks += 1;
    unknown_outputs += $countones(unknown);
    if (unknown != 0)
      $display("%t: unknown output after %s: sample %b comp_en %b sub %b err %b trim_code %b dout %b dvalid %b fallback %b",
               $realtime, moment, sample, comp_en, sub, err, trim_code, dout, dvalid, fallback);
    if (rst_n === 1'b0 && {sample, comp_en, sub, err, trim_code, dout, dvalid, fallback} !== '0) begin
      reset_failures += 1;
      $display("%t: outputs off their reset values after %s", $realtime, moment);
    end
  endtask

  // Checks wait a moment after each edge so that the registers have settled. They start at the first reset,
  // because every register is unknown before it.
  always @(clk)
    if (armed) begin
      #0.5;
      check("a clock edge");
      if (clk && dvalid === 1'b1)
        results += 1;
    end

  always @(rst_n) begin
    armed = 1'b1;
    #0.05;
    check(rst_n ? "reset release" : "reset assertion");
  end

  // RESET SEQUENCE
  // Each pulse runs three conversions from the last release, then pulls rst_n low in the given cycle of the
  // fourth, at a delay after its rising edge and for a width in ns. A width under 10.4 ns holds no clock edge.
  task automatic pulse(input integer cycle, input realtime delay, input realtime width, input integer new_slope);
    slope = new_slope;
    results = 0;
    repeat (3 * 24 + cycle + 1) @(posedge clk);
    if (results != (cycle == 23 ? 4 : 3)) begin
      reset_failures += 1;
      $display("%t: %0d results after a release", $realtime, results);
    end
    #delay rst_n = 1'b0;
    #width rst_n = 1'b1;
  endtask

  task automatic run_pulses;
    pulse(8, 3.0, 25.0, 7);       // error search, across a rising edge
    pulse(15, 12.0, 4.0, 181);    // full search, within the low phase
    pulse(22, 2.0, 7.0, 7);       // result, while dvalid is high
    pulse(5, 9.0, 3.0, 7);        // preset, across the falling edge that releases the DAC
    pulse(2, 1.0, 0.2, 181);      // track, a glitch
    pulse(11, 10.3, 0.3, 7);      // last error decision, a glitch across the falling edge
    pulse(23, 5.0, 60.0, 181);    // spare cycle, about three cycles
    pulse(0, 1.0, 15.0, 7);       // first track cycle, across the falling edge
    pulse(19, 4.0, 2.0, 7);       // the trim decision after a calibration
    pulse(20, 6.0, 20.0, 7);      // the decided trim's move, across a rising edge

    slope = 7;
    results = 0;
    repeat (3 * 24 + 1) @(posedge clk);
    if (results != 3) begin
      reset_failures += 1;
      $display("%t: %0d results in the three conversions after the last release", $realtime, results);
    end
  endtask

  initial begin
    #2.0 rst_n = 1'b0;
    #30.0 rst_n = 1'b1;
    run_pulses;

    // CALIBRATION
    // The pins change in the low phase, away from the rising edge that takes them.
    @(negedge clk);
    #3.0;
    calibrate = 1'b1;
    trim = 4'd11;
    run_pulses;

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("reset_failures = %0d", reset_failures);
    $finish;
  end

endmodule
