`include "constants.vams"
`include "disciplines.vams"

module satrel_model(VDD, VSS, INP, INN, OUTP, OUTN, GAIN0, GAIN1, TEST, TSEL, IBIAS);
    inout VDD, VSS, INP, INN, OUTP, OUTN, GAIN0, GAIN1, TEST, TSEL, IBIAS;
    electrical VDD, VSS, INP, INN, OUTP, OUTN, GAIN0, GAIN1, TEST, TSEL, IBIAS;
    electrical level, slope, swing, voltage_noise, current_noise;

    // TRANSIMPEDANCE PER CODE
    parameter real zt0 = 919e3 from (0:inf);
    parameter real zt1 = 221e3 from (0:inf);
    parameter real zt2 = 37.5e3 from (0:inf);
    parameter real zt3 = 30.8e3 from (0:inf);

    // POLE PAIR PER CODE
    parameter real fn0 = 303e3 from (0:inf);
    parameter real fn1 = 601e3 from (0:inf);
    parameter real fn2 = 1.23e6 from (0:inf);
    parameter real fn3 = 1.31e6 from (0:inf);
    parameter real q0 = 0.326 from (0:inf);
    parameter real q1 = 0.515 from (0:inf);
    parameter real q2 = 0.579 from (0:inf);
    parameter real q3 = 0.564 from (0:inf);

    // OUTPUT SWING PER CODE
    // level = swing (1 + k1 x + k2 x^2 + ... + k6 x^6), with x = |swing|/span and span the output
    // at the code's ambient limit, where the fit ends. The defaults are the model bench's fit at tt
    // (signoff sim model on 2aaaf4e, the three drawn blocks extracted), to three digits.
    parameter real k1_0 = -0.000883;
    parameter real k2_0 = 0.0276;
    parameter real k3_0 = -0.117;
    parameter real k4_0 = 0.238;
    parameter real k5_0 = -0.229;
    parameter real k6_0 = 0.0854;
    parameter real k1_1 = -0.00321;
    parameter real k2_1 = 0.0291;
    parameter real k3_1 = -0.121;
    parameter real k4_1 = 0.243;
    parameter real k5_1 = -0.234;
    parameter real k6_1 = 0.0873;
    parameter real k1_2 = -0.0248;
    parameter real k2_2 = 0.0469;
    parameter real k3_2 = -0.141;
    parameter real k4_2 = 0.284;
    parameter real k5_2 = -0.275;
    parameter real k6_2 = 0.104;
    parameter real k1_3 = -0.0319;
    parameter real k2_3 = 0.056;
    parameter real k3_3 = -0.15;
    parameter real k4_3 = 0.3;
    parameter real k5_3 = -0.291;
    parameter real k6_3 = 0.111;
    parameter real span0 = 0.195 from (0:inf);
    parameter real span1 = 0.191 from (0:inf);
    parameter real span2 = 0.165 from (0:inf);
    parameter real span3 = 0.159 from (0:inf);

    // FEEDBACK RESISTANCE PER CODE
    parameter real rf0 = 1e6 from (0:inf);
    parameter real rf1 = 250e3 from (0:inf);
    parameter real rf2 = 53.1e3 from (0:inf);
    parameter real rf3 = 45.8e3 from (0:inf);

    // INPUTS
    parameter real cin = 2.2e-13 from [0:inf);
    parameter real cdiode = 1e-11 from [0:inf); // the photodiode that the poles were fitted with
    parameter real vicm = 0.581;
    parameter real gsense = 1e-3 from (0:inf);   // 1 kOhm on the 10 pF photodiode, a 16 MHz pole

    // NOISE
    parameter real en_white = 2.52e-08 from [0:inf);
    parameter real en_corner = 4.39e4 from [0:inf);

    // OUTPUTS
    parameter real vocm = 0.581;
    parameter real rout = 1e3 from (0:inf);

    // PINS AND SUPPLY
    parameter real iref = 1e-6 from (0:inf);
    parameter real vsg_bias = 0.546 from (0:inf);
    parameter real gbias = 20e-6 from (0:inf);
    parameter real test_ratio = 0.1 from [0:1];
    parameter real isupply = 1.81e-05 from [0:inf);
    parameter real vlogic = 0.02 from (0:inf);

    real b0, b1, w0, w1, w2, w3;
    real zt, first, second, tau, k1, k2, k3, k4, k5, k6, span, rf;
    real x, end_level, end_slope, level_of_swing;
    real iin, ibias, test_on, to_inn;

    analog begin
        // CODE WEIGHTS
        // The pins pick the code through smooth steps, so the model stays continuous.
        b0 = 0.5*(1 + tanh((V(GAIN0, VSS) - 0.5*V(VDD, VSS))/vlogic));
        b1 = 0.5*(1 + tanh((V(GAIN1, VSS) - 0.5*V(VDD, VSS))/vlogic));
        w0 = (1 - b0)*(1 - b1);
        w1 = b0*(1 - b1);
        w2 = (1 - b0)*b1;
        w3 = b0*b1;
        zt = w0*zt0 + w1*zt1 + w2*zt2 + w3*zt3;
        first = w0/(2*`M_PI*fn0*q0) + w1/(2*`M_PI*fn1*q1) + w2/(2*`M_PI*fn2*q2) + w3/(2*`M_PI*fn3*q3);
        second = w0/pow(2*`M_PI*fn0, 2) + w1/pow(2*`M_PI*fn1, 2) + w2/pow(2*`M_PI*fn2, 2) + w3/pow(2*`M_PI*fn3, 2);
        k1 = w0*k1_0 + w1*k1_1 + w2*k1_2 + w3*k1_3;
        k2 = w0*k2_0 + w1*k2_1 + w2*k2_2 + w3*k2_3;
        k3 = w0*k3_0 + w1*k3_1 + w2*k3_2 + w3*k3_3;
        k4 = w0*k4_0 + w1*k4_1 + w2*k4_2 + w3*k4_3;
        k5 = w0*k5_0 + w1*k5_1 + w2*k5_2 + w3*k5_3;
        k6 = w0*k6_0 + w1*k6_1 + w2*k6_2 + w3*k6_3;
        span = w0*span0 + w1*span1 + w2*span2 + w3*span3;
        rf = w0*rf0 + w1*rf1 + w2*rf2 + w3*rf3;

        // INPUT SENSE
        // Each input is a virtual ground at vicm. The differential current is what the
        // channel amplifies, and the common-mode current is absorbed.
        I(INP, VSS) <+ gsense*(V(INP, VSS) - vicm) + cin*ddt(V(INP, VSS));
        I(INN, VSS) <+ gsense*(V(INN, VSS) - vicm) + cin*ddt(V(INN, VSS));
        iin = gsense*V(INP, INN);

        // TEST CURRENT
        ibias = iref + gbias*(V(VDD, IBIAS) - vsg_bias);
        I(VDD, IBIAS) <+ ibias;
        test_on = 0.5*(1 + tanh((V(TEST, VSS) - 0.5*V(VDD, VSS))/vlogic));
        to_inn = 0.5*(1 + tanh((V(TSEL, VSS) - 0.5*V(VDD, VSS))/vlogic));
        I(VDD, INP) <+ test_ratio*max(ibias, 0)*test_on*(1 - to_inn);
        I(VDD, INN) <+ test_ratio*max(ibias, 0)*test_on*to_inn;

        // TRANSIMPEDANCE AND POLE PAIR
        // level + first*d(level)/dt + second*d2(level)/dt2 = zt*iin, with slope = tau*d(level)/dt
        // held on its own node and tau = sqrt(second), so that both nodes keep volt-sized values.
        // Each branch is a unit conductance, so its current is the equation. The pins hold the
        // coefficients still during a run, so they may sit inside ddt.
        tau = sqrt(second);
        I(slope, VSS) <+ V(slope, VSS) - ddt(tau*V(level, VSS));
        I(level, VSS) <+ V(level, VSS) + first/tau*V(slope, VSS) + ddt(tau*V(slope, VSS)) - zt*iin;

        // INPUT-REFERRED NOISE
        // A current added to the level equation acts as an input current through zt: both
        // feedback resistors, and the amplifier's voltage noise over rf and across the input
        // capacitance. OpenVAF drops a noise source that is scaled inside a contribution, so
        // each source sits on its own node of unit conductance, whose voltage carries it.
        I(voltage_noise, VSS) <+ V(voltage_noise, VSS);
        I(voltage_noise, VSS) <+ white_noise(en_white*en_white, "amplifier");
        I(voltage_noise, VSS) <+ flicker_noise(en_white*en_white*en_corner, 1, "amplifier_flicker");
        I(current_noise, VSS) <+ V(current_noise, VSS);
        I(current_noise, VSS) <+ white_noise(8*`P_K*$temperature/rf, "feedback");
        I(level, VSS) <+ zt*(V(current_noise, VSS) + V(voltage_noise, VSS)/rf)
            + ddt(zt*(cdiode + cin)*V(voltage_noise, VSS));

        // OUTPUT SWING
        // The swing node solves level = f(swing). f is odd, because a current into INN mirrors
        // one into INP. Within the span f is the fitted polynomial, and past it f goes on at the
        // polynomial's end slope to stay monotonic, so the solution is unique. The transistors
        // leave saturation past the span, where the model no longer holds.
        x = abs(V(swing, VSS))/span;
        if (x <= 1) begin
            level_of_swing = V(swing, VSS)*(1 + x*(k1 + x*(k2 + x*(k3 + x*(k4 + x*(k5 + x*k6))))));
        end else begin
            end_level = span*(1 + k1 + k2 + k3 + k4 + k5 + k6);
            end_slope = 1 + 2*k1 + 3*k2 + 4*k3 + 5*k4 + 6*k5 + 7*k6;
            if (V(swing, VSS) > 0)
                level_of_swing = end_level + end_slope*(V(swing, VSS) - span);
            else
                level_of_swing = -end_level + end_slope*(V(swing, VSS) + span);
        end
        I(swing, VSS) <+ level_of_swing - V(level, VSS);

        // OUTPUTS AND SUPPLY
        I(OUTP, VSS) <+ (V(OUTP, VSS) - vocm - 0.5*V(swing, VSS))/rout;
        I(OUTN, VSS) <+ (V(OUTN, VSS) - vocm + 0.5*V(swing, VSS))/rout;
        I(VDD, VSS) <+ isupply;
    end
endmodule
