// ==============================================================================
// sar_cal_sat_unreset.sv
// Stand-in sar_cal whose sat flop has no reset
// ==============================================================================

`timescale 1ns/1ps

module sar_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cal_en,
  input  logic       decision,
  output logic [5:0] code,
  output logic       comp_clk,
  output logic       done,
  output logic       sat
);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code     <= 6'b100000;
      comp_clk <= 1'b0;
      done     <= 1'b0;
    end else if (cal_en) begin
      done <= 1'b1;
    end
  end

  always_ff @(posedge clk)
    sat <= sat;

endmodule
