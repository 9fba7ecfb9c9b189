// Self-checking testbench of nicaf_ctrl with its analog loads

module nicaf_ctrl_tb;

    logic [3:0]  code;
    logic [1:0]  band;
    logic [15:0] tap;
    logic        band_en;
    logic        bank_a_en;

    real  vtap;
    logic vtap_defined;
    real  capacitance [4];
    logic capacitance_defined [4];

    int failures = 0;
    int states = 0;

    nicaf_ctrl dut (
        .code      (code),
        .band      (band),
        .tap       (tap),
        .band_en   (band_en),
        .bank_a_en (bank_a_en)
    );

    nicaf_tap_mux_model tap_mux (
        .gate    (tap),
        .vtap    (vtap),
        .defined (vtap_defined)
    );

    // C1 and C2 of bq1 and bq2 in the 10 MHz range, before pre-distortion
    nicaf_node_model #(.range_10mhz(8.6e-12))  bq1_node1 (bank_a_en, band_en, capacitance[0], capacitance_defined[0]);
    nicaf_node_model #(.range_10mhz(29.4e-12)) bq1_node2 (bank_a_en, band_en, capacitance[1], capacitance_defined[1]);
    nicaf_node_model #(.range_10mhz(20.8e-12)) bq2_node1 (bank_a_en, band_en, capacitance[2], capacitance_defined[2]);
    nicaf_node_model #(.range_10mhz(12.2e-12)) bq2_node2 (bank_a_en, band_en, capacitance[3], capacitance_defined[3]);

    // Gm is the code-8 value in every range. How the tap sets Gm is left to the
    // transistor benches, so the model only needs the regulator to have a reference.
    localparam real gm = 1.0e-3;

    function automatic real range_mhz(input logic [1:0] band_value);
        case (band_value)
            2'b01:   return 5.0;
            2'b10:   return 20.0;
            default: return 10.0;
        endcase
    endfunction

    // With bank A out each node keeps only its fixed 47 %, so the 20 MHz cutoff
    // is 1 / 0.47 = 2.13 times the 10 MHz one, 6.4 % above 2. We allow 7 %,
    // which still fails every wrong bank state by far (ratios 1, 0.5 and 0.68).
    // The other ranges are exact in the model.
    function automatic real ratio_tolerance(input logic [1:0] band_value);
        return band_value == 2'b10 ? 0.07 : 1e-9;
    endfunction

    function automatic real cutoff(input int biquad);
        return gm / (2.0 * 3.141592653589793
                     * $sqrt(capacitance[2 * biquad] * capacitance[2 * biquad + 1]));
    endfunction

    function automatic bit cutoff_defined(input int biquad);
        return vtap_defined && capacitance_defined[2 * biquad] && capacitance_defined[2 * biquad + 1];
    endfunction

    task automatic check(input bit passed, input string what);
        if (!passed) begin
            failures++;
            $display("FAIL code %0d band %b: %s", code, band, what);
        end
    endtask

    initial begin
        real  vtap_below;
        logic vtap_below_defined;
        real  cutoff_10mhz [2][16];
        logic cutoff_10mhz_defined [2][16];

        // Band 00 comes first, so every other range has its 10 MHz cutoffs to compare with.
        for (int band_value = 0; band_value < 4; band_value++) begin
            vtap_below_defined = 1'b0;

            for (int code_value = 0; code_value < 16; code_value++) begin
                code = code_value;
                band = band_value;
                #1;

                // decoder outputs
                check(!$isunknown(tap), $sformatf("tap is %b, with X or Z bits", tap));
                // Icarus 13 can get $isunknown of a concatenation wrong, so each
                // switch output is tested on its own.
                check(!$isunknown(band_en), $sformatf("band_en is %b", band_en));
                check(!$isunknown(bank_a_en), $sformatf("bank_a_en is %b", bank_a_en));
                check($countones(tap) == 1, $sformatf("%0d taps on", $countones(tap)));
                check(tap === 16'b1 << code_value,
                      $sformatf("tap is %b, only tap %0d should be on", tap, code_value));
                check(band_en === (band_value == 2'b01), $sformatf("band_en is %b", band_en));
                check(bank_a_en === (band_value != 2'b10), $sformatf("bank_a_en is %b", bank_a_en));

                // A code without a defined tap fails here once, and the next code
                // is then compared with the last one that had a tap.
                check(vtap_defined, "the amplifier sees no single tap");
                if (vtap_defined && vtap_below_defined)
                    check(vtap > vtap_below,
                          $sformatf("tap voltage %.1f mV, not above the %.1f mV of a lower code",
                                    1e3 * vtap, 1e3 * vtap_below));
                if (vtap_defined) begin
                    vtap_below = vtap;
                    vtap_below_defined = 1'b1;
                end

                // banks and cutoff
                for (int node = 0; node < 4; node++)
                    check(capacitance_defined[node], $sformatf("a bank switch of node pair %0d is undefined", node));

                for (int biquad = 0; biquad < 2; biquad++) begin
                    check(cutoff_defined(biquad), $sformatf("cutoff of bq%0d is undefined", biquad + 1));
                    if (band_value == 0) begin
                        cutoff_10mhz[biquad][code_value] = cutoff(biquad);
                        cutoff_10mhz_defined[biquad][code_value] = cutoff_defined(biquad);
                    end else if (cutoff_defined(biquad) && cutoff_10mhz_defined[biquad][code_value]) begin
                        check($abs(cutoff(biquad) / cutoff_10mhz[biquad][code_value]
                                   / (range_mhz(band_value) / 10.0) - 1.0) < ratio_tolerance(band_value),
                              $sformatf("cutoff of bq%0d is %.3f MHz against %.3f MHz in band 00, not in the ratio %.0f:10",
                                        biquad + 1, 1e-6 * cutoff(biquad),
                                        1e-6 * cutoff_10mhz[biquad][code_value], range_mhz(band_value)));
                    end
                end

                states++;
            end
        end

        // A short loop would leave states unchecked and still print a count.
        if (states != 64)
            $fatal(1, "checked %0d input states instead of 64", states);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
