// Behavioural model of the NICAF transconductor (nicaf_gm, nicaf_gm_in, nicaf_gmh)
`include "disciplines.vams"

module nicaf_gm(inp, inn, outp, outn, yp, yn, vreg, vss);
    inout inp, inn, outp, outn, yp, yn, vreg, vss;
    electrical inp, inn, outp, outn, yp, yn, vreg, vss;

    // inverter, at the cell's code
    parameter real gm = 1e-3 from (0:inf);       // transconductance of one inverter, G
    parameter real k2 = 0;                       // second-order term of one inverter, A/V^2
    parameter real k3 = 0;                       // third-order term of one inverter, A/V^3
    parameter real k11 = 0;                      // input times output, A/V^2
    parameter real k21 = 0;                      // input squared times output, A/V^3
    parameter real k12 = 0;                      // input times output squared, A/V^3
    parameter real vsat = 0.8 from (0:inf);      // input swing at which the current is bounded
    parameter real vm = 0.4 from (0:inf);        // trip point, where every node rests

    // copy stage
    parameter real alpha = 1 from (0:inf);       // copy gain, 1 - alpha is left as common-mode gm
    parameter real gd = 1e-3 from (0:inf);       // diode load conductance of the copy node
    parameter real cy = 0 from [0:inf);          // copy node capacitance, without wiring

    // loading of the filter nodes
    parameter real go = 0 from [0:inf);          // output conductance of each side
    parameter real go2 = 0;                      // second-order output term of each side, A/V^2
    parameter real go3 = 0;                      // third-order output term of each side, A/V^3
    parameter real cin = 0 from [0:inf);         // capacitance of each input
    parameter real cout = 0 from [0:inf);        // capacitance of each output
    parameter real idd = 0 from [0:inf);         // quiescent current from vreg

    // rail, which the signal's even-order supply current makes ripple
    parameter real vrail = 0.8 from (0:inf);     // rail at which the cell was fitted
    parameter real gv = 0;                       // relative change of gm with the rail, 1/V
    parameter real mv = 0;                       // change of the trip point with the rail, V/V
    parameter real gdd = 0;                      // change of the supply current with the rail, S
    parameter real kx = 0;                       // supply current against each input squared, A/V^2
    parameter real kv = 0;                       // against each output squared, A/V^2
    parameter real kxv = 0;                      // against each output times the input that drives it, A/V^2

    real dv, trip, scale, xp, xn, wp, wn, vp, vn;

    // Current that one inverter sinks for an input x above the trip point. The cubic
    // alone runs away far from the trip point, and the operating point then finds
    // nodes at tens of volts, so it is bounded by a tanh whose own cubic is put back.
    analog function real inverter;
        input x, gm, k3, vsat;
        real x, gm, k3, vsat, imax;
        begin
            imax = gm * vsat;
            inverter = imax * tanh((gm * x + (k3 + gm / (3 * vsat * vsat)) * x * x * x) / imax);
        end
    endfunction

    // Terms of one inverter in its input u and its own output v beyond the odd curve.
    // The even ones set the nodes' common mode at twice the signal, which the loads mix
    // back, and the output ones are what an inverter does as its output swings, which a
    // fit with the output held does not see. Both swings are bounded like the inverter's
    // current, which leaves the terms unchanged about the trip point.
    analog function real loaded;
        input u, v, k2, k11, k21, k12, vsat;
        real u, v, k2, k11, k21, k12, vsat, ub, vb;
        begin
            ub = vsat * tanh(u / vsat);
            vb = vsat * tanh(v / vsat);
            loaded = k2 * ub * ub + k11 * ub * vb + k21 * ub * ub * vb + k12 * ub * vb * vb;
        end
    endfunction

    analog begin
        // trip point and strength at the present rail
        dv = V(vreg, vss) - vrail;
        trip = vm + mv * dv;
        scale = 1 + gv * dv;

        // inputs and copies about the trip point
        xp = V(inp, vss) - trip;
        xn = V(inn, vss) - trip;
        wp = V(yp, vss) - trip;
        wn = V(yn, vss) - trip;
        vp = V(outp, vss) - trip;
        vn = V(outn, vss) - trip;

        // copy stages: yp settles at -alpha xp, with the pole gd/cy
        I(yp, vss) <+ alpha * gd * xp + gd * wp + ddt(cy * V(yp, vss));
        I(yn, vss) <+ alpha * gd * xn + gd * wn + ddt(cy * V(yn, vss));

        // main inverter from the opposite input, cross inverter from the same-side copy
        I(outp, vss) <+ scale * (inverter(xn, gm, k3, vsat) + inverter(wp, gm, k3, vsat));
        I(outn, vss) <+ scale * (inverter(xp, gm, k3, vsat) + inverter(wn, gm, k3, vsat));

        I(outp, vss) <+ loaded(xn, vp, k2, k11, k21, k12, vsat) + loaded(wp, vp, k2, k11, k21, k12, vsat);
        I(outn, vss) <+ loaded(xp, vn, k2, k11, k21, k12, vsat) + loaded(wn, vn, k2, k11, k21, k12, vsat);

        // output conductance and node capacitance
        I(outp, vss) <+ go * vp + go2 * pow(vsat * tanh(vp / vsat), 2) + go3 * pow(vsat * tanh(vp / vsat), 3)
                        + ddt(cout * V(outp, vss));
        I(outn, vss) <+ go * vn + go2 * pow(vsat * tanh(vn / vsat), 2) + go3 * pow(vsat * tanh(vn / vsat), 3)
                        + ddt(cout * V(outn, vss));
        I(inp, vss) <+ ddt(cin * V(inp, vss));
        I(inn, vss) <+ ddt(cin * V(inn, vss));

        // supply
        I(vreg, vss) <+ idd + gdd * dv + kx * (xp * xp + xn * xn) + kv * (vp * vp + vn * vn)
                        + kxv * (xn * vp + xp * vn);
    end
endmodule
