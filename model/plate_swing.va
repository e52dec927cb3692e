// Behavioural model of the plate-swing output stage, driven by its four switch commands.
`include "disciplines.vams"

module plate_swing(outa, outb, v9, v7, v4, v5, v2, vdd, vss, a_hi_on, a_lo_on, b_hi_on, b_lo_on, bias_en);
  inout outa, outb, v9, v7, v4, v5, v2, vdd, vss;
  input a_hi_on, a_lo_on, b_hi_on, b_lo_on, bias_en;
  electrical outa, outb, v9, v7, v4, v5, v2, vdd, vss, a_hi_on, a_lo_on, b_hi_on, b_lo_on, bias_en;
  electrical d_a_hi, d_a_lo, d_b_hi, d_b_lo;  // delayed commands, 0 to 1 V
  electrical g_a_hi, g_a_lo, g_b_hi, g_b_lo;  // switch gates

  // SHIFTER DELAYS
  // Each command is delayed by an RC of time constant td and then sliced at its midpoint.
  parameter real td_a_hi_make = 3n from (0:inf);
  parameter real td_a_hi_break = 3n from (0:inf);
  parameter real td_a_lo_make = 3n from (0:inf);
  parameter real td_a_lo_break = 3n from (0:inf);
  parameter real td_b_hi_make = 3n from (0:inf);
  parameter real td_b_hi_break = 3n from (0:inf);
  parameter real td_b_lo_make = 3n from (0:inf);
  parameter real td_b_lo_break = 3n from (0:inf);

  // GATE DRIVERS
  // Each shifter pulls its gate to the on or the off rail with a current i that falls off
  // within vk of the rail.
  parameter real i_a_hi_make = 5m from (0:inf);
  parameter real i_a_hi_break = 5m from (0:inf);
  parameter real i_a_lo_make = 5m from (0:inf);
  parameter real i_a_lo_break = 5m from (0:inf);
  parameter real i_b_hi_make = 5m from (0:inf);
  parameter real i_b_hi_break = 5m from (0:inf);
  parameter real i_b_lo_make = 5m from (0:inf);
  parameter real i_b_lo_break = 5m from (0:inf);
  parameter real vk_a_hi_make = 1 from (0:inf);
  parameter real vk_a_hi_break = 1 from (0:inf);
  parameter real vk_a_lo_make = 1 from (0:inf);
  parameter real vk_a_lo_break = 1 from (0:inf);
  parameter real vk_b_hi_make = 1 from (0:inf);
  parameter real vk_b_hi_break = 1 from (0:inf);
  parameter real vk_b_lo_make = 1 from (0:inf);
  parameter real vk_b_lo_break = 1 from (0:inf);

  // SWITCHES
  // Channel gain k (A/V2), threshold vt with no source-body voltage, mobility reduction
  // theta (1/V), and a linear body effect gamma for A_LO and B_HI, whose source leaves the
  // body's rail. Gate capacitance: cg to the source rail and cgd to out with the switch off,
  // and cch to the channel once it is on.
  parameter real k_a_hi = 0.05 from (0:inf);
  parameter real k_a_lo = 0.05 from (0:inf);
  parameter real k_b_hi = 0.05 from (0:inf);
  parameter real k_b_lo = 0.05 from (0:inf);
  parameter real vt_a_hi = 1 from [0:inf);
  parameter real vt_a_lo = 1 from [0:inf);
  parameter real vt_b_hi = 1 from [0:inf);
  parameter real vt_b_lo = 1 from [0:inf);
  parameter real theta_a_hi = 0.3 from [0:inf);
  parameter real theta_a_lo = 0.3 from [0:inf);
  parameter real theta_b_hi = 0.3 from [0:inf);
  parameter real theta_b_lo = 0.3 from [0:inf);
  parameter real gamma_a_lo = 0.2 from [0:inf);
  parameter real gamma_b_hi = 0.2 from [0:inf);
  parameter real cg_a_hi = 0.5p from [0:inf);
  parameter real cg_a_lo = 0.5p from [0:inf);
  parameter real cg_b_hi = 0.5p from [0:inf);
  parameter real cg_b_lo = 0.5p from [0:inf);
  parameter real cgd_a_hi = 0.1p from [0:inf);
  parameter real cgd_a_lo = 0.1p from [0:inf);
  parameter real cgd_b_hi = 0.1p from [0:inf);
  parameter real cgd_b_lo = 0.1p from [0:inf);
  parameter real cch_a_hi = 0.3p from [0:inf);
  parameter real cch_a_lo = 0.3p from [0:inf);
  parameter real cch_b_hi = 0.3p from [0:inf);
  parameter real cch_b_lo = 0.3p from [0:inf);

  // BLEEDERS, BIAS AND DECOUPLING
  parameter real r_bleed_a = 3k from (0:inf);
  parameter real r_bleed_b = 3k from (0:inf);
  parameter real i_bias = 30u from [0:inf);
  parameter real q_pulse = 1p from [0:inf);    // ground charge of one top set or clear pulse
  parameter real c_v9_v7 = 200p from [0:inf);
  parameter real c_v7_v4 = 200p from [0:inf);
  parameter real c_v4 = 290p from [0:inf);
  parameter real c_v5_v2 = 20p from [0:inf);
  parameter real c_v2 = 150p from [0:inf);
  parameter real c_v5 = 52p from [0:inf);
  parameter real c_vdd = 20p from [0:inf);
  parameter real c_out = 0.25p from [0:inf);   // wiring of each output
  parameter real c_sw_a = 0.5p from [0:inf);   // junctions on outa, to v9
  parameter real c_sw_b = 0.5p from [0:inf);   // junctions on outb, to vss

  real half, en, on_a_hi, on_a_lo, on_b_hi, on_b_lo, td_a_hi, td_a_lo, td_b_hi, td_b_lo;
  real s_a_hi, s_a_lo, s_b_hi, s_b_lo, source_a_lo, source_b_hi;
  real vov_a_hi, vov_a_lo, vov_b_hi, vov_b_lo;

  // Logic level to 0..1, sliced at mid-supply
  analog function real level;
    input v, half;
    real v, half;
    level = 0.5 * (1 + tanh((v - half) / 0.02));
  endfunction

  analog function real smooth_max;
    input a, b;
    real a, b;
    smooth_max = 0.5 * (a + b + sqrt((a - b) * (a - b) + 1e-4));
  endfunction

  analog function real overdrive;
    input vt, vgs;
    real vt, vgs;
    overdrive = 0.05 * ln(1 + exp((vgs - vt) / 0.05));
  endfunction

  // Square-law channel with mobility reduction
  analog function real channel;
    input k, theta, vov, vds;
    real k, theta, vov, vds, vde;
    begin
      vde = vds / sqrt(1 + (vds * vds) / (vov * vov + 1e-12));
      channel = k * (vov - 0.5 * abs(vde)) * vde / (1 + theta * vov);
    end
  endfunction

  analog begin
    half = 0.5 * V(vdd, vss);

    // COMMANDS
    on_a_hi = level(V(a_hi_on, vss), half);
    on_a_lo = level(V(a_lo_on, vss), half);
    on_b_hi = level(V(b_hi_on, vss), half);
    on_b_lo = level(V(b_lo_on, vss), half);
    td_a_hi = on_a_hi > 0.5 ? td_a_hi_make : td_a_hi_break;
    td_a_lo = on_a_lo > 0.5 ? td_a_lo_make : td_a_lo_break;
    td_b_hi = on_b_hi > 0.5 ? td_b_hi_make : td_b_hi_break;
    td_b_lo = on_b_lo > 0.5 ? td_b_lo_make : td_b_lo_break;

    // DELAYS
    I(d_a_hi, vss) <+ (V(d_a_hi, vss) - on_a_hi) * 1p / td_a_hi + 1p * ddt(V(d_a_hi, vss));
    I(d_a_lo, vss) <+ (V(d_a_lo, vss) - on_a_lo) * 1p / td_a_lo + 1p * ddt(V(d_a_lo, vss));
    I(d_b_hi, vss) <+ (V(d_b_hi, vss) - on_b_hi) * 1p / td_b_hi + 1p * ddt(V(d_b_hi, vss));
    I(d_b_lo, vss) <+ (V(d_b_lo, vss) - on_b_lo) * 1p / td_b_lo + 1p * ddt(V(d_b_lo, vss));
    s_a_hi = level(V(d_a_hi, vss), 0.5);
    s_a_lo = level(V(d_a_lo, vss), 0.5);
    s_b_hi = level(V(d_b_hi, vss), 0.5);
    s_b_lo = level(V(d_b_lo, vss), 0.5);

    // GATE DRIVERS
    I(g_a_hi, v4) <+ s_a_hi * i_a_hi_make * tanh(V(g_a_hi, v4) / vk_a_hi_make);
    I(g_a_hi, v9) <+ (1 - s_a_hi) * i_a_hi_break * tanh(V(g_a_hi, v9) / vk_a_hi_break);
    I(g_a_lo, v4) <+ s_a_lo * i_a_lo_make * tanh(V(g_a_lo, v4) / vk_a_lo_make);
    I(g_a_lo, v9) <+ (1 - s_a_lo) * i_a_lo_break * tanh(V(g_a_lo, v9) / vk_a_lo_break);
    I(g_b_hi, v5) <+ s_b_hi * i_b_hi_make * tanh(V(g_b_hi, v5) / vk_b_hi_make);
    I(g_b_hi, vss) <+ (1 - s_b_hi) * i_b_hi_break * tanh(V(g_b_hi, vss) / vk_b_hi_break);
    I(g_b_lo, v5) <+ s_b_lo * i_b_lo_make * tanh(V(g_b_lo, v5) / vk_b_lo_make);
    I(g_b_lo, vss) <+ (1 - s_b_lo) * i_b_lo_break * tanh(V(g_b_lo, vss) / vk_b_lo_break);

    // SWITCHES
    source_a_lo = smooth_max(V(outa), V(v7));
    source_b_hi = -smooth_max(-V(v2), -V(outb));
    vov_a_hi = overdrive(vt_a_hi, smooth_max(V(v9), V(outa)) - V(g_a_hi));
    vov_a_lo = overdrive(vt_a_lo + gamma_a_lo * (V(v9) - source_a_lo), source_a_lo - V(g_a_lo));
    vov_b_hi = overdrive(vt_b_hi + gamma_b_hi * (source_b_hi - V(vss)), V(g_b_hi) - source_b_hi);
    vov_b_lo = overdrive(vt_b_lo, V(g_b_lo, vss));
    I(v9, outa) <+ channel(k_a_hi, theta_a_hi, vov_a_hi, V(v9, outa));
    I(outa, v7) <+ channel(k_a_lo, theta_a_lo, vov_a_lo, V(outa, v7));
    I(v2, outb) <+ channel(k_b_hi, theta_b_hi, vov_b_hi, V(v2, outb));
    I(outb, vss) <+ channel(k_b_lo, theta_b_lo, vov_b_lo, V(outb, vss));

    // GATE CHARGE
    // The channel's charge, cch times the overdrive, is shared between its two ends.
    I(g_a_hi, v9) <+ cg_a_hi * ddt(V(g_a_hi, v9)) + ddt(-0.5 * cch_a_hi * vov_a_hi);
    I(g_a_hi, outa) <+ cgd_a_hi * ddt(V(g_a_hi, outa)) + ddt(-0.5 * cch_a_hi * vov_a_hi);
    I(g_a_lo, v7) <+ cg_a_lo * ddt(V(g_a_lo, v7)) + ddt(-0.5 * cch_a_lo * vov_a_lo);
    I(g_a_lo, outa) <+ cgd_a_lo * ddt(V(g_a_lo, outa)) + ddt(-0.5 * cch_a_lo * vov_a_lo);
    I(g_b_hi, vss) <+ cg_b_hi * ddt(V(g_b_hi, vss));
    I(g_b_hi, v2) <+ ddt(0.5 * cch_b_hi * vov_b_hi);
    I(g_b_hi, outb) <+ cgd_b_hi * ddt(V(g_b_hi, outb)) + ddt(0.5 * cch_b_hi * vov_b_hi);
    I(g_b_lo, vss) <+ cg_b_lo * ddt(V(g_b_lo, vss)) + ddt(0.5 * cch_b_lo * vov_b_lo);
    I(g_b_lo, outb) <+ cgd_b_lo * ddt(V(g_b_lo, outb)) + ddt(0.5 * cch_b_lo * vov_b_lo);

    // BLEEDERS
    I(outa, v7) <+ V(outa, v7) / r_bleed_a;
    I(outb, vss) <+ V(outb, vss) / r_bleed_b;

    // BIAS AND SHIFTER PULSES
    // The current of the delay stage integrates to one over an edge, so it shapes the pulse.
    en = level(V(bias_en, vss), half);
    I(vdd, vss) <+ en * i_bias;
    I(v9, vss) <+ q_pulse * (abs(V(d_a_hi, vss) - on_a_hi) / td_a_hi + abs(V(d_a_lo, vss) - on_a_lo) / td_a_lo);

    // DECOUPLING AND WIRING
    I(v9, v7) <+ c_v9_v7 * ddt(V(v9, v7));
    I(v7, v4) <+ c_v7_v4 * ddt(V(v7, v4));
    I(v4, vss) <+ c_v4 * ddt(V(v4, vss));
    I(v5, v2) <+ c_v5_v2 * ddt(V(v5, v2));
    I(v2, vss) <+ c_v2 * ddt(V(v2, vss));
    I(v5, vss) <+ c_v5 * ddt(V(v5, vss));
    I(vdd, vss) <+ c_vdd * ddt(V(vdd, vss));
    I(outa, vss) <+ c_out * ddt(V(outa, vss));
    I(outb, vss) <+ c_out * ddt(V(outb, vss));
    I(outa, v9) <+ c_sw_a * ddt(V(outa, v9));
    I(outb, vss) <+ c_sw_b * ddt(V(outb, vss));
  end
endmodule
