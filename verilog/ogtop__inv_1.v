// ------------------------------------------------------------------
// ogtop__inv_1.v    Functional model of the inverter
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module ogtop__inv_1 (
    input  A,
`ifdef USE_POWER_PINS
    inout  VGND,
    inout  VNB,
    inout  VPB,
    inout  VPWR,
`endif
    output Y
);
    assign Y = ~A;
endmodule
