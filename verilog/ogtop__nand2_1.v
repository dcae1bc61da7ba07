// ------------------------------------------------------------------
// ogtop__nand2_1.v  Functional model of the two-input NAND
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module ogtop__nand2_1 (
    input  A,
    input  B,
`ifdef USE_POWER_PINS
    inout  VGND,
    inout  VNB,
    inout  VPB,
    inout  VPWR,
`endif
    output Y
);
    assign Y = ~(A & B);
endmodule
