// ==============================================================================
// rusty_splitter.va
// Behavioural model of the balun and its offset comparator
// ==============================================================================

`include "disciplines.vams"
`include "constants.vams"

// ------------------------------------------------------------------ balun
// SRC is the gm-weighted mean of the two gates, and the feedback amplifier
// drives the second gate from it, so the loop gain is
// T = t0 / ((1 + s/(w q_loop) + (s/w)^2) (1 + s/(2 pi f_loop2))) and the pair
// sees vin (1 + ratio T/(1+T)).
// cout is the core's own output capacitance, so the output pole forms with
// whatever load the user hangs on OUTP and OUTN. Each output also carries
// cal_filter and the comparator's input inside the macro, as r_sense in
// series with c_sense.

module rusty_splitter (VDD, VSS, IN, OUTP, OUTN, D5, D4, D3, D2, D1, D0);
  inout VDD, VSS, IN, OUTP, OUTN, D5, D4, D3, D2, D1, D0;
  electrical VDD, VSS, IN, OUTP, OUTN, D5, D4, D3, D2, D1, D0;
  electrical lag, rate, fb, sense_p, sense_n;

  // fitted at each corner by the model bench; defaults are the tt fit
  parameter real gm_rl       = 4.473     from (0:inf);  // gain with the second gate held, V/V
  parameter real rl          = 2719      from (0:inf);  // output resistance a side, ohm
  parameter real cout        = 37.6e-15  from [0:inf);  // core capacitance a side, F
  parameter real c_feed      = 288.7e-15 from [0:inf);  // IN gate charge into OUTN, F
  parameter real ratio       = 0.900     from (0:inf);  // gm of the IN device over the FBI device
  parameter real t0          = 2.252     from [0:inf);  // loop gain at low frequency
  parameter real f_loop      = 125.5e6   from (0:inf);  // natural frequency of the loop's pole pair, Hz
  parameter real q_loop      = 0.509     from (0:inf);  // quality factor of the pole pair
  parameter real f_loop2     = 929.7e6   from (0:inf);  // real pole of the loop gain, Hz
  parameter real vov         = 0.1953    from (0:inf);  // pair overdrive, sets tanh compression, V
  parameter real vcm_in      = 1.2;                     // input common mode, V
  parameter real vocm        = 1.450;                   // output common mode, V
  parameter real offset0     = 0.2071;                  // output offset at code 0, V
  parameter real offset_step = -0.00640;                // output offset per code, V
  parameter real idd         = 0.737e-3  from [0:inf);  // supply current of the core, A
  parameter real r_sense     = 13.67e3   from (0:inf);  // cal_filter resistor a side, ohm
  parameter real c_sense     = 706.5e-15 from [0:inf);  // cal_filter and comparator input a side, F

  // code inputs
  parameter real vth_logic   = 0.9;                     // bit threshold, V
  parameter real v_edge      = 0.01;                    // width of the bit threshold, V

  real vin, src, vid, gm, id, code, offset;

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

    // tail loop
    src = (ratio * vin + V(fb)) / (1 + ratio);

    // pole pair, with rate = lag'/w
    I(rate) <+ V(rate) - ddt(V(lag)) / (`M_TWO_PI * f_loop);
    I(lag)  <+ V(lag) + t0 * (1 + ratio) * src + V(rate) / q_loop;
    I(lag)  <+ ddt(V(rate)) / (`M_TWO_PI * f_loop);

    // followers' pole
    I(fb)   <+ V(fb) - V(lag);
    I(fb)   <+ ddt(V(fb) / (`M_TWO_PI * f_loop2));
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
    id = gm * vov * tanh(vid / vov) + offset / rl - c_feed * ddt(vin);
    I(OUTP, VSS) <+ (V(OUTP, VSS) - vocm) / rl - 0.5 * id;
    I(OUTN, VSS) <+ (V(OUTN, VSS) - vocm) / rl + 0.5 * id;
    I(OUTP, VSS) <+ ddt(cout * V(OUTP, VSS));
    I(OUTN, VSS) <+ ddt(cout * V(OUTN, VSS));

    // offset sense load
    I(OUTP, sense_p) <+ V(OUTP, sense_p) / r_sense;
    I(OUTN, sense_n) <+ V(OUTN, sense_n) / r_sense;
    I(sense_p, VSS)  <+ ddt(c_sense * V(sense_p, VSS));
    I(sense_n, VSS)  <+ ddt(c_sense * V(sense_n, VSS));

    // supply
    I(VDD, VSS) <+ idd;
  end
endmodule

// ------------------------------------------------------------------ comparator
// cal_filter and the StrongARM's preamplifier: one pole on the differential
// output, then a steep continuous decision. The filter's load on OUTP and
// OUTN is in rusty_splitter, so tau must be its r_sense c_sense. The latch is
// the bench's flip-flop on the rising edge of COMP_CLK, because a continuous
// model must not decide at an edge it never saw.

module cal_comparator (VDD, VSS, P, N, DEC);
  inout VDD, VSS, P, N, DEC;
  electrical VDD, VSS, P, N, DEC;
  electrical filtered;

  parameter real tau         = 9.66e-9   from (0:inf);  // r_sense c_sense, s
  parameter real vos         = 0;                       // input offset, V
  parameter real v_sense     = 0.05e-3   from (0:inf);  // input for 73 % of the swing, V
  parameter real r_out       = 1e3       from (0:inf);  // output resistance, ohm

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
