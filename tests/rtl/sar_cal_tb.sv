// ==============================================================================
// sar_cal_tb.sv
// Self-checking testbench of sar_cal against a model comparator
// ==============================================================================

`timescale 1ns/1ps

module sar_cal_tb;

  localparam real PERIOD = 100.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cal_en = 1'b0;
  logic       decision = 1'b0;
  logic [5:0] code;
  logic       comp_clk;
  logic       done;
  logic       sat;

  integer failures = 0;
  integer target;
  integer strobes;
  integer cycles;

  sar_cal dut (
    .clk      (clk),
    .rst_n    (rst_n),
    .cal_en   (cal_en),
    .decision (decision),
    .code     (code),
    .comp_clk (comp_clk),
    .done     (done),
    .sat      (sat)
  );

  always #(PERIOD/2) clk = ~clk;

  // model comparator
  // The offset falls as the code rises and crosses zero just above target,
  // so the search must end on target. A target of -1 keeps every bit low.
  always @(posedge comp_clk) begin
    #2 decision = ($signed({1'b0, code}) <= target);
    strobes = strobes + 1;
  end

  task automatic check(input string what, input logic ok);
    if (ok !== 1'b1) begin
      failures = failures + 1;
      $display("FAIL %0t: %s (target %0d code %b comp_clk %b done %b sat %b cycles %0d strobes %0d)",
               $realtime, what, target, code, comp_clk, done, sat, cycles, strobes);
    end
  endtask

  task automatic calibrate(input integer value);
    integer expected;
    target  = value;
    strobes = 0;
    cycles  = 0;
    expected = (value < 0) ? 0 : value;

    @(negedge clk);
    #10 cal_en = 1'b1;
    // done from an earlier search clears on the third edge
    while (!(done && cycles >= 3) && cycles < 40) begin
      @(posedge clk);
      #1 cycles = cycles + 1;
      check("outputs known during search", (^{code, comp_clk, done, sat}) !== 1'bx);
      if (cycles >= 3 && cycles < 16)
        check("done low during search", done == 1'b0);
    end

    check("done within 16 cycles", cycles == 16);
    check("six comparisons", strobes == 6);
    check("final code", code == expected[5:0]);
    check("comp_clk low at done", comp_clk == 1'b0);
    check("sat flag", sat == (expected == 0 || expected == 63));

    // result held while cal_en stays high
    repeat (5) @(posedge clk);
    #1;
    check("code held", code == expected[5:0] && done && comp_clk == 1'b0);
    check("no comparison after done", strobes == 6);

    cal_en = 1'b0;
    repeat (3) @(posedge clk);
    #1;
    check("code held after enable falls", code == expected[5:0] && done);
  endtask

  initial begin
    target  = 0;
    strobes = 0;

    $timeformat(-9, 1, " ns", 0);

    // reset
    #(3*PERIOD + 7);
    check("reset values", code == 6'b100000 && comp_clk == 1'b0 && done == 1'b0 && sat == 1'b0);
    check("reset outputs known", (^{code, comp_clk, done, sat}) !== 1'bx);
    rst_n = 1'b1;
    repeat (4) @(posedge clk);
    #1;
    check("idle after reset", code == 6'b100000 && comp_clk == 1'b0 && done == 1'b0);

    // every code, both ends and a pinned-low comparator
    for (integer value = -1; value < 64; value = value + 1)
      calibrate(value);

    // asynchronous reset in the middle of a search
    @(negedge clk);
    cal_en = 1'b1;
    target = 10;
    repeat (8) @(posedge clk);
    #13 rst_n = 1'b0;
    #1;
    check("asynchronous reset", code == 6'b100000 && comp_clk == 1'b0 && done == 1'b0 && sat == 1'b0);
    cal_en = 1'b0;
    #(2*PERIOD) rst_n = 1'b1;

    // enable held high through reset release calibrates once
    calibrate(21);

    $display("failures = %0d", failures);
    if (failures != 0)
      $fatal(1, "sar_cal_tb: %0d failures", failures);
    $finish;
  end

endmodule
