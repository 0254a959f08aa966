`include "constants.vams"
`include "disciplines.vams"

module tia(in, outp, outn, vdd, gnd, pd);
    inout in, outp, outn, vdd, gnd, pd;
    electrical in, outp, outn, vdd, gnd, pd;
    electrical x1, x2, w1, w2, nz;

    // transimpedance (ohm) and its two poles (Hz)
    parameter real zt0 = 1000 from (0:inf);
    parameter real fp1 = 2e9 from (0:inf);
    parameter real fp2 = 2e9 from (0:inf);
    // input-referred noise current: white density (A/sqrt(Hz)) and flicker density at 1 Hz
    parameter real in_white = 10e-12 from [0:inf);
    parameter real in_flicker = 0 from [0:inf);
    // wake: pd threshold and width (V), two lags (s)
    parameter real vpd = 0.6;
    parameter real vpd_width = 0.02 from (0:inf);
    parameter real tau1 = 30e-9 from (0:inf);
    parameter real tau2 = 30e-9 from (0:inf);
    // supply current from vdd (A), awake and asleep
    parameter real idd_awake = 3.5e-3 from [0:inf);
    parameter real idd_sleep = 1e-6 from [0:inf);
    // levels: input (V), output common mode awake and asleep (V), and the differential swing
    // (V) of a tanh limit; its default keeps the small-signal gain within 0.001 dB of zt0 up to
    // 0.1 V of output
    parameter real vin = 0.25;
    parameter real vcm = 0.6;
    parameter real vcm_sleep = 0.6;
    parameter real vmax = 10 from (0:inf);
    // input and output resistance (ohm)
    parameter real rin = 10 from (0:inf);
    parameter real rout = 1 from (0:inf);

    real i_s, e, vd, vo;

    analog begin
        // input: a low resistance to ground around vin; the current through it is the signal
        i_s = (V(in, gnd) - vin) / rin;
        I(in, gnd) <+ i_s;

        // input-referred noise current as a voltage across 1 ohm on nz
        I(nz, gnd) <+ V(nz, gnd);
        I(nz, gnd) <+ white_noise(in_white * in_white, "in_white");
        I(nz, gnd) <+ flicker_noise(in_flicker * in_flicker, 1, "in_flicker");

        // two poles
        I(x1, gnd) <+ V(x1, gnd) - zt0 * (i_s + V(nz, gnd));
        I(x1, gnd) <+ ddt(V(x1, gnd)) / (`M_TWO_PI * fp1);
        I(x2, gnd) <+ V(x2, gnd) - V(x1, gnd);
        I(x2, gnd) <+ ddt(V(x2, gnd)) / (`M_TWO_PI * fp2);

        // wake: smooth enable of V(pd), then two lags
        e = 1 / (1 + limexp((V(pd, gnd) - vpd) / vpd_width));
        I(w1, gnd) <+ V(w1, gnd) - e;
        I(w1, gnd) <+ tau1 * ddt(V(w1, gnd));
        I(w2, gnd) <+ V(w2, gnd) - V(w1, gnd);
        I(w2, gnd) <+ tau2 * ddt(V(w2, gnd));

        // outputs
        vd = vmax * tanh(V(w2, gnd) * V(x2, gnd) / vmax);
        vo = vcm_sleep + (vcm - vcm_sleep) * V(w2, gnd);
        I(outp, gnd) <+ (V(outp, gnd) - vo - vd / 2) / rout;
        I(outn, gnd) <+ (V(outn, gnd) - vo + vd / 2) / rout;

        // supply
        I(vdd, gnd) <+ idd_sleep + (idd_awake - idd_sleep) * V(w1, gnd);
    end
endmodule
