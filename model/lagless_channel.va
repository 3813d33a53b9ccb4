// Behavioural model of one lagless-preamp channel, continuous time.
`include "constants.vams"
`include "disciplines.vams"

module lagless_channel(in, out, pre, vref, trim4, trim3, trim2, trim1, trim0, clk_cmp, cmp, range, pd, vdd, vss);
  inout in, out, pre, vref, trim4, trim3, trim2, trim1, trim0, clk_cmp, cmp, range, pd, vdd, vss;
  electrical in, out, pre, vref, trim4, trim3, trim2, trim1, trim0, clk_cmp, cmp, range, pd, vdd, vss;
  electrical feedback, pair, pair_rate, feedback_low, pair_low, pair_rate_low, blocked, filter, filter_rate, smooth;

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

  // LOW RANGE
  parameter real rf_low = 25e3 from (0:inf);
  parameter real cf_low = 0.8e-12 from (0:inf);
  parameter real f_loop_low = 14e6 from (0:inf);
  parameter real zeta_loop_low = 0.9 from (0:inf);
  parameter real tau_zero_low = 0 from [0:inf);
  parameter real k2_low = 0;
  parameter real ilsb_low = 180e-9 from (0:inf);
  parameter real idd_low = 1.47e-3;

  // DAC
  parameter real ilsb = 45e-9 from (0:inf);
  parameter real ilsb_tc1 = 0;                     // 1/K

  // SHAPER
  parameter real tau_cr = 46e-9 from (0:inf);
  parameter real f_shaper = 3.5e6 from (0:inf);    // Sallen-Key pair
  parameter real q_shaper = 0.5 from (0:inf);
  parameter real tau_out = 0 from [0:inf);         // RC low-pass behind the loop
  parameter real gain = 1.0;                       // out over pre, in the band
  parameter real gain_low = 1.0;                   // the same in the low range
  parameter real baseline = 0.8;
  parameter real k2_out = 0;                       // out's second-order term about the baseline, 1/V
  parameter real k3_out = 0;                       // out's third-order term about the baseline, 1/V^2

  // COMPARATOR AND SUPPLY
  parameter real cmp_offset = 0;
  parameter real cmp_width = 0.5e-3 from (0:inf);  // tanh scale of pre - vref
  parameter real idd = 1.48e-3;
  parameter real idd_off = 0;                      // in power-down

  real dt, code, low, on, temperature_rf, temperature_dac, target, target_low, signal, signal_low, preamp, shaped;
  real w_loop, w_loop_low, w_shaper;

  analog begin
    dt = $temperature - 300.15;
    temperature_rf = 1 + rf_tc1 * dt;
    temperature_dac = 1 + ilsb_tc1 * dt;
    w_loop = 2 * `M_PI * f_loop;
    w_loop_low = 2 * `M_PI * f_loop_low;
    w_shaper = 2 * `M_PI * f_shaper;

    // Trim, range and power-down pins read at mid-supply
    code = 0.5 * (1 + tanh((V(trim0, vss) - V(vdd, vss) / 2) / 0.02))
         + 1.0 * (1 + tanh((V(trim1, vss) - V(vdd, vss) / 2) / 0.02))
         + 2.0 * (1 + tanh((V(trim2, vss) - V(vdd, vss) / 2) / 0.02))
         + 4.0 * (1 + tanh((V(trim3, vss) - V(vdd, vss) / 2) / 0.02))
         + 8.0 * (1 + tanh((V(trim4, vss) - V(vdd, vss) / 2) / 0.02));
    low = 0.5 * (1 + tanh((V(range, vss) - V(vdd, vss) / 2) / 0.02));
    on = 0.5 * (1 - tanh((V(pd, vss) - V(vdd, vss) / 2) / 0.02));

    // Virtual ground at in: the DAC sinks code x Ilsb, the sensor current flows in
    V(in, vss) <+ on * (vin + vin_tc1 * dt + vin_tc2 * dt * dt);
    target = rf * temperature_rf * (code * ilsb * temperature_dac - I(in, vss));
    target_low = rf_low * temperature_rf * (code * ilsb_low * temperature_dac - I(in, vss));

    // Feedback pole Rf Cf, then the closed loop: the zero of beta over the pair. Both ranges run
    // side by side, because coefficients that follow the range pin inside ddt() stall the time step.
    I(feedback) <+ V(feedback) - target + ddt(rf * temperature_rf * cf * V(feedback));
    I(pair) <+ ddt(V(pair)) / w_loop - V(pair_rate);
    I(pair_rate) <+ ddt(V(pair_rate)) / w_loop + 2 * zeta_loop * V(pair_rate) + V(pair)
                    - V(feedback) - ddt(tau_zero * V(feedback));
    I(feedback_low) <+ V(feedback_low) - target_low + ddt(rf_low * temperature_rf * cf_low * V(feedback_low));
    I(pair_low) <+ ddt(V(pair_low)) / w_loop_low - V(pair_rate_low);
    I(pair_rate_low) <+ ddt(V(pair_rate_low)) / w_loop_low + 2 * zeta_loop_low * V(pair_rate_low) + V(pair_low)
                        - V(feedback_low) - ddt(tau_zero_low * V(feedback_low));

    signal = V(pair) - rf * temperature_rf * code * ilsb * temperature_dac;
    signal_low = V(pair_low) - rf_low * temperature_rf * code * ilsb_low * temperature_dac;
    preamp = (1 - low) * (V(pair) + k2 * signal * signal) + low * (V(pair_low) + k2_low * signal_low * signal_low);
    V(pre, vss) <+ V(in, vss) + on * preamp;

    // Shaper: CR on the preamplifier's output, Sallen-Key pair, output RC, gain and curvature about the baseline
    I(blocked) <+ V(blocked) - preamp + ddt(tau_cr * V(blocked));
    I(filter) <+ ddt(V(filter)) / w_shaper - V(filter_rate);
    I(filter_rate) <+ ddt(V(filter_rate)) / w_shaper + V(filter_rate) / q_shaper + V(filter)
                      - (preamp - V(blocked));
    I(smooth) <+ V(smooth) - V(filter) + ddt(tau_out * V(smooth));
    shaped = ((1 - low) * gain + low * gain_low) * V(smooth);
    V(out, vss) <+ on * (baseline + shaped + k2_out * shaped * shaped + k3_out * shaped * shaped * shaped);

    // Comparator, continuous, held low in power-down
    V(cmp, vss) <+ on * V(vdd, vss) / 2 * (1 + tanh((V(pre, vss) - V(vref, vss) - cmp_offset) / cmp_width));

    // Idle supply current
    I(vdd, vss) <+ on * (idd + low * (idd_low - idd)) + (1 - on) * idd_off;
  end
endmodule
