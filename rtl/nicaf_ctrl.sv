// Tuning and range control for the channel filter.
//
// The four-bit tuning code is decoded to a one-hot tap select, with tap[k]
// high when code equals k (code 0 is the lowest cutoff). Gm is the same in
// every range, so the band bits set the range through the integrating
// capacitors alone. bank_a_en keeps capacitor bank A in for the 10 and 5 MHz
// ranges and takes it out for 20 MHz, band_en adds bank B for 5 MHz, and
// band 11 gives the 10 MHz range as 00 does. The outputs drive NMOS switch
// gates at vdd level.
module nicaf_ctrl (
    input  logic [3:0]  code,
    input  logic [1:0]  band,
    output logic [15:0] tap,
    output logic        band_en,
    output logic        bank_a_en
);

    assign tap       = 16'b1 << code;
    assign band_en   = band == 2'b01;
    assign bank_a_en = band != 2'b10;

endmodule
