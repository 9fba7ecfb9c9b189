// Behavioural model of the NICAF transconductor (nicaf_gm, nicaf_gm_in, nicaf_gmh)
`include "disciplines.vams"

module nicaf_gm(inp, inn, outp, outn, yp, yn, vreg, vss);
    inout inp, inn, outp, outn, yp, yn, vreg, vss;
    electrical inp, inn, outp, outn, yp, yn, vreg, vss;

    // inverter, at the cell's code
    parameter real gm = 1e-3 from (0:inf);       // transconductance of one inverter, G
    parameter real k3 = 0;                       // third-order term of one inverter, A/V^3
    parameter real vsat = 0.8 from (0:inf);      // input swing at which the current is bounded
    parameter real vm = 0.4 from (0:inf);        // trip point, where every node rests

    // copy stage
    parameter real alpha = 1 from (0:inf);       // copy gain, 1 - alpha is left as common-mode gm
    parameter real gd = 1e-3 from (0:inf);       // diode load conductance of the copy node
    parameter real cy = 0 from [0:inf);          // copy node capacitance, without wiring

    // loading of the filter nodes
    parameter real go = 0 from [0:inf);          // output conductance of each side
    parameter real cin = 0 from [0:inf);         // capacitance of each input
    parameter real cout = 0 from [0:inf);        // capacitance of each output
    parameter real idd = 0 from [0:inf);         // quiescent current from vreg

    real xp, xn, wp, wn;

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

    analog begin
        // inputs and copies about the trip point
        xp = V(inp, vss) - vm;
        xn = V(inn, vss) - vm;
        wp = V(yp, vss) - vm;
        wn = V(yn, vss) - vm;

        // copy stages: yp settles at -alpha xp, with the pole gd/cy
        I(yp, vss) <+ alpha * gd * xp + gd * wp + ddt(cy * V(yp, vss));
        I(yn, vss) <+ alpha * gd * xn + gd * wn + ddt(cy * V(yn, vss));

        // main inverter from the opposite input, cross inverter from the same-side copy
        I(outp, vss) <+ inverter(xn, gm, k3, vsat) + inverter(wp, gm, k3, vsat);
        I(outn, vss) <+ inverter(xp, gm, k3, vsat) + inverter(wn, gm, k3, vsat);

        // output conductance and node capacitance
        I(outp, vss) <+ go * (V(outp, vss) - vm) + ddt(cout * V(outp, vss));
        I(outn, vss) <+ go * (V(outn, vss) - vm) + ddt(cout * V(outn, vss));
        I(inp, vss) <+ ddt(cin * V(inp, vss));
        I(inn, vss) <+ ddt(cin * V(inn, vss));

        // supply
        I(vreg, vss) <+ idd;
    end
endmodule
