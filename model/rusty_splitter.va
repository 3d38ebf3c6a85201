// ==============================================================================
// rusty_splitter.va
// Behavioural model of the balun and its offset comparator
// ==============================================================================

`include "disciplines.vams"
`include "constants.vams"

// ------------------------------------------------------------------ balun
// The tail loop holds the second gate at fb = -T/(1+T) of the input, with
// T = t0/((1 + s/(2 pi f_loop))(1 + s/(2 pi f_loop2))), so the pair sees
// (1+2T)/(1+T) of the input. The first pole is FBO's, the second the
// followers' and the SRC node's.
// The pair's differential current is gm vov tanh(vid/vov) into rl at each
// output, and cout is the core's own output capacitance, so the output pole
// forms with whatever load the user hangs on OUTP and OUTN.

module rusty_splitter (VDD, VSS, IN, OUTP, OUTN, D5, D4, D3, D2, D1, D0);
  inout VDD, VSS, IN, OUTP, OUTN, D5, D4, D3, D2, D1, D0;
  electrical VDD, VSS, IN, OUTP, OUTN, D5, D4, D3, D2, D1, D0;
  electrical lag, fb;

  // fitted at each corner by the model bench; defaults are the tt fit
  parameter real gm_rl       = 4.795   from (0:inf);   // gain with the second gate held, V/V
  parameter real rl          = 2696    from (0:inf);   // output resistance a side, ohm
  parameter real cout        = 36.9e-15 from [0:inf);  // core capacitance a side, F
  parameter real t0          = 2.16    from [0:inf);   // loop gain at low frequency
  parameter real f_loop      = 90.2e6  from (0:inf);   // first pole of the loop gain, Hz
  parameter real f_loop2     = 524e6   from (0:inf);   // second pole of the loop gain, Hz
  parameter real vov         = 0.178   from (0:inf);   // pair overdrive, sets tanh compression, V
  parameter real vcm_in      = 1.2;                    // input common mode, V
  parameter real vocm        = 1.45;                   // output common mode, V
  parameter real offset0     =  0.418;                 // output offset at code 0, V
  parameter real offset_step = -0.01335;               // output offset per code, V
  parameter real idd         = 0.547e-3 from [0:inf);  // supply current of the core, A

  // code inputs
  parameter real vth_logic   = 0.9;                    // bit threshold, V
  parameter real v_edge      = 0.01;                   // width of the bit threshold, V

  real vin, vid, gm, id, code, offset;

  // A logistic step, because OpenVAF dropped the constant of 0.5 + 0.5 tanh
  // once such terms were summed (code 0 read as -1).
  analog function real bit_level;
    input level, threshold, width;
    real level, threshold, width;
    begin
      bit_level = 1 / (1 + exp(-(level - threshold) / width));
    end
  endfunction

  analog begin
    vin = V(IN, VSS) - vcm_in;

    // tail loop: lag = -t0 (vin + fb) through the first pole, fb = lag
    // through the second
    I(lag) <+ V(lag) + t0 * (vin + V(fb));
    I(lag) <+ ddt(V(lag) / (`M_TWO_PI * f_loop));
    I(fb)  <+ V(fb) - V(lag);
    I(fb)  <+ ddt(V(fb) / (`M_TWO_PI * f_loop2));
    vid = vin - V(fb);

    // trim code
    code = 32 * bit_level(V(D5, VSS), vth_logic, v_edge)
         + 16 * bit_level(V(D4, VSS), vth_logic, v_edge)
         +  8 * bit_level(V(D3, VSS), vth_logic, v_edge)
         +  4 * bit_level(V(D2, VSS), vth_logic, v_edge)
         +  2 * bit_level(V(D1, VSS), vth_logic, v_edge)
         +      bit_level(V(D0, VSS), vth_logic, v_edge);
    offset = offset0 + offset_step * code;

    // pair: differential current, half into each load
    gm = gm_rl / rl;
    id = gm * vov * tanh(vid / vov) + offset / rl;
    I(OUTP, VSS) <+ (V(OUTP, VSS) - vocm) / rl - 0.5 * id;
    I(OUTN, VSS) <+ (V(OUTN, VSS) - vocm) / rl + 0.5 * id;
    I(OUTP, VSS) <+ ddt(cout * V(OUTP, VSS));
    I(OUTN, VSS) <+ ddt(cout * V(OUTN, VSS));

    // supply
    I(VDD, VSS) <+ idd;
  end
endmodule

// ------------------------------------------------------------------ comparator
// cal_filter and the StrongARM's preamplifier: one pole on the differential
// output, then a steep continuous decision. The latch is the bench's
// flip-flop on the rising edge of COMP_CLK, because a continuous model must
// not decide at an edge it never saw.

module cal_comparator (VDD, VSS, P, N, DEC);
  inout VDD, VSS, P, N, DEC;
  electrical VDD, VSS, P, N, DEC;
  electrical filtered;

  parameter real tau      = 14.4e-9 from (0:inf);      // filter time constant, s
  parameter real vos      = 0;                         // input offset, V
  parameter real v_sense  = 0.05e-3 from (0:inf);      // input for 73 % of the swing, V
  parameter real r_out    = 1e3     from (0:inf);      // output resistance, ohm

  real drive;

  analog begin
    I(filtered) <+ V(filtered) - V(P, N);
    I(filtered) <+ ddt(tau * V(filtered));

    // The argument is clamped, because exp() overflows past 709 and the
    // Jacobian then turns to nan (35 mV of input at the default v_sense).
    drive = min(max((V(filtered) - vos) / v_sense, -40), 40);
    I(DEC, VSS) <+ (V(DEC, VSS) - V(VDD, VSS) / (1 + exp(-drive))) / r_out;
  end
endmodule
