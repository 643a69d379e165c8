// ------------------------------------------------------------------------------
// eg_roen_nand2_1.v  ring-enable NAND model body
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

`celldefine
module eg_roen_nand2_1 (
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
`endcelldefine
