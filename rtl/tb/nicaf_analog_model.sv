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

// One node pair of a biquad with its two switched capacitor banks. Bank A is
// part of the 10 MHz capacitance and is switched out for 20 MHz, and bank B
// equals the whole 10 MHz value, so with bank A also in it halves the cutoff.
module nicaf_node_model #(
    parameter real range_10mhz  = 10e-12,
    parameter real bank_a_share = 0.53
) (
    input  logic bank_a_gate,
    input  logic bank_b_gate,
    output real  capacitance,
    output logic defined
);

    localparam real fixed  = (1.0 - bank_a_share) * range_10mhz;
    localparam real bank_a = bank_a_share * range_10mhz;
    localparam real bank_b = range_10mhz;

    assign defined = !$isunknown(bank_a_gate) && !$isunknown(bank_b_gate);
    assign capacitance = fixed + (bank_a_gate === 1'b1 ? bank_a : 0.0)
                         + (bank_b_gate === 1'b1 ? bank_b : 0.0);

endmodule
