// PWM pixel array model

`timescale 1ns / 1ps

// The tiler names one port per row and column (RST_B_3, RBL0_12). Verilog has no
// port names per index, so each group is a vector named after the tiler's net and
// indexed by row or column: RST_B[3] is RST_B_3 and RBL0[12] is RBL0_12. COMP has
// one bit per pixel, row * COLUMNS + column, row 0 at the top and column 0 at the left.

module pwm_array #(
    parameter ROWS = 16,
    parameter COLUMNS = 16
) (
    inout                       VDD,
    inout                       VSS,
    inout                       VREF,
    inout                       VBN,
    input  [ROWS-1:0]           RST_B,
    input  [ROWS-1:0]           RST,
    input  [ROWS-1:0]           CCLK,
    input  [ROWS-1:0]           RMRE,
    input  [ROWS-1:0]           RRRE,
    input  [COLUMNS-1:0]        D0,
    input  [COLUMNS-1:0]        D1,
    input  [COLUMNS-1:0]        D2,
    input  [COLUMNS-1:0]        D3,
    output [COLUMNS-1:0]        RBL0,
    output [COLUMNS-1:0]        RBL1,
    output [COLUMNS-1:0]        RBL2,
    output [COLUMNS-1:0]        RBL3,
    output [COLUMNS-1:0]        PRDY,
    input  [ROWS*COLUMNS-1:0]   COMP
);

    genvar row, column;

    generate
        for (row = 0; row < ROWS; row = row + 1) begin : pixel_row
            for (column = 0; column < COLUMNS; column = column + 1) begin : pixel_column
                pwm_pixel pixel (
                    .VDD(VDD), .VSS(VSS),
                    .RST_B(RST_B[row]), .RST(RST[row]),
                    .VREF(VREF), .VBN(VBN),
                    .D0(D0[column]), .D1(D1[column]), .D2(D2[column]), .D3(D3[column]),
                    .CCLK(CCLK[row]), .RMRE(RMRE[row]), .RRRE(RRRE[row]),
                    .RBL0(RBL0[column]), .RBL1(RBL1[column]), .RBL2(RBL2[column]), .RBL3(RBL3[column]),
                    .PRDY(PRDY[column]),
                    .COMP(COMP[row * COLUMNS + column])
                );
            end
        end
    endgenerate

endmodule
