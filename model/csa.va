// ---------------------------------------------------------------------------
// csa.va  behavioural model of the bilby-sense amplifier
// ---------------------------------------------------------------------------
// The ports are those of the top cell csa. model/bench.py fits every parameter
// at the corner from block simulations of the transistors; the defaults are
// round figures of its tt fit on the schematic (commit dd6bf28). The
// source beside each parameter names the deck of model/bench.py and the
// figure it comes from.
//
//   network   sp -rin- inp -rf- ref,  sn -rin- inn -rf- out,  rf = ratio rin
//   input     vd = V(inp, inn) + vos ratio / (1 + ratio) + psr_in u,
//             u = vdd - vdd0 within +-0.2 V
//             vos = vos16 + dac_step (code - 16), code = trim4..trim0
//   op-amp    g dx/dt = g don sr tanh(wgbw vd / sr) - wp1 (x - vmid) / don,
//             wp1 = wgbw / a0; for a rising drive g = 1 at vmid, falling to 0
//             at hi as 1 - exp(-(hi - x) / vknee_hi) and below 0 past it (a
//             falling drive alike at lo), so the DC gain is a0 g, the
//             gain-bandwidth holds, and x never winds up past the limits
//   pair      p2 = x / (1 + 2 zeta s / w0 + s^2 / w0^2)
//   supply    y = N(S) / D(S) u, S = s / (2 pi 1 MHz), at the
//             op-amp's output; with psr_in the loop divides both by 1 + T
//   output    out = p2 + y through rout, or held to vss through roff when off
//   enable    don/dt = (en - don) / t_wake rising, / t_sleep falling;
//             lo = don vsat_lo, hi = don (vdd - vsat_hi) above vss
//   supply    idd = don idd0 + (1 - don) idd_off + the current out sources
// OpenVAF is continuous-time only: no cross, timer, transition, idtmod or
// absdelay, so the wake-up is one lag.

`include "constants.vams"
`include "disciplines.vams"

