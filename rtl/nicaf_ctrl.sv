// Tuning and band control for the channel filter.
//
// The four-bit tuning code is decoded to a one-hot tap select, with tap[k]
// high when code equals k (code 0 is the lowest cutoff). band_en follows band
// and switches in the 5 MHz capacitor banks. The block is combinational and
// its outputs drive the NMOS switch gates in the analog blocks at vdd level.
module nicaf_ctrl (
    input  logic [3:0]  code,
    input  logic        band,
    output logic [15:0] tap,
    output logic        band_en
);

    assign tap     = 16'b1 << code;
    assign band_en = band;

endmodule
