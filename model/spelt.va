// Behavioural model of the SPELT LNA macro at 2.44 GHz, pin for pin with the top cell.
`include "constants.vams"
`include "disciplines.vams"

module spelt_va(VDD, VSS, VREF, EN, TEST, GAIN, RFIN, RFOUT, ATEST);
    inout VDD, VSS, VREF, EN, TEST, GAIN, RFIN, RFOUT, ATEST;
    electrical VDD, VSS, VREF, EN, TEST, GAIN, RFIN, RFOUT, ATEST;
    electrical noisy, series, tuned, held, drive;
    branch (series, tuned) input_coil;
    branch (RFOUT, VSS) output_coil;

    // INPUT IMPEDANCE, a series R-L-C fitted across the band
    parameter real rin = 50 from (0:inf);          // ohm
    parameter real lin = 1n from [0:inf);          // H
    parameter real cin = 1p from (0:inf);          // F

    // TRANSFER
    parameter real rx = 100 from (0:inf);          // ohm, Q1's base voltage per input current
    parameter real gm = 0.1 from [0:inf);          // S, output current per Q1 base voltage
    parameter real vip3 = 0.1 from (0:inf);        // V, Q1 base amplitude at the third-order intercept
    parameter real mbias = 0 from [0:inf);         // 1/V^2, gain lost to the bias per mean square base voltage
    parameter real tbias = 20n from (0:inf);       // s, settling of the bias under drive

    // OUTPUT ADMITTANCE, a parallel G-C-L fitted across the band
    parameter real gout = 1m from [0:inf);         // S
    parameter real cout = 0 from [0:inf);          // F
    parameter real lout = 1u from (0:inf);         // H

    // NOISE
    parameter real nf = 3 from [0:inf);            // dB, with a 50 ohm source at 290 K

    // DETECTOR AND TEST PIN
    parameter real kdet = 0.86 from (0:inf);       // RFOUT to follower base, CCD over the base's own capacitance
    parameter real ndet = 1 from (0:inf);          // follower's emission coefficient
    parameter real tdet = 1n from (0:inf);         // s, small-signal settling of the hold node
    parameter real vrep = 1.2;                     // V, replica level at ATEST
    parameter real voff = 0;                       // V, detector minus replica with no RF
    parameter real rtest = 1k from (0:inf);        // ohm, follower and gates seen from ATEST

    // SUPPLY
    parameter real idd = 7m from [0:inf);          // A, normal mode
    parameter real idd_low = 1m from [0:inf);      // A, low gain

    // LOW GAIN: the core with Q1 off, in the forms above
    parameter real rin_low = 10 from (0:inf);      // ohm
    parameter real lin_low = 0 from [0:inf);       // H
    parameter real cin_low = 1 from (0:inf);       // F
    parameter real gout_low = 0 from [0:inf);      // S
    parameter real cout_low = 0 from [0:inf);      // F
    parameter real lout_low = 1 from (0:inf);      // H

    // BYPASS ON: each admittance entry at 2.44 GHz as G + C d/dt. The
    // switches off are part of the fits above.
    parameter real g11 = 0, c11 = 0, g12 = 0, c12 = 0;
    parameter real g21 = 0, c21 = 0, g22 = 0, c22 = 0;
    parameter real vbyp = 1 from (0:inf);          // V, RFIN amplitude scale of the forward limiter

    real vt, enable, test, high, on, iin, vbase, vsat, vnoise2, level, bias;
    real r, l, c, g, cp, lp, vlimit;

    analog begin
        vt = $vt($temperature);
        enable = 0.5*(1 + tanh((V(EN, VSS) - 0.5*V(VDD, VSS))/0.05));
        test = 0.5*(1 + tanh((V(TEST, VSS) - 0.5*V(VDD, VSS))/0.05));
        high = 0.5*(1 + tanh((V(GAIN, VSS) - 0.5*V(VDD, VSS))/0.05));

        // GAIN is static, so each element takes its mode's value. The
        // coefficients go inside ddt, because OpenVAF gives a ddt with a
        // voltage-dependent factor outside it an implicit equation of its
        // own, and those moved the detector slope by 0.12 mV/dB in high gain.
        r = high*rin + (1 - high)*rin_low;
        l = high*lin + (1 - high)*lin_low;
        c = high*cin + (1 - high)*cin_low;
        g = high*gout + (1 - high)*gout_low;
        cp = high*cout + (1 - high)*cout_low;
        lp = high*lout + (1 - high)*lout_low;

        // input noise, referred to the 50 ohm source
        vnoise2 = 4*`P_K*290*50*(pow(10, nf/10) - 1);
        V(RFIN, noisy) <+ white_noise(vnoise2, "input");
        I(noisy, series) <+ V(noisy, series)/r;
        V(input_coil) <+ ddt(l*I(input_coil));
        I(tuned, VSS) <+ ddt(c*V(tuned, VSS));

        // fast compression with the cubic term of vip3: tanh(x) = x - x^3/3 + ...
        iin = V(noisy, series)/r;
        vbase = rx*iin;
        vsat = vip3/2;

        // slow compression: the feed holds Q1's mean current, so the gain falls
        // with the mean square drive as the bias settles
        I(drive, VSS) <+ tbias*ddt(V(drive, VSS)) + V(drive, VSS) - vbase*vbase;
        bias = 1/(1 + mbias*max(V(drive, VSS), 0));

        I(RFOUT, VSS) <+ -enable*high*gm*bias*vsat*tanh(vbase/vsat);
        I(RFOUT, VSS) <+ g*V(RFOUT, VSS) + ddt(cp*V(RFOUT, VSS));
        V(output_coil) <+ ddt(lp*I(output_coil));

        // bypass, on only in low gain with EN high; its forward transfer is
        // driven by RFIN through a tanh limiter
        on = enable*(1 - high);
        vlimit = vbyp*tanh(V(RFIN, VSS)/vbyp);
        I(RFIN, VSS) <+ on*(g11*V(RFIN, VSS) + g12*V(RFOUT, VSS)) + ddt(on*(c11*V(RFIN, VSS) + c12*V(RFOUT, VSS)));
        I(RFOUT, VSS) <+ on*(g21*vlimit + g22*V(RFOUT, VSS)) + ddt(on*(c21*vlimit + c22*V(RFOUT, VSS)));

        // follower peak detector: the hold node settles where the mean of the
        // exponential follower current equals the sink, n vt ln I0(kdet A/(n vt))
        I(held, VSS) <+ tdet*ddt(V(held, VSS)) + ndet*vt*(1 - limexp((kdet*V(RFOUT, VSS) - V(held, VSS))/(ndet*vt)));

        // TEST selects the detector or the replica
        level = vrep + test*(V(held, VSS) + voff);
        I(ATEST, VSS) <+ enable*(V(ATEST, VSS) - level)/rtest + 1e-12*V(ATEST, VSS);

        I(VDD, VSS) <+ enable*(high*idd + (1 - high)*idd_low);
        I(VREF, VSS) <+ 1e-12*V(VREF, VSS);
        I(GAIN, VSS) <+ 1e-12*V(GAIN, VSS);
    end
endmodule
