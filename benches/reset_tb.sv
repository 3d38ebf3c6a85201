// ==============================================================================
// reset_tb.sv
// Unknown outputs of sar_cal after reset
// ==============================================================================

`timescale 1ns/1ps

module reset_tb;

  localparam real PERIOD   = 100.0;
  localparam int  SEED     = 1;
  localparam int  HELD     = 5;
  localparam int  RELEASED = 8;

  logic       clk      = 1'bx;
  logic       rst_n    = 1'bx;
  logic       cal_en   = 1'bx;
  logic       decision = 1'bx;
  logic       clock_on = 1'b0;
  logic [5:0] code;
  logic       comp_clk;
  logic       done;
  logic       sat;

  integer seed     = SEED;
  integer unknowns = 0;
  integer unset    = 0;
  integer samples  = 0;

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

  // clock
  always begin
    #(PERIOD/2);
    if (clock_on)
      clk = (clk === 1'b1) ? 1'b0 : 1'b1;
  end

  function automatic int count_unknown(input logic [8:0] bits);
    int count = 0;
    for (int index = 0; index < 9; index++)
      if (bits[index] === 1'bx || bits[index] === 1'bz)
        count++;
    return count;
  endfunction

  function automatic logic any_level();
    case ($unsigned($random(seed)) % 3)
      0:       return 1'b0;
      1:       return 1'b1;
      default: return 1'bx;
    endcase
  endfunction

  task automatic sample(input string when);
    int count;
    count = count_unknown({code, comp_clk, done, sat});
    samples++;
    unknowns += count;
    if (count != 0)
      $display("# %0t %s: code %b comp_clk %b done %b sat %b", $realtime, when,
               code, comp_clk, done, sat);
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // inputs unknown, then arbitrary, with no reset yet
    #(2*PERIOD);
    clock_on = 1'b1;
    rst_n    = 1'b1;
    repeat (6) begin
      @(negedge clk);
      cal_en   = any_level();
      decision = any_level();
    end
    unset = count_unknown({code, comp_clk, done, sat});
    $display("# unknown output bits before reset: %0d", unset);

    // reset held, between clock edges, with the inputs still moving
    #(PERIOD/4) rst_n = 1'b0;
    #1 sample("reset asserted");
    repeat (HELD) begin
      @(posedge clk);
      #1 sample("reset held");
      cal_en   = any_level();
      decision = any_level();
      @(negedge clk);
      #1 sample("reset held");
    end

    // release with CAL_EN low and the decision still arbitrary
    cal_en = 1'b0;
    @(negedge clk);
    rst_n = 1'b1;
    #1 sample("reset released");
    repeat (RELEASED) begin
      @(posedge clk);
      #1 sample("after release");
      decision = any_level();
    end

    if (samples == 0)
      $fatal(1, "reset_tb: no samples");
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
