// Power-up test of the nicaf_ctrl gate netlist

module nicaf_ctrl_reset_tb;

    // Every input state gets its own copy of the netlist, so each one starts
    // from power-up. Half of them start with X inputs and half with floating ones.
    localparam int states = 64;
    localparam int copies = 2 * states;

    logic [3:0]  code      [copies];
    logic [1:0]  band      [copies];
    wire  [15:0] tap       [copies];
    wire         band_en   [copies];
    wire         bank_a_en [copies];

    int unknown_at_power_up = 0;
    int unknown_outputs = 0;

    for (genvar copy = 0; copy < copies; copy++) begin : netlist
        nicaf_ctrl dut (
            .code      (code[copy]),
            .band      (band[copy]),
            .tap       (tap[copy]),
            .band_en   (band_en[copy]),
            .bank_a_en (bank_a_en[copy])
        );
    end

    function automatic int unknown_bits(input int copy);
        int count = 0;

        for (int bit_index = 0; bit_index < 16; bit_index++)
            if ($isunknown(tap[copy][bit_index]))
                count++;
        if ($isunknown(band_en[copy]))
            count++;
        if ($isunknown(bank_a_en[copy]))
            count++;
        return count;
    endfunction

    initial begin
        // power-up
        for (int copy = 0; copy < copies; copy++) begin
            code[copy] = copy < states ? 4'bxxxx : 4'bzzzz;
            band[copy] = copy < states ? 2'bxx : 2'bzz;
        end
        #10;
        for (int copy = 0; copy < copies; copy++)
            unknown_at_power_up += unknown_bits(copy);

        // inputs released, all-zero and all-one among them
        for (int copy = 0; copy < copies; copy++)
            {band[copy], code[copy]} = 6'(copy % states);
        #10;
        for (int copy = 0; copy < copies; copy++) begin
            if (unknown_bits(copy) > 0)
                $display("UNKNOWN code %0d band %b: tap %b band_en %b bank_a_en %b",
                         code[copy], band[copy], tap[copy], band_en[copy], bank_a_en[copy]);
            unknown_outputs += unknown_bits(copy);
        end

        // With every input unknown some output must be unknown too, or the cell
        // models do not carry X and this test could never see one.
        if (unknown_at_power_up == 0)
            $fatal(1, "no output was unknown at power-up");

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