module csa_model(sp, sn, ref, out, trim0, trim1, trim2, trim3, trim4, en, vdd, vss);
    inout sp, sn, ref, out, trim0, trim1, trim2, trim3, trim4, en, vdd, vss;
    electrical sp, sn, ref, out, trim0, trim1, trim2, trim3, trim4, en, vdd, vss;
    electrical inp, inn, x, p2, p3, don, z0, z1, z2, z3, z4;

    // network                                      source: closed deck
    parameter real rin      = 31.6e3    from (0:inf);  // Ohm, one leg at +20 mV
    parameter real ratio    = 20        from (0:inf);  // rf / rin, the same leg

    // op-amp                                       source: loop deck, Tian
    parameter real a0       = 1.14e5    from (1:inf);  // V/V, t0 / beta
    parameter real gbw      = 12.3e6    from (0:inf);  // Hz, a0 fp1
    parameter real f0       = 7.06e6    from (0:inf);  // Hz, the fitted pair
    parameter real zeta     = 1.87      from (0:inf);  // the fitted pair

    // slew                                         source: time deck, overdrive
    parameter real sr_rise  = 1.93e6    from (0:inf);  // V/s, 25..75 % of the rising edge
    parameter real sr_fall  = 3.27e6    from (0:inf);  // V/s, 25..75 % of the falling edge

    // offset and trim DAC, referred to sp - sn      source: closed deck
    parameter real vos16    = 16e-6     from (-1:1);   // V, out at code 16
    parameter real dac_step = 0.607e-3  from [0:inf);  // V, out at codes 0 and 31

    // supply path                                  source: closed deck, 1 kHz..10 MHz
    parameter real vdd0     = 1.8       from (0:inf);  // V, the corner's supply
    parameter real psr_in   = 4.1e-6;                  // V/V at the op-amp's input
    parameter real psr_n0   = 0.0399;                  // numerator of the output path
    parameter real psr_n1   = 0.162;
    parameter real psr_n2   = 0.0289;
    parameter real psr_n3   = 0.0419;
    parameter real psr_n4   = 5.28e-3;
    parameter real psr_n5   = 42.7e-6;
    parameter real psr_d1   = 2.91;                    // denominator, d0 = 1
    parameter real psr_d2   = 2.77;
    parameter real psr_d3   = 0.955;
    parameter real psr_d4   = 0.0672;
    parameter real psr_d5   = 9.1e-3    from (0:inf);

    // output swing                                 source: closed deck, swing
    parameter real vmid     = 0.9;                     // V, out at code 16
    parameter real vsat_lo  = 0         from [0:inf);  // V above vss, out at -60 mV
    parameter real vsat_hi  = 2.83e-3   from [0:inf);  // V below vdd, out at +60 mV
    parameter real vknee_lo = 0.142     from (0:inf);  // V, gain's fall towards vsat_lo
    parameter real vknee_hi = 0.147     from (0:inf);  // V, gain's fall towards vsat_hi
    parameter real rout     = 10        from (0:inf);  // Ohm, set: the loop holds out

    // supply current and shutdown                  source: closed deck, time deck
    parameter real idd0     = 107e-6    from [0:inf);  // A, idle, en high
    parameter real idd_off  = 0.95e-9   from [0:inf);  // A, en low
    parameter real roff     = 1060      from (0:inf);  // Ohm, out to vss, en low
    parameter real t_wake   = 3.55e-6   from (0:inf);  // s, lag fitted to the warm wake
    parameter real t_sleep  = 10e-9     from (0:inf);  // s, set: no row times the fall

    real code, vos, vd, wgbw, wp1, w0, wr, sr, drive, state, rest, lo, hi, gain, hold;
    real u, top, ysup, on, target, tau, idrive, ishunt;

    analog begin
        // gain network
        I(sp, inp)  <+ V(sp, inp) / rin;
        I(inp, ref) <+ V(inp, ref) / (ratio * rin);
        I(sn, inn)  <+ V(sn, inn) / rin;
        I(inn, out) <+ V(inn, out) / (ratio * rin);

        // enable lag; en reads 1 above vdd/2 and above 0.3 V, so an unpowered part is off
        target = 1 / (1 + exp(-(V(en, vss) - max(V(vdd, vss) / 2, 0.3)) / 0.02));
        tau = (target > V(don)) ? t_wake : t_sleep;
        I(don) <+ ddt(V(don)) - (target - V(don)) / tau;
        on = min(max(V(don), 0), 1);

        // swing limits above vss
        lo = on * vsat_lo;
        hi = lo + on * max(V(vdd, vss) - vsat_lo - vsat_hi, 0);

        // trim code; a rising code raises out
        code = 0;
        if (V(trim0, vss) > V(vdd, vss) / 2) code = code + 1;
        if (V(trim1, vss) > V(vdd, vss) / 2) code = code + 2;
        if (V(trim2, vss) > V(vdd, vss) / 2) code = code + 4;
        if (V(trim3, vss) > V(vdd, vss) / 2) code = code + 8;
        if (V(trim4, vss) > V(vdd, vss) / 2) code = code + 16;
        vos = vos16 + dac_step * (code - 16);

        // op-amp input; the supply path is linear within 0.2 V of vdd0 and held there beyond
        u  = min(max(V(vdd, vss) - vdd0, -0.2), 0.2);
        vd = V(inp, inn) + vos * ratio / (1 + ratio) + psr_in * u;

        // slewing integrator, held inside [lo, hi]. Its leak grows as the gain falls to a0 g near a limit; the
        // equation is written times g, since a leak over g leaves ngspice a residual it does not see.
        wgbw  = `M_TWO_PI * gbw;
        wp1   = wgbw / a0;
        state = V(x);
        rest  = min(max(vmid, lo), hi);
        sr    = (vd > 0) ? sr_rise : sr_fall;
        drive = on * sr * tanh(wgbw * vd / sr);
        if (drive > 0)
            gain = ((state < hi) ? 1 - exp((state - hi) / vknee_hi) : (hi - state) / vknee_hi)
                 / (1 - exp(-max(hi - rest, 1e-3) / vknee_hi));
        else
            gain = ((state > lo) ? 1 - exp((lo - state) / vknee_lo) : (state - lo) / vknee_lo)
                 / (1 - exp(-max(rest - lo, 1e-3) / vknee_lo));
        // g and its floor as the state's capacitance are bounded, so the wall past a limit stays a few ns
        gain  = min(max(gain, -1), 1);
        hold  = max(gain, 0.02);
        // the leak over don pulls the state to rest while off, so it wakes from there
        I(x) <+ hold * ddt(V(x)) / wgbw - (gain * drive - wp1 / max(on, 1e-3) * (state - rest)) / wgbw;

        // non-dominant pair
        w0 = `M_TWO_PI * f0;
        I(p2) <+ ddt(V(p2)) / w0 - V(p3);
        I(p3) <+ ddt(V(p3)) / w0 + 2 * zeta * V(p3) + V(p2) - V(x);

        // supply to the op-amp's output: D(S) z0 = u, y = N(S) z0
        wr = `M_TWO_PI * 1e6;
        top = (u - V(z0) - psr_d1 * V(z1) - psr_d2 * V(z2) - psr_d3 * V(z3) - psr_d4 * V(z4)) / psr_d5;
        I(z0) <+ ddt(V(z0)) / wr - V(z1);
        I(z1) <+ ddt(V(z1)) / wr - V(z2);
        I(z2) <+ ddt(V(z2)) / wr - V(z3);
        I(z3) <+ ddt(V(z3)) / wr - V(z4);
        I(z4) <+ ddt(V(z4)) / wr - top;
        ysup = psr_n0 * V(z0) + psr_n1 * V(z1) + psr_n2 * V(z2) + psr_n3 * V(z3) + psr_n4 * V(z4)
             + psr_n5 * top;

        // output stage: drives out when on, holds it to vss when off
        idrive = on * (V(vss) + V(p2) + ysup - V(out)) / rout + (1 - on) * (V(vss) - V(out)) / roff;

        // what out sources comes from vdd, what it sinks goes to vss
        ishunt = sqrt(idrive * idrive + 1e-18);
        I(vdd, out) <+ (ishunt + idrive) / 2;
        I(out, vss) <+ (ishunt - idrive) / 2;

        // idle and off supply current
        I(vdd, vss) <+ on * idd0 + (1 - on) * idd_off;
    end
endmodule
