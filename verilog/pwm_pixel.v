// PWM pixel model

`timescale 1ns / 1ps

// Gain cell storage node, following its data while the write gate is high.
// A table primitive rather than an always block, so that a gate held high from
// time 0 (WWL in reset) loads the node without waiting for an edge.
primitive storage_node (node, gate, data);
    output node;
    reg node;
    input gate, data;
    table
    //  gate data : node : next
        1    0    : ?    : 0;
        1    1    : ?    : 1;
        0    ?    : ?    : -;
        x    0    : 0    : 0;
        x    1    : 1    : 1;
    endtable
endprimitive

module pwm_pixel (
    inout  VDD,
    inout  VSS,
    input  RST_B,
    input  RST,
    inout  VREF,
    inout  VBN,
    input  D0,
    input  D1,
    input  D2,
    input  D3,
    input  CCLK,
    input  RMRE,
    input  RRRE,
    output RBL0,
    output RBL1,
    output RBL2,
    output RBL3,
    output PRDY,
    input  COMP
);

    // PD, the photocurrent and the comparator are analog, so COMP is a port here and
    // stands for the comparator's output. RST_B only drives the reset device on PD,
    // which COMP replaces, so the model leaves RST_B unconnected.

    // Inner nets carry the names of the labelled nets of the transistor pixel
    wire HELD, FIRED, WWL;
    wire SN0, SN1, SN2, SN3, SNR;

    // Fire latch, FIRED = NOR(RST, HELD) and HELD = NOR(COMP, FIRED), cleared while RST is high
    nor (HELD, COMP, FIRED);
    nor (FIRED, RST, HELD);
    not (WWL, FIRED);

    // Memory follows the bus until WWL falls
    storage_node write0 (SN0, WWL, D0);
    storage_node write1 (SN1, WWL, D1);
    storage_node write2 (SN2, WWL, D2);
    storage_node write3 (SN3, WWL, D3);

    // Cycle register R0 follows FIRED while CCLK is high
    storage_node write_cycle (SNR, CCLK, FIRED);

    // Pull a precharged line low for a stored 1 while the row is selected
    assign RBL0 = (RMRE && SN0) ? 1'b0 : 1'bz;
    assign RBL1 = (RMRE && SN1) ? 1'b0 : 1'bz;
    assign RBL2 = (RMRE && SN2) ? 1'b0 : 1'bz;
    assign RBL3 = (RMRE && SN3) ? 1'b0 : 1'bz;
    assign PRDY = (RRRE && SNR) ? 1'b0 : 1'bz;

endmodule
