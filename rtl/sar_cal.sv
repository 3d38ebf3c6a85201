// ==============================================================================
// sar_cal.sv
// Start-up offset calibration successive approximation register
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

  typedef enum logic [1:0] {
    IDLE    = 2'd0,
    START   = 2'd1,
    SETTLE  = 2'd2,
    COMPARE = 2'd3
  } state_t;

  localparam logic [5:0] RESET_CODE = 6'b100000;

  state_t     state;
  logic [1:0] enable_sync;
  logic       enable_last;
  logic       start;
  logic [5:0] trial;
  logic [5:0] decided;

  // enable synchroniser and rise detect
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable_sync <= 2'b00;
      enable_last <= 1'b0;
    end else begin
      enable_sync <= {enable_sync[0], cal_en};
      enable_last <= enable_sync[1];
    end
  end

  assign start = enable_sync[1] & ~enable_last;

  // code with the bit under test settled by the decision
  assign decided = decision ? code : (code & ~trial);

  // search
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state    <= IDLE;
      code     <= RESET_CODE;
      trial    <= 6'b000000;
      comp_clk <= 1'b0;
      done     <= 1'b0;
      sat      <= 1'b0;
    end else if (start) begin
      // A new rise of cal_en restarts the search from any state.
      state    <= START;
      trial    <= 6'b000000;
      comp_clk <= 1'b0;
      done     <= 1'b0;
      sat      <= 1'b0;
    end else begin
      case (state)
        START: begin
          code  <= RESET_CODE;
          trial <= RESET_CODE;
          state <= SETTLE;
        end

        SETTLE: begin
          comp_clk <= 1'b1;
          state    <= COMPARE;
        end

        COMPARE: begin
          comp_clk <= 1'b0;
          if (trial[0]) begin
            code  <= decided;
            trial <= 6'b000000;
            done  <= 1'b1;
            sat   <= (decided == 6'd0) || (decided == 6'd63);
            state <= IDLE;
          end else begin
            code  <= decided | (trial >> 1);
            trial <= trial >> 1;
            state <= SETTLE;
          end
        end

        default: begin
          comp_clk <= 1'b0;
        end
      endcase
    end
  end

endmodule
