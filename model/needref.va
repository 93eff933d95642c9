// NeedRef behavioural model: VREF against temperature, VDDA and the trim code, the supply path with
// the poles and zeros of the psrr run, the IPTAT sink, and wake-up from EN as one time constant.
// Continuous time only: OpenVAF compiles cross, timer, transition, idtmod and absdelay wrongly, so
// none is used.
//
//   VREF = x^n_wake * ( VS(T) + VTRIM(T) + VSUP )
//   VS(T) = v0 + a1 (T - T0) - a2 (T ln(T/T0) - (T - T0))          T in kelvin
//   VTRIM(T) = s_code (T/T0) (trim_code - 32)
//   VSUP  = k0 * H(s) * (VDDA - vdd0)
//   H(s)  = (1 + s/wz) / (1 + s/wp3) * (1 + s/(qz wz2) + s^2/wz2^2) / (1 + s/(qp wp2) + s^2/wp2^2)
//   EN high (en = 1):  tau_wake dx/dt = 1 - x
//   EN low  (en = 0):  tau_pd dx/dt = -pd_depth m - x
//   tau_recover dm/dt = -m + en max(x - m, 0) tau_recover / tau_pd
//   VREF uses max(x, 0)^n_wake, I(VDDA) = max(x, 0) * idda
//   I(IPTAT -> VSSA) = max(x, 0) * i0 (T/T0) (1 + c1 (T - T0))
//
// The trim moves the PTAT term L I R of VREF, and I R = VT ln 8, so a code's step s_code (volts at
// T0) grows with absolute temperature. The IPTAT pin copies the core's leg current VT ln 8 / R:
// T/T0, and c1 for its departure from T/T0 to first order (rppd's resistance against temperature,
// the mirrors'). The sink has no compliance limit: it holds its current at any pin voltage.
// x^n_wake gives the transistors' wake-up shape from one state: near zero while the start-up
// works, then a fast rise; and a fast fall when EN drops, as the power-down clamps do.
// A restart soon after a power-down is slower than the first one from a cold supply: m holds the
// highest x of the last run and decays with tau_recover, and power-down drives x to -pd_depth m,
// from which the restart settles tau_wake ln(1 + pd_depth m) later.
//
// Every parameter but the EN threshold, tau_pd and trim_code is written by model/fit.py from block
// runs at one corner; trim_code is an instance parameter, the code the sequencer latched.

`include "constants.vams"
`include "disciplines.vams"

module needref(VDDA, VSSA, EN, VREF, IPTAT);
    inout VDDA, VSSA, EN, VREF, IPTAT;
    electrical VDDA, VSSA, EN, VREF, IPTAT;
    electrical xw, mw, z1, p1, p2;

    // operating point at which the fit was made
    parameter real vdd0 = 3.3 from (0:inf);
    parameter real t0 = 27.0 from (-273.15:inf);
    // VREF against temperature
    parameter real v0 = 1.2215;
    parameter real a1 = 0.0;
    parameter real a2 = 0.0;
    // trim: the code's step at T0 (V), and the code (32 is the untrimmed tap)
    parameter real s_code = 0.0;
    (* type="instance" *) parameter integer trim_code = 32 from [0:63];
    // IPTAT at T0 (A) and its temperature coefficient beyond T/T0 (1/K)
    parameter real i0 = 0.0 from [0:inf);
    parameter real c1 = 0.0;
    // supply path: low-frequency gain, real zero and pole, complex zero and pole pairs (Hz)
    parameter real k0 = 0.0;
    parameter real fz = 1e3 from (0:inf);
    parameter real fp3 = 1e8 from (0:inf);
    parameter real fz2 = 1e6 from (0:inf);
    parameter real qz = 1.0 from (0:inf);
    parameter real fp2 = 1e5 from (0:inf);
    parameter real qp = 0.7 from (0:inf);
    // wake-up and supply current
    parameter real tau_wake = 1e-6 from (0:inf);
    parameter real n_wake = 1.0 from [1:inf);
    parameter real pd_depth = 0.0 from (-1:inf);
    parameter real tau_recover = 1e-6 from (0:inf);
    parameter real idda = 0.0 from [0:inf);
    // the power-down clamps act within tens of ns
    parameter real tau_pd = 20e-9 from (0:inf);
    // EN is a 1.2 V logic input
    parameter real ven_th = 0.6;
    parameter real ven_w = 0.02 from (0:inf);

    real tk, tk0, vs, vtrim, iptat, u, en, wz, wp3, wz2, wp2, x, m, y1, d1, vsup, wake;

    analog begin
        tk = $temperature;
        tk0 = t0 + `P_CELSIUS0;
        vs = v0 + a1 * (tk - tk0) - a2 * (tk * ln(tk / tk0) - (tk - tk0));
        vtrim = s_code * (tk / tk0) * (trim_code - 32);
        iptat = i0 * (tk / tk0) * (1 + c1 * (tk - tk0));

        wz = `M_TWO_PI * fz;
        wp3 = `M_TWO_PI * fp3;
        wz2 = `M_TWO_PI * fz2;
        wp2 = `M_TWO_PI * fp2;

        // real zero over real pole: z1 = u / (1 + s/wp3), y1 = (1 + s/wz) z1
        u = V(VDDA, VSSA) - vdd0;
        I(z1) <+ V(z1) - u;
        I(z1) <+ ddt(V(z1)) / wp3;
        y1 = V(z1) + ddt(V(z1)) / wz;

        // complex pair: p1 is the state, p2 its derivative over wp2
        //   p1 + s p1/(qp wp2) + s^2 p1/wp2^2 = y1
        I(p1) <+ ddt(V(p1)) / wp2 - V(p2);
        I(p2) <+ ddt(V(p2)) / wp2 + V(p2) / qp + V(p1) - y1;
        // numerator (1 + s/(qz wz2) + s^2/wz2^2) p1, with s p1 = wp2 p2 and s^2 p1 from the line above
        d1 = wp2 * wp2 * (y1 - V(p1) - V(p2) / qp);
        vsup = k0 * (V(p1) + wp2 * V(p2) / (qz * wz2) + d1 / (wz2 * wz2));

        // wake-up toward EN's level; power-down toward -pd_depth m
        en = 0.5 * (1 + tanh((V(EN, VSSA) - ven_th) / ven_w));
        x = V(xw);
        m = V(mw);
        I(xw) <+ tau_wake * ddt(V(xw));
        I(xw) <+ -en * (1 - x) - (1 - en) * (-pd_depth * m - x) * tau_wake / tau_pd;
        I(mw) <+ tau_recover * ddt(V(mw));
        I(mw) <+ m - en * max(x - m, 0.0) * tau_recover / tau_pd;
        // the clamps hold VREF, the supply current and IPTAT at zero while EN is low, whatever
        // part of the wake-up the state keeps (a negative pd_depth)
        wake = en * pow(max(x, 0.0), n_wake);

        V(VREF, VSSA) <+ wake * (vs + vtrim + vsup);
        I(VDDA, VSSA) <+ en * max(x, 0.0) * idda;
        I(IPTAT, VSSA) <+ en * max(x, 0.0) * iptat;
    end
endmodule
