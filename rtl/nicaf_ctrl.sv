// Tuning and range control for the channel filter.
module nicaf_ctrl (
    input  logic [3:0]  code,
    input  logic        band0,
    input  logic        band1,
    output logic [15:0] tap,
    output logic        band_en,
    output logic        bank_a_en
);

    assign tap       = 16'b1 << code;
    assign band_en   = band0 & ~band1;
    assign bank_a_en = ~(band1 & ~band0);

endmodule
