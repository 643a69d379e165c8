// ------------------------------------------------------------------------------
// eg_lkmon_inv_lvtpu_1.v  monitor inverter model body, lvt pull-up
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

`celldefine
module eg_lkmon_inv_lvtpu_1 (
    input  A,
    input  C1,
    input  C0,
`ifdef USE_POWER_PINS
    inout  VGND,
    inout  VNB,
    inout  VPB,
    inout  VPWR,
`endif
    output Y
);

    // In mode 11 the output still switches once the slow edge crosses the
    // next stage's threshold. In mode 00 the off lvt pull-up outleaks the
    // footer, so Y stays high at either level of A. Mode 10, where header
    // and footer are both off, leaves Y undriven.
    assign Y = (C1 & ~C0) ? 1'bx : (~C1 & ~C0) ? 1'b1 : ~A;

endmodule
`endcelldefine
