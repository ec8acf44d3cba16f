// ---------------------------------------------------------------------------
// csa.va  behavioural model of the bilby-sense amplifier `csa`
// ---------------------------------------------------------------------------
// Ports as the transistor top cell spice/csa.spice: sp sn ref out trim0..trim4
// vdd vss. Continuous time only (OpenVAF): no cross, timer, transition, idtmod
// or absdelay. model/bench.py fits the parameters at a corner from block
// simulations of the transistors; the defaults are round figures of its tt fit.
//
//   network   sp -rin- inp -rf- ref,  sn -rin- inn -rf- out,  rf = ratio rin
//   input     vd  = V(inp) - V(inn) + vos ratio / (1 + ratio)
//   offset    vos = vos16 + dac_step (code - 16),  code = trim4..trim0,
//                   each pin a 1 above vdd/2; vos is referred to the shunt
//                   input as the offset rows are, out - ref = ratio vos
//   op-amp    A(s) = a0 / ((1 + s a0/wgbw) (1 + 2 zeta s/w0 + s^2/w0^2))
//   supply    vps = psr0 (V(vdd) - vdd0) (1 + s/wz) / (1 + s/wp), added at
//             the op-amp's output, so the loop divides it by 1 + A rin/(rin + rf)
//   output    vmid + A(s) vd + vps, held between vss + vsat_lo and
//             vdd - vsat_hi by a soft clamp, through rout
//   supply    idd0 from vdd to vss
// The loop's load (10 pF) and the op-amp's input capacitance are inside the
// fitted poles, since the fit measures the loop with them in place.

`include "constants.vams"
`include "disciplines.vams"

module csa_model(sp, sn, ref, out, trim0, trim1, trim2, trim3, trim4, vdd, vss);
    inout sp, sn, ref, out, trim0, trim1, trim2, trim3, trim4, vdd, vss;
    electrical sp, sn, ref, out, trim0, trim1, trim2, trim3, trim4, vdd, vss;
    electrical inp, inn, ps, p1, p2, p3;

    // gain network
    parameter real rin      = 31.6e3   from (0:inf);   // input resistor, Ohm
    parameter real ratio    = 20       from (0:inf);   // rf / rin
    // op-amp: open-loop gain, gain-bandwidth, non-dominant complex pair
    parameter real a0       = 4.8e4    from (1:inf);   // open-loop gain, V/V
    parameter real gbw      = 14e6     from (0:inf);   // a0 times the dominant pole, Hz
    parameter real f0       = 5.3e6    from (0:inf);   // natural frequency of the pair, Hz
    parameter real zeta     = 0.72     from (0:inf);   // damping of the pair
    // offset and trim DAC, referred to the shunt input (sp - sn)
    parameter real vos16    = -10e-6   from (-1:1);    // offset at code 16, V
    parameter real dac_step = 0.62e-3  from [0:inf);   // per code, V
    // supply path to the op-amp's output, open loop
    parameter real psr0     = 0.65     from [0:inf);   // low-frequency supply gain, V/V
    parameter real psr_fz   = 1e15     from (0:inf);   // zero of the supply path, Hz
    parameter real psr_fp   = 0.17e6   from (0:inf);   // pole of the supply path, Hz
    parameter real vdd0     = 1.8      from (0:inf);   // supply at which vps is zero, V
    // output stage and supply
    parameter real vmid     = 0.9;                     // output at vd = 0 before the loop, V
    parameter real vsat_lo  = 0.1      from [0:inf);   // output limit above vss, V
    parameter real vsat_hi  = 0.15     from [0:inf);   // output limit below vdd, V
    parameter real vknee    = 0.02     from (0:inf);   // sharpness of the limits, V
    parameter real rout     = 10       from (0:inf);   // output resistance, Ohm
    parameter real idd0     = 108e-6   from [0:inf);   // idle supply current, A

    real code, vos, vd, vo, vlo, vhi, over, under, wp1, w0, wz, wp;

    analog begin
        // network: two equal legs of ratio 20
        I(sp, inp)  <+ V(sp, inp) / rin;
        I(inp, ref) <+ V(inp, ref) / (ratio * rin);
        I(sn, inn)  <+ V(sn, inn) / rin;
        I(inn, out) <+ V(inn, out) / (ratio * rin);

        // trim code from five static pins; a rising code raises out
        code = 0;
        if (V(trim0, vss) > V(vdd, vss) / 2) code = code + 1;
        if (V(trim1, vss) > V(vdd, vss) / 2) code = code + 2;
        if (V(trim2, vss) > V(vdd, vss) / 2) code = code + 4;
        if (V(trim3, vss) > V(vdd, vss) / 2) code = code + 8;
        if (V(trim4, vss) > V(vdd, vss) / 2) code = code + 16;
        vos = vos16 + dac_step * (code - 16);

        vd = V(inp, inn) + vos * ratio / (1 + ratio);

        // supply path to the output: psr0 (1 + s/wz) / (1 + s/wp)
        wz = `M_TWO_PI * psr_fz;
        wp = `M_TWO_PI * psr_fp;
        I(ps) <+ V(ps) - psr0 * (V(vdd, vss) - vdd0) + ddt(V(ps)) / wp;

        // dominant pole: p1 = a0 vd / (1 + s/wp1), wp1 = wgbw / a0
        wp1 = `M_TWO_PI * gbw / a0;
        I(p1) <+ V(p1) - a0 * vd + ddt(V(p1)) / wp1;

        // complex pair: p2 = p1 / (1 + 2 zeta s/w0 + s^2/w0^2), p3 = s p2 / w0
        w0 = `M_TWO_PI * f0;
        I(p2) <+ ddt(V(p2)) / w0 - V(p3);
        I(p3) <+ ddt(V(p3)) / w0 + 2 * zeta * V(p3) + V(p2) - V(p1);

        // output limits near the rails, soft over vknee
        vo  = V(vss) + vmid + V(p2) + V(ps) + ddt(V(ps)) / wz;
        vlo = V(vss) + vsat_lo;
        vhi = V(vdd) - vsat_hi;
        over  = (vo - vhi) / vknee;
        under = (vlo - vo) / vknee;
        if (over > 40) over = over; else over = ln(1 + exp(over));
        if (under > 40) under = under; else under = ln(1 + exp(under));
        I(out, vss) <+ (V(out, vss) - (vo - vknee * over + vknee * under - V(vss))) / rout;

        // idle supply current
        I(vdd, vss) <+ idd0;
    end
endmodule
