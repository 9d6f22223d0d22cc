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
    parameter real ron_ref = 2.4 from (0:inf);        // stack on-resistance
    parameter real ron_vdd = 0;                       // d ln(Ron) / d vdd, 1/V
    parameter real ron_tc = 0;                        // d ln(Ron) / dT, 1/K
    parameter real c_0 = 4.4e-12 from (0:inf);        // drain capacitance at code 0
    parameter real c_b0 = 45e-15 from [0:inf);        // step of each bit
    parameter real c_b1 = 90e-15 from [0:inf);
    parameter real c_b2 = 180e-15 from [0:inf);
    parameter real c_b3 = 360e-15 from [0:inf);
    parameter real c_opt = 0.92e-12 from (0:inf);     // Sokal's finite-Q C1 at r_in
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
    parameter real k_cv = 0.18 from [0:inf);          // share of the turn-on loss taken from the fundamental
    parameter real a_on = 2.9;                        // turn-on voltage over vpa: a_on - b_on X/R
    parameter real b_on = 1.3;
    parameter real b_cond = 1.365 from [0:inf);       // conduction loss against Ron/R

    // Bit threshold at half the core rail, 20 mV wide
    parameter real v_bit = 0.02 from (0:inf);

    real v_pa, v_dd, dtemp, bit0, bit1, bit2, bit3, c_d, ron, eta, v_on, p_cv, p_fund, p_cond, p_load;
    real amplitude, reading;

    analog begin
        v_pa = max(V(vpa, vss), 0);
        v_dd = V(vdd, vss);
        dtemp = $temperature - `P_CELSIUS0 - t_ref;

        // Code from the bank's bit inputs
        bit0 = 0.5 * (1 + tanh((V(b0, vss) - 0.5 * v_dd) / v_bit));
        bit1 = 0.5 * (1 + tanh((V(b1, vss) - 0.5 * v_dd) / v_bit));
        bit2 = 0.5 * (1 + tanh((V(b2, vss) - 0.5 * v_dd) / v_bit));
        bit3 = 0.5 * (1 + tanh((V(b3, vss) - 0.5 * v_dd) / v_bit));

        // Drain capacitance of the code
        c_d = c_0 + bit0 * c_b0 + bit1 * c_b1 + bit2 * c_b2 + bit3 * c_b3;

        // Stack and network against vdd and temperature
        ron = ron_ref * exp(ron_vdd * (v_dd - vdd_ref) + ron_tc * dtemp);
        eta = min(max(eta_net * (1 + eta_tc * dtemp), 1e-3), 1);

        // Drain voltage at turn-on, zero where c_d is the Class-E optimum, discharged into the switch
        v_on = v_pa * max(a_on - b_on * x_in / r_in, 0) * (1 - c_opt / c_d);
        p_cv = 0.5 * c_d * v_on * v_on * freq;

        // Fundamental into R + jX, less the stack's and the turn-on losses
        p_fund = max(k_p * v_pa * v_pa * r_in / (r_in * r_in + x_in * x_in) / (1 + a_ron * ron / r_in)
                     - k_cv * p_cv, 0);
        p_cond = b_cond * ron / r_in * p_fund;
        p_load = eta * p_fund;

        // Rails
        I(vpa, vss) <+ (p_fund + p_cv + p_cond) / max(v_pa, 1e-3);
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
