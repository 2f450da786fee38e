`include "disciplines.vams"
`include "constants.vams"

// The state nodes level, phase and count are ports, because OpenVAF's idt() drops its initial
// value in transient, so a run starts with uic and presets them with .ic.
module bazlo_oscillator(vctrl, b0, b1, b2, enable, settle, div_rst, level, phase, count, fb_p, fb_n, fb_fast);
  input vctrl, b0, b1, b2, enable, settle, div_rst;
  inout level, phase, count;
  output fb_p, fb_n, fb_fast;
  electrical vctrl, b0, b1, b2, enable, settle, div_rst, level, phase, count, fb_p, fb_n, fb_fast;

  // band curves, f = f0 + k (v - vmid) + q (v - vmid)^2 inside the fitted span
  parameter real f0_0 = 7.0e8 from (0:inf);
  parameter real f0_1 = 7.5e8 from (0:inf);
  parameter real f0_2 = 8.0e8 from (0:inf);
  parameter real f0_3 = 8.5e8 from (0:inf);
  parameter real f0_4 = 9.0e8 from (0:inf);
  parameter real f0_5 = 9.5e8 from (0:inf);
  parameter real f0_6 = 1.0e9 from (0:inf);
  parameter real f0_7 = 1.05e9 from (0:inf);
  parameter real k_0 = 2.0e8;
  parameter real k_1 = 2.0e8;
  parameter real k_2 = 2.0e8;
  parameter real k_3 = 2.0e8;
  parameter real k_4 = 2.0e8;
  parameter real k_5 = 2.0e8;
  parameter real k_6 = 2.0e8;
  parameter real k_7 = 2.0e8;
  parameter real q_0 = 0.0;
  parameter real q_1 = 0.0;
  parameter real q_2 = 0.0;
  parameter real q_3 = 0.0;
  parameter real q_4 = 0.0;
  parameter real q_5 = 0.0;
  parameter real q_6 = 0.0;
  parameter real q_7 = 0.0;
  parameter real vmid = 0.85;
  parameter real vfit_low = 0.5;
  parameter real vfit_high = 1.2 from (vfit_low:inf);
  parameter real trim = 1.0 from (0:inf);

  // divider
  parameter real ratio = 16 from [2:inf);
  parameter real divider_delay = 0.0 from [0:inf);
  parameter real release_cycles = 0.5 from [0:1];
  parameter real reset_time = 5e-12 from (0:inf);

  // bias with and without settle
  parameter real tau_bias = 1e-6 from (0:inf);
  parameter real tau_settle = 0.2e-6 from (0:inf);

  parameter real edge_step = 1e-12 from (0:inf);

  real v, code, period, f, en, rst, st, tau, theta, turns, gap;

  analog function real band_frequency;
    input v, f0, k, q, vmid, low, high;
    real v, f0, k, q, vmid, low, high, inside;
    begin
      inside = min(max(v, low), high);
      band_frequency = f0 + k * (inside - vmid) + q * (inside - vmid) * (inside - vmid)
                       + (k + 2.0 * q * (inside - vmid)) * (v - inside);
      band_frequency = max(band_frequency, 1e6);
    end
  endfunction

  analog function real weight;
    input code, band;
    real code, band;
    begin
      weight = max(0.0, 1.0 - abs(code - band));
    end
  endfunction

  analog begin
    en = min(max(V(enable), 0.0), 1.0);
    st = min(max(V(settle), 0.0), 1.0);
    rst = min(max(V(div_rst), 0.0), 1.0);
    code = min(max(V(b0), 0.0), 1.0) + 2.0 * min(max(V(b1), 0.0), 1.0) + 4.0 * min(max(V(b2), 0.0), 1.0);
    v = V(vctrl);

    // the bank adds capacitance, so the period is interpolated between band codes
    period = weight(code, 0) / band_frequency(v, f0_0, k_0, q_0, vmid, vfit_low, vfit_high)
           + weight(code, 1) / band_frequency(v, f0_1, k_1, q_1, vmid, vfit_low, vfit_high)
           + weight(code, 2) / band_frequency(v, f0_2, k_2, q_2, vmid, vfit_low, vfit_high)
           + weight(code, 3) / band_frequency(v, f0_3, k_3, q_3, vmid, vfit_low, vfit_high)
           + weight(code, 4) / band_frequency(v, f0_4, k_4, q_4, vmid, vfit_low, vfit_high)
           + weight(code, 5) / band_frequency(v, f0_5, k_5, q_5, vmid, vfit_low, vfit_high)
           + weight(code, 6) / band_frequency(v, f0_6, k_6, q_6, vmid, vfit_low, vfit_high)
           + weight(code, 7) / band_frequency(v, f0_7, k_7, q_7, vmid, vfit_low, vfit_high);

    // offset current settles with the bias, faster while settle shorts its filter
    tau = tau_bias + (tau_settle - tau_bias) * st;
    I(level) <+ ddt(V(level)) - (en - V(level)) / tau;
    f = trim * en * max(V(level), 0.0) / period;

    I(phase) <+ ddt(V(phase)) - f;

    // divider held in reset sits release_cycles before its first count
    I(count) <+ ddt(V(count)) - (1.0 - rst) * f + rst * (V(count) - f * divider_delay - release_cycles) / reset_time;

    // fb_p rises when the delayed count passes ratio/2, fb_n when it passes ratio
    theta = `M_TWO_PI * (V(count) - f * divider_delay) / ratio;
    V(fb_p) <+ (1.0 - en) * (-1.0) + en * ((1.0 - rst) * (-sin(theta)) - rst);
    V(fb_n) <+ (1.0 - en) * (-1.0) + en * ((1.0 - rst) * sin(theta) + rst);

    // fb_fast, the counter output ahead of the divide-by-2, rises at every multiple of ratio/2
    V(fb_fast) <+ (1.0 - en) * (-1.0) + en * ((1.0 - rst) * sin(2.0 * theta) - rst);

    // short steps only near a divider edge, so the bridges see it within edge_step
    if (f > 1e6) begin
      turns = theta / `M_PI;
      gap = (1.0 - (turns - floor(turns))) * ratio / (2.0 * f);
      $bound_step(max(0.5 * gap, edge_step));
    end
  end
endmodule
