// Tuning and range control for the channel filter.
//
// The four-bit tuning code is decoded to a one-hot tap select, with tap[k]
// high when code equals k (code 0 is the lowest cutoff). The two band bits
// pick the range: band_en switches in the 5 MHz capacitor banks, and fast_en
// with its complement fast_en_n switches on the second set of transconductor
// cells for the 20 MHz range, while band 11 gives the 10 MHz range as 00 does.
// The block is combinational and its outputs drive switch gates at vdd level.
module nicaf_ctrl (
    input  logic [3:0]  code,
    input  logic [1:0]  band,
    output logic [15:0] tap,
    output logic        band_en,
    output logic        fast_en,
    output logic        fast_en_n
);

    assign tap       = 16'b1 << code;
    assign band_en   = band == 2'b01;
    assign fast_en   = band == 2'b10;
    assign fast_en_n = !fast_en;

endmodule
