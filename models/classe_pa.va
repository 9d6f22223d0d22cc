// Behavioural model of the Class-E stage, its output network and the load-power detector.
`include "constants.vams"
`include "disciplines.vams"

module classe_pa_model(b0, b1, b2, b3, det, vpa, vdd, vss, pload);
    input b0, b1, b2, b3;
    output det, pload;
    inout vpa, vdd, vss;
    electrical b0, b1, b2, b3, det, vpa, vdd, vss, pload, x;

    // Operating frequency and load
    parameter real freq = 2.44e9 from (0:inf);
    parameter real r_load = 50 from (0:inf);

    // Block benches at the reference point
    parameter real t_ref = 27;                        // C
    parameter real vdd_ref = 1.8 from (0:inf);
    parameter real r_in = 16 from (0:inf);            // network's input resistance at the drain
    parameter real x_in = 11.5;                       // and its excess reactance
    parameter real eta_net = 0.7 from (0:1];          // network efficiency into the load
    parameter real eta_tc = 0;                        // 1/K
    parameter real ron_cas = 1.6 from [0:inf);        // cascode's on-resistance, gates at vdd_ref
    parameter real ron_sw = 0.8 from (0:inf);         // switch's on-resistance, gates at vdd_ref
    parameter real vt_sw = 0.45;                      // switch's threshold in Ron = k / (Vg - Vt)
    parameter real cas_vdd = 0;                       // d ln(ron_cas) / d vdd, 1/V
    parameter real ron_tc = 0;                        // d ln(Ron) / dT, 1/K
    parameter real gate_high = 1.8;                   // switch gates' mean level while on, at RF
    parameter real gateb_high = 1.8;
    parameter real gate_on = 0.5 from [0:1];          // share of the period that they are above vdd/2
    parameter real gateb_on = 0.5 from [0:1];
    parameter real share_b = 0.8 from [0:1];          // share of the switch's width on gateb
    parameter real c_0 = 4.4e-12 from (0:inf);        // drain capacitance at code 0
    parameter real c_b0 = 45e-15 from [0:inf);        // step of each bit
    parameter real c_b1 = 90e-15 from [0:inf);
    parameter real c_b2 = 180e-15 from [0:inf);
    parameter real c_b3 = 360e-15 from [0:inf);
    parameter real ce_0 = 3.9e-12 from [0:inf);       // capacitances that hold the drain's energy
    parameter real ce_b0 = 45e-15 from [0:inf);       // at the cap bench's top, code 0 and each bit
    parameter real ce_b1 = 90e-15 from [0:inf);
    parameter real ce_b2 = 180e-15 from [0:inf);
    parameter real ce_b3 = 360e-15 from [0:inf);
    parameter real g_b0 = 0 from [0:inf);             // bank's conductance step of each bit at freq
    parameter real g_b1 = 0 from [0:inf);
    parameter real g_b2 = 0 from [0:inf);
    parameter real g_b3 = 0 from [0:inf);
    parameter real c_opt = 0.92e-12 from (0:inf);     // Sokal's finite-Q C1 at r_in
    parameter real c_mid = 4e-12 from (0:inf);        // common node's capacitance, switch off
    parameter real v_mid = 1.0 from [0:inf);          // its level where the cascode stops conducting
    parameter real g_mid = 0 from [0:inf);            // admittance of the coil to ground at freq
    parameter real b_mid = 0;
    parameter real idd_ref = 14e-3 from [0:inf);      // core-rail current
    parameter real det_0 = 0.1;                       // detector reading against load amplitude
    parameter real det_1 = 0.6;
    parameter real det_2 = 0;
    parameter real det_3 = 0;
    parameter real det_tau = 1e-9 from (0:inf);       // about the detector filter's two poles, 0.42 and 0.36 ns
    parameter real det_r = 220 from (0:inf);          // detector's output resistance

    // Fitted once across the corner runs
    parameter real k_p = 0.97 from (0:inf);           // fundamental power constant
    parameter real a_ron = 3.4 from [0:inf);          // stack loss against Ron/R
    parameter real k_cv = 0.18 from [0:inf);          // share of the stack's turn-on loss taken from the fundamental
    parameter real k_bank = 0.5 from [0:inf);         // and of the bank's
    parameter real a_on = 2.9;                        // turn-on voltage over vpa: a_on - b_on X/R
    parameter real b_on = 1.3;
    parameter real b_cond = 1.365 from [0:inf);       // conduction loss against Ron/R

    // Bit threshold at half the core rail, 20 mV wide
    parameter real v_bit = 0.02 from (0:inf);
    // Least overdrive and on-fraction, which keep a starved switch's resistance finite
    parameter real v_ov_min = 0.01 from (0:inf);
    parameter real on_min = 0.05 from (0:1];

    real v_pa, v_dd, dv, dtemp, bit0, bit1, bit2, bit3, c_d, g_bank, v_ov, on, ron, eta;
    real ce_bank, v_on, p_cv, p_cvb, v_m, rho, p_mid, p_0, beta, p_fund, p_bank, p_cond, p_load;
    real amplitude, reading;

    analog begin
        v_pa = max(V(vpa, vss), 0);
        v_dd = V(vdd, vss);
        dv = v_dd - vdd_ref;
        dtemp = $temperature - `P_CELSIUS0 - t_ref;

        // Code from the bank's bit inputs
        bit0 = 0.5 * (1 + tanh((V(b0, vss) - 0.5 * v_dd) / v_bit));
        bit1 = 0.5 * (1 + tanh((V(b1, vss) - 0.5 * v_dd) / v_bit));
        bit2 = 0.5 * (1 + tanh((V(b2, vss) - 0.5 * v_dd) / v_bit));
        bit3 = 0.5 * (1 + tanh((V(b3, vss) - 0.5 * v_dd) / v_bit));

        // Drain capacitance, the bank's energy capacitance and its conductance at the code
        c_d = c_0 + bit0 * c_b0 + bit1 * c_b1 + bit2 * c_b2 + bit3 * c_b3;
        ce_bank = bit0 * ce_b0 + bit1 * ce_b1 + bit2 * ce_b2 + bit3 * ce_b3;
        g_bank = bit0 * g_b0 + bit1 * g_b1 + bit2 * g_b2 + bit3 * g_b3;

        // Stack at the gates' drive: the switch's overdrive weighted by its segments' widths, and
        // the period's charge carried in the on-fraction, so its loss scales as 1/(2 on)
        v_ov = max((1 - share_b) * max(gate_high + dv - vt_sw, 0) + share_b * max(gateb_high + dv - vt_sw, 0),
                   v_ov_min);
        on = max((1 - share_b) * gate_on + share_b * gateb_on, on_min);
        ron = (ron_cas * exp(cas_vdd * dv) + ron_sw * (vdd_ref - vt_sw) / v_ov) * exp(ron_tc * dtemp) * 0.5 / on;
        eta = min(max(eta_net * (1 + eta_tc * dtemp), 1e-3), 1);

        // Drain voltage at turn-on, zero where c_d is the Class-E optimum; the stack's and the
        // bank's energy at it are discharged into the switch
        v_on = v_pa * max(a_on - b_on * x_in / r_in, 0) * (1 - c_opt / c_d);
        p_cv = 0.5 * ce_0 * v_on * v_on * freq;
        p_cvb = 0.5 * ce_bank * v_on * v_on * freq;

        // Common node: its charge at v_m, less what the coil's susceptance returns before
        // turn-on, is discharged into the switch; the coil's loss is taken at half of v_m
        v_m = max(v_mid + dv, 0);
        rho = 1 + b_mid / (`M_TWO_PI * freq * c_mid);
        p_mid = 0.5 * c_mid * v_m * v_m * rho * rho * freq + 0.125 * g_mid * v_m * v_m;

        // Fundamental into R + jX, scaled by the square of the switch's conduction fundamental at
        // its on-fraction, less the stack's loss and shares of the turn-on losses, shared with the
        // bank's resistance, whose loss is g_bank |V_d1|^2 / 2 with |V_d1|^2 = 2 P_fund (R^2 + X^2) / R
        p_0 = k_p * v_pa * v_pa * r_in / (r_in * r_in + x_in * x_in) * pow(sin(`M_PI * on), 2)
              / (1 + a_ron * ron / r_in);
        beta = g_bank * (r_in * r_in + x_in * x_in) / r_in;
        p_fund = max(p_0 - k_cv * (p_cv + p_mid) - k_bank * p_cvb, 0) / (1 + beta);
        p_bank = beta * p_fund;
        p_cond = b_cond * ron / r_in * p_fund;
        p_load = eta * p_fund;

        // Rails
        I(vpa, vss) <+ (p_fund + p_bank + p_cv + p_cvb + p_mid + p_cond) / max(v_pa, 1e-3);
        I(vdd, vss) <+ idd_ref * v_dd / vdd_ref;

        // Detector reading of the load's peak amplitude, settling through one pole
        // The 1 mV floor keeps the square root's slope finite at zero power, where the supply ramp starts.
        amplitude = sqrt(2 * r_load * p_load + 1e-6);
        reading = det_0 + amplitude * (det_1 + amplitude * (det_2 + amplitude * det_3));
        I(x, vss) <+ (V(x, vss) - reading) / det_r + det_tau / det_r * ddt(V(x, vss));
        I(det, x) <+ V(det, x) / det_r;

        // Load power in dBm, for observation
        V(pload, vss) <+ 10 * log(max(p_load, 1e-12) / 1e-3);
    end
endmodule
