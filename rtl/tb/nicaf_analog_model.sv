// Behavioural models of the analog loads of nicaf_ctrl

// Tap ladder and tap switches of nicaf_reg, as seen by the error amplifier.
// The tap bus is undefined with no switch on, with two on (shorted taps) or
// with a gate that is X or Z.
module nicaf_tap_mux_model (
    input  logic [15:0] gate,
    output real         vtap,
    output logic        defined
);

    // rppd segment lengths of nicaf_reg in um, all 2 um wide
    function automatic real segment_um(input int k);
        case (k)
            0:  return 13.89;
            1:  return 7.64;
            2:  return 8.19;
            3:  return 8.47;
            4:  return 9.03;
            5:  return 9.44;
            6:  return 9.86;
            7:  return 10.56;
            8:  return 10.97;
            9:  return 11.67;
            10: return 12.22;
            11: return 12.78;
            12: return 13.61;
            13: return 14.17;
            14: return 15.00;
            15: return 15.83;
            default: return 0.0;
        endcase
    endfunction

    // The ladder current is PTAT, so only the top tap at tt is given as a level
    // and the others follow the resistor lengths.
    localparam real top_tap_tt = 0.1593;

    function automatic real ladder(input int tap_index);
        real below = 0.0;
        real total = 0.0;

        for (int k = 0; k < 16; k++) begin
            total += segment_um(k);
            if (k <= tap_index)
                below += segment_um(k);
        end
        return top_tap_tt * below / total;
    endfunction

    function automatic int switches_on(input logic [15:0] gate);
        int count = 0;

        for (int k = 0; k < 16; k++)
            if (gate[k] === 1'b1)
                count++;
        return count;
    endfunction

    function automatic real tap_voltage(input logic [15:0] gate);
        for (int k = 0; k < 16; k++)
            if (gate[k] === 1'b1)
                return ladder(k);
        return 0.0;
    endfunction

    assign defined = !$isunknown(gate) && switches_on(gate) == 1;
    assign vtap = defined ? tap_voltage(gate) : 0.0;

endmodule

// One node pair of a biquad with its 5 MHz bank behind a grounded NMOS switch.
// The bank is of equal value to the fixed capacitance, so it doubles the node.
module nicaf_bank_model #(
    parameter real fixed = 10e-12,
    parameter real bank  = fixed
) (
    input  logic switch_gate,
    output real  capacitance,
    output logic defined
);

    assign defined = !$isunknown(switch_gate);
    assign capacitance = switch_gate === 1'b1 ? fixed + bank : fixed;

endmodule

// Second set of transconductor cells of the 20 MHz range, with PMOS headers on
// fast_en_n and NMOS footers on fast_en. gm is that of both sets together, and
// the second set adds as much as the first once both of its switches are on.
module nicaf_fast_cells_model #(
    parameter real unit_gm = 1.0e-3
) (
    input  logic footer_gate,
    input  logic header_gate,
    output real  gm,
    output logic defined
);

    // Gates that are not complementary leave the cells neither switched on nor
    // held off, so that counts as undefined.
    assign defined = !$isunknown(footer_gate) && !$isunknown(header_gate)
                     && footer_gate !== header_gate;
    assign gm = footer_gate === 1'b1 && header_gate === 1'b0 ? 2.0 * unit_gm : unit_gm;

endmodule
