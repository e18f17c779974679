// CCCDTA behavioural model at tt 27 C, its parameters written by python/cccdta_model.py

`include "constants.vams"
`include "disciplines.vams"

module cccdta_va(p, n, z, x, vref, ib1, ib2, vdd, vss);
inout p, n, z, x, vref, ib1, ib2, vdd, vss;
electrical p, n, z, x, vref, ib1, ib2, vdd, vss;

// filter states, in volts per STATE_SCALE amperes
electrical p_out, p_rate, p_lag, n_out, n_rate, n_lag, x_mirror, x_out, x_slow;

branch (ib1, vss) bias1;
branch (ib2, vss) bias2;

`define STATE_SCALE 1e4

// range of the characterisation
parameter real ib_ref = 20e-6 from (0:inf);
parameter real ib_min = 2.5e-6 from (0:inf);
parameter real ib_max = 50e-6 from (0:inf);
parameter real span_fraction = 0.5 from (0:inf);
parameter real span_max = 10e-6 from (0:inf);
parameter real vd_min = -0.03;
parameter real vd_max = 0.03;
parameter real z_min = 0.88;
parameter real z_max = 1.06;
parameter real x_min = 0.88;
parameter real x_max = 0.92;
parameter real temp_c = 27;

// bias pins, V against ln(IB / ib_ref)
parameter real vib1_0 = 0.7, vib1_1 = 0, vib1_2 = 0, vib1_3 = 0;
parameter real vib2_0 = 0.6, vib2_1 = 0, vib2_2 = 0, vib2_3 = 0;

// inputs against ln(IB1 / ib_ref): ln Ohm, ln F and V
parameter real rp_0 = 7.7, rp_1 = 0, rp_2 = 0, rp_3 = 0;
parameter real rn_0 = 7.7, rn_1 = 0, rn_2 = 0, rn_3 = 0;
parameter real cp_0 = -29.4, cp_1 = 0, cp_2 = 0, cp_3 = 0;
parameter real cn_0 = -29.4, cn_1 = 0, cn_2 = 0, cn_3 = 0;
parameter real vp_0 = 1.0, vp_1 = 0, vp_2 = 0, vp_3 = 0;
parameter real vn_0 = 1.0, vn_1 = 0, vn_2 = 0, vn_3 = 0;

// current gains, ln alpha against ln(IB1 / ib_ref)
parameter real alpha_p_0 = 0, alpha_p_1 = 0, alpha_p_2 = 0, alpha_p_3 = 0;
parameter real alpha_n_0 = 0, alpha_n_1 = 0, alpha_n_2 = 0, alpha_n_3 = 0;

// p path: second-order section (ln Hz, ln Q), then a zero and a pole as ln of their ratio to f0
parameter real fp_0 = 20, fp_1 = 0, fp_2 = 0, fp_3 = 0;
parameter real qp_0 = 0, qp_1 = 0, qp_2 = 0, qp_3 = 0;
parameter real zp_0 = 0, zp_1 = 0, zp_2 = 0, zp_3 = 0;
parameter real lp_0 = 0, lp_1 = 0, lp_2 = 0, lp_3 = 0;

// n path: second-order section, then a pole as ln of its ratio to f0
parameter real fn_0 = 20, fn_1 = 0, fn_2 = 0, fn_3 = 0;
parameter real qn_0 = 0, qn_1 = 0, qn_2 = 0, qn_3 = 0;
parameter real ln_0 = 0, ln_1 = 0, ln_2 = 0, ln_3 = 0;

// transconductor: ln gm against ln(IB2 / ib_ref), the tanh's centre and its width over IB2 / gm,
// and the mirror's share, pole and the output pole at ib_ref
parameter real gm_0 = -8.6, gm_1 = 0, gm_2 = 0, gm_3 = 0;
parameter real gm_centre = 0;
parameter real gm_width = 1 from (0:inf);
parameter real gm_direct = 0.5 from [0:1];
parameter real gm_mirror_hz = 1e8 from (0:inf);
parameter real gm_pole_hz = 1e9 from (0:inf);

// outputs and supply
parameter real rz = 1e7 from (0:inf);
parameter real cz = 1e-13 from [0:inf);
parameter real rx = 1e6 from (0:inf);
parameter real cx = 1e-14 from [0:inf);
parameter real cx_slow = 1e-15 from (0:inf);
parameter real tx_slow = 1e-9 from (0:inf);
parameter real idd_0 = 0, idd_ib1 = 0, idd_ib2 = 0;

(* desc="sum of the ranges left: 1 IB1, 2 IB2, 4 Ip, 8 In, 16 Vz - vref, 32 z, 64 x, 128 temperature" *)
real outside;
(* desc="IB1", units="A" *) real ib1_a;
(* desc="IB2", units="A" *) real ib2_a;
(* desc="input resistance at p", units="Ohm" *) real rp;
(* desc="input resistance at n", units="Ohm" *) real rn;
(* desc="input capacitance at p", units="F" *) real cp;
(* desc="input capacitance at n", units="F" *) real cn;
(* desc="transconductance at vref", units="S" *) real gm;

real u1, u2, ib1_c, ib2_c, u_min, u_max, vp, vn, alpha_p, alpha_n, ip, in, span;
real wp, qp, lead_p, wlag_p, wn, qn, wlag_n, vd, width, peak, ix, scale, wm, wg;

analog function real cubic;
  input c0, c1, c2, c3, u;
  real c0, c1, c2, c3, u;
  cubic = c0 + u * (c1 + u * (c2 + u * c3));
endfunction

analog function real slope;
  input c1, c2, c3, u;
  real c1, c2, c3, u;
  slope = c1 + u * (2 * c2 + 3 * u * c3);
endfunction

// Pin voltage of a bias diode. Below ib_min it goes on as a straight line in current and above
// ib_max as a straight line in ln(I), so that an open or overdriven pin still converges.
analog function real pin_voltage;
  input c0, c1, c2, c3, current, reference, low, high;
  real c0, c1, c2, c3, current, reference, low, high, u;
  begin
    if (current < low) begin
      u = ln(low / reference);
      pin_voltage = cubic(c0, c1, c2, c3, u) + slope(c1, c2, c3, u) * (current - low) / low;
    end else if (current > high) begin
      u = ln(high / reference);
      pin_voltage = cubic(c0, c1, c2, c3, u) + slope(c1, c2, c3, u) * (ln(current / reference) - u);
    end else begin
      pin_voltage = cubic(c0, c1, c2, c3, ln(current / reference));
    end
  end
endfunction

analog begin
  // bias pins
  ib1_a = I(bias1);
  ib2_a = I(bias2);
  V(bias1) <+ pin_voltage(vib1_0, vib1_1, vib1_2, vib1_3, ib1_a, ib_ref, ib_min, ib_max);
  V(bias2) <+ pin_voltage(vib2_0, vib2_1, vib2_2, vib2_3, ib2_a, ib_ref, ib_min, ib_max);

  // figures held at the ends of the range beyond it
  ib1_c = min(max(ib1_a, ib_min), ib_max);
  ib2_c = min(max(ib2_a, ib_min), ib_max);
  u1 = ln(ib1_c / ib_ref);
  u2 = ln(ib2_c / ib_ref);

  rp = exp(cubic(rp_0, rp_1, rp_2, rp_3, u1));
  rn = exp(cubic(rn_0, rn_1, rn_2, rn_3, u1));
  cp = exp(cubic(cp_0, cp_1, cp_2, cp_3, u1));
  cn = exp(cubic(cn_0, cn_1, cn_2, cn_3, u1));
  vp = cubic(vp_0, vp_1, vp_2, vp_3, u1);
  vn = cubic(vn_0, vn_1, vn_2, vn_3, u1);
  alpha_p = exp(cubic(alpha_p_0, alpha_p_1, alpha_p_2, alpha_p_3, u1));
  alpha_n = exp(cubic(alpha_n_0, alpha_n_1, alpha_n_2, alpha_n_3, u1));

  // inputs
  ip = (V(p, vss) - vp) / rp;
  in = (V(n, vss) - vn) / rn;
  I(p, vss) <+ ip + cp * ddt(V(p, vss));
  I(n, vss) <+ in + cn * ddt(V(n, vss));

  // p path
  wp = `M_TWO_PI * exp(cubic(fp_0, fp_1, fp_2, fp_3, u1));
  qp = exp(cubic(qp_0, qp_1, qp_2, qp_3, u1));
  wlag_p = wp * exp(cubic(lp_0, lp_1, lp_2, lp_3, u1));
  lead_p = exp(cubic(lp_0, lp_1, lp_2, lp_3, u1) - cubic(zp_0, zp_1, zp_2, zp_3, u1));
  I(p_out) <+ ddt(V(p_out)) / wp - V(p_rate);
  I(p_rate) <+ ddt(V(p_rate)) / wp + V(p_rate) / qp + V(p_out) - `STATE_SCALE * ip;
  I(p_lag) <+ ddt(V(p_lag)) / wlag_p + V(p_lag) - V(p_out);

  // n path
  wn = `M_TWO_PI * exp(cubic(fn_0, fn_1, fn_2, fn_3, u1));
  qn = exp(cubic(qn_0, qn_1, qn_2, qn_3, u1));
  wlag_n = wn * exp(cubic(ln_0, ln_1, ln_2, ln_3, u1));
  I(n_out) <+ ddt(V(n_out)) / wn - V(n_rate);
  I(n_rate) <+ ddt(V(n_rate)) / wn + V(n_rate) / qn + V(n_out) - `STATE_SCALE * in;
  I(n_lag) <+ ddt(V(n_lag)) / wlag_n + V(n_lag) - V(n_out);

  // z: the p path's zero is its lead over the lagged copy, (1 + s/wz) / (1 + s/wr)
  I(vss, z) <+ (alpha_p * lead_p * V(p_out) + alpha_p * (1 - lead_p) * V(p_lag) - alpha_n * V(n_lag)) / `STATE_SCALE;
  I(z, vref) <+ V(z, vref) / rz;
  I(z, vss) <+ cz * ddt(V(z, vss));

  // transconductor, tanh over Vz - vref with gm at vref as its slope there
  gm = exp(cubic(gm_0, gm_1, gm_2, gm_3, u2));
  width = gm_width * ib2_c / gm;
  peak = gm * pow(cosh(gm_centre / width), 2);
  vd = V(z, vref);
  // Two products, because the installed OpenVAF-reloaded drops the derivative of peak * width *
  // (tanh + tanh), and Ix then vanishes from the AC analysis
  ix = peak * width * tanh((vd - gm_centre) / width) + peak * width * tanh(gm_centre / width);

  // The transconductor's poles are taken to scale with gm, as the mirror's pole gm24 / C does
  scale = gm / exp(gm_0);
  wm = `M_TWO_PI * gm_mirror_hz * scale;
  wg = `M_TWO_PI * gm_pole_hz * scale;
  I(x_mirror) <+ ddt(V(x_mirror)) / wm + V(x_mirror) - `STATE_SCALE * ix;
  I(x_out) <+ ddt(V(x_out)) / wg + V(x_out) - gm_direct * `STATE_SCALE * ix - (1 - gm_direct) * V(x_mirror);
  I(vss, x) <+ V(x_out) / `STATE_SCALE;
  I(x, vref) <+ V(x, vref) / rx;
  I(x, vss) <+ cx * ddt(V(x, vss));
  I(x, x_slow) <+ V(x, x_slow) * cx_slow / tx_slow;
  I(x_slow, vss) <+ cx_slow * ddt(V(x_slow, vss));

  // supply, the bias currents not counted
  I(vdd, vss) <+ idd_0 + idd_ib1 * max(ib1_a, 0) + idd_ib2 * max(ib2_a, 0);

  // ranges
  span = min(span_fraction * ib1_c, span_max);
  outside = 0;
  if (ib1_a < ib_min * (1 - 1e-6) || ib1_a > ib_max * (1 + 1e-6)) outside = outside + 1;
  if (ib2_a < ib_min * (1 - 1e-6) || ib2_a > ib_max * (1 + 1e-6)) outside = outside + 2;
  if (abs(ip) > span * (1 + 1e-6)) outside = outside + 4;
  if (abs(in) > span * (1 + 1e-6)) outside = outside + 8;
  if (vd < vd_min || vd > vd_max) outside = outside + 16;
  if (V(z, vss) < z_min || V(z, vss) > z_max) outside = outside + 32;
  if (V(x, vss) < x_min || V(x, vss) > x_max) outside = outside + 64;
  if (abs($temperature - `P_CELSIUS0 - temp_c) > 0.5) outside = outside + 128;
end
endmodule
