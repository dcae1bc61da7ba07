// ------------------------------------------------------------------
// ogtop__tap_1.v   Model of the well tap, which has no logic
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module ogtop__tap_1 (
`ifdef USE_POWER_PINS
    inout VGND,
    inout VNB,
    inout VPB,
    inout VPWR
`endif
);
endmodule
