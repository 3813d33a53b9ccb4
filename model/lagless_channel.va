// Behavioural model of one lagless-preamp channel, continuous time.
`include "constants.vams"
`include "disciplines.vams"

module lagless_channel(in, out, pre, vref, trim4, trim3, trim2, trim1, trim0, clk_cmp, cmp, vdd, vss);
  inout in, out, pre, vref, trim4, trim3, trim2, trim1, trim0, clk_cmp, cmp, vdd, vss;
  electrical in, out, pre, vref, trim4, trim3, trim2, trim1, trim0, clk_cmp, cmp, vdd, vss;
  electrical feedback, pair, pair_rate, blocked, filter, filter_rate, smooth;

  // PREAMPLIFIER
  parameter real vin = 0.557 from (0:inf);         // V(in) at 27 C
  parameter real vin_tc1 = 0;                      // V/K
  parameter real vin_tc2 = 0;                      // V/K^2
  parameter real rf = 100e3 from (0:inf);
  parameter real rf_tc1 = 0;                       // 1/K
  parameter real cf = 0.2e-12 from (0:inf);
  parameter real f_loop = 14e6 from (0:inf);       // closed-loop pair at Cd 20 pF
  parameter real zeta_loop = 0.9 from (0:inf);
  parameter real tau_zero = 0 from [0:inf);        // zero of T/(1+T), near Rf Cf when fitted
  parameter real k2 = 0;                           // pre's second-order term, 1/V

  // DAC
  parameter real ilsb = 45e-9 from (0:inf);
  parameter real ilsb_tc1 = 0;                     // 1/K

  // SHAPER
  parameter real tau_cr = 46e-9 from (0:inf);
  parameter real f_shaper = 3.5e6 from (0:inf);    // Sallen-Key pair
  parameter real q_shaper = 0.5 from (0:inf);
  parameter real tau_out = 0 from [0:inf);         // RC low-pass behind the loop
  parameter real gain = 1.0;                       // out over pre, in the band
  parameter real baseline = 0.8;
  parameter real k2_out = 0;                       // out's second-order term about the baseline, 1/V
  parameter real k3_out = 0;                       // out's third-order term about the baseline, 1/V^2

  // COMPARATOR AND SUPPLY
  parameter real cmp_offset = 0;
  parameter real cmp_width = 0.5e-3 from (0:inf);  // tanh scale of pre - vref
  parameter real idd = 1.4535e-3;

  real dt, code, rf_t, ilsb_t, w_loop, w_shaper, target, signal, preamp, shaped;

  analog begin
    dt = $temperature - 300.15;
    rf_t = rf * (1 + rf_tc1 * dt);
    ilsb_t = ilsb * (1 + ilsb_tc1 * dt);
    w_loop = 2 * `M_PI * f_loop;
    w_shaper = 2 * `M_PI * f_shaper;

    // Trim pins read at mid-supply
    code = 0.5 * (1 + tanh((V(trim0, vss) - V(vdd, vss) / 2) / 0.02))
         + 1.0 * (1 + tanh((V(trim1, vss) - V(vdd, vss) / 2) / 0.02))
         + 2.0 * (1 + tanh((V(trim2, vss) - V(vdd, vss) / 2) / 0.02))
         + 4.0 * (1 + tanh((V(trim3, vss) - V(vdd, vss) / 2) / 0.02))
         + 8.0 * (1 + tanh((V(trim4, vss) - V(vdd, vss) / 2) / 0.02));

    // Virtual ground at in: the DAC sinks code x Ilsb, the sensor current flows in
    V(in, vss) <+ vin + vin_tc1 * dt + vin_tc2 * dt * dt;
    target = rf_t * (code * ilsb_t - I(in, vss));

    // Feedback pole Rf Cf, then the closed loop: the zero of beta over the pair
    I(feedback) <+ V(feedback) - target + ddt(rf_t * cf * V(feedback));
    I(pair) <+ ddt(V(pair)) / w_loop - V(pair_rate);
    I(pair_rate) <+ ddt(V(pair_rate)) / w_loop + 2 * zeta_loop * V(pair_rate) + V(pair)
                    - V(feedback) - ddt(tau_zero * V(feedback));

    signal = V(pair) - rf_t * code * ilsb_t;
    preamp = V(pair) + k2 * signal * signal;
    V(pre, vss) <+ V(in, vss) + preamp;

    // Shaper: CR on the preamplifier's output, Sallen-Key pair, output RC, gain and curvature about the baseline
    I(blocked) <+ V(blocked) - preamp + ddt(tau_cr * V(blocked));
    I(filter) <+ ddt(V(filter)) / w_shaper - V(filter_rate);
    I(filter_rate) <+ ddt(V(filter_rate)) / w_shaper + V(filter_rate) / q_shaper + V(filter)
                      - (preamp - V(blocked));
    I(smooth) <+ V(smooth) - V(filter) + ddt(tau_out * V(smooth));
    shaped = gain * V(smooth);
    V(out, vss) <+ baseline + shaped + k2_out * shaped * shaped + k3_out * shaped * shaped * shaped;

    // Comparator, continuous
    V(cmp, vss) <+ V(vdd, vss) / 2 * (1 + tanh((V(pre, vss) - V(vref, vss) - cmp_offset) / cmp_width));

    // Idle supply current
    I(vdd, vss) <+ idd;
  end
endmodule
