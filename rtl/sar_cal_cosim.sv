// ==============================================================================
// sar_cal_cosim.sv
// Single-vector shell of sar_cal for ngspice d_cosim
// ==============================================================================

`timescale 1ns/1ps

// d_cosim lists ports in its own order, so every input shares one vector
// and every output another.
module sar_cal_cosim (
  input  wire [3:0] din,
  output wire [8:0] dout
);

  wire [5:0] code;
  wire       comp_clk;
  wire       done;
  wire       sat;

  sar_cal core (
    .clk      (din[0]),
    .rst_n    (din[1]),
    .cal_en   (din[2]),
    .decision (din[3]),
    .code     (code),
    .comp_clk (comp_clk),
    .done     (done),
    .sat      (sat)
  );

  // d_cosim holds every output at 0 until Icarus first runs, so the MSB
  // leaves inverted and the bench restores it with a kit inverter. The
  // operating point then sits at the reset code 100000.
  assign dout = {sat, done, comp_clk, ~code[5], code[4:0]};

endmodule
