`include "constants.vams"
`include "disciplines.vams"

module satrel_model(VDD, VSS, INP, INN, OUTP, OUTN, GAIN0, GAIN1, TEST, TSEL, IBIAS);
    inout VDD, VSS, INP, INN, OUTP, OUTN, GAIN0, GAIN1, TEST, TSEL, IBIAS;
    electrical VDD, VSS, INP, INN, OUTP, OUTN, GAIN0, GAIN1, TEST, TSEL, IBIAS;
    electrical level, slope, swing, voltage_noise, current_noise;

    // TRANSIMPEDANCE PER CODE
    parameter real zt0 = 928e3 from (0:inf);
    parameter real zt1 = 222e3 from (0:inf);
    parameter real zt2 = 36.0e3 from (0:inf);
    parameter real zt3 = 29.2e3 from (0:inf);

    // POLE PAIR PER CODE
    parameter real fn0 = 248e3 from (0:inf);
    parameter real fn1 = 488e3 from (0:inf);
    parameter real fn2 = 976e3 from (0:inf);
    parameter real fn3 = 1.03e6 from (0:inf);
    parameter real q0 = 0.33 from (0:inf);
    parameter real q1 = 0.52 from (0:inf);
    parameter real q2 = 0.61 from (0:inf);
    parameter real q3 = 0.60 from (0:inf);

    // COMPRESSION PER CODE
    parameter real kq0 = 0;
    parameter real kq1 = 0;
    parameter real kq2 = 0;
    parameter real kq3 = 0;
    parameter real kc0 = 0 from [0:inf);
    parameter real kc1 = 0 from [0:inf);
    parameter real kc2 = 0 from [0:inf);
    parameter real kc3 = 0 from [0:inf);

    // FEEDBACK RESISTANCE PER CODE
    parameter real rf0 = 1.0e6 from (0:inf);
    parameter real rf1 = 250e3 from (0:inf);
    parameter real rf2 = 53e3 from (0:inf);
    parameter real rf3 = 46e3 from (0:inf);

    // INPUTS
    parameter real cin = 0.13e-12 from [0:inf);
    parameter real cdiode = 10e-12 from [0:inf); // the photodiode that the poles were fitted with
    parameter real vicm = 0.56;
    parameter real gsense = 1e-3 from (0:inf);   // 1 kOhm on the 10 pF photodiode, a 16 MHz pole

    // NOISE
    parameter real en_white = 30e-9 from [0:inf);
    parameter real en_corner = 1e3 from [0:inf);

    // OUTPUTS
    parameter real vocm = 0.56;
    parameter real rout = 1e3 from (0:inf);

    // PINS AND SUPPLY
    parameter real iref = 1e-6 from (0:inf);
    parameter real vsg_bias = 0.55 from (0:inf);
    parameter real gbias = 20e-6 from (0:inf);
    parameter real test_ratio = 0.1 from [0:1];
    parameter real isupply = 13.4e-6 from [0:inf);
    parameter real vlogic = 0.02 from (0:inf);

    real b0, b1, w0, w1, w2, w3;
    real zt, first, second, tau, kq, kc, rf;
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
        kq = w0*kq0 + w1*kq1 + w2*kq2 + w3*kq3;
        kc = w0*kc0 + w1*kc1 + w2*kc2 + w3*kc3;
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

        // COMPRESSION
        // The output swing solves level = swing + kq swing^2 + kc swing^3.
        I(swing, VSS) <+ V(swing, VSS) + kq*pow(V(swing, VSS), 2) + kc*pow(V(swing, VSS), 3) - V(level, VSS);

        // OUTPUTS AND SUPPLY
        I(OUTP, VSS) <+ (V(OUTP, VSS) - vocm - 0.5*V(swing, VSS))/rout;
        I(OUTN, VSS) <+ (V(OUTN, VSS) - vocm + 0.5*V(swing, VSS))/rout;
        I(VDD, VSS) <+ isupply;
    end
endmodule
