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

    // In the leakage modes 00 and 11 the output still switches once the
    // slow edge crosses the next stage's threshold, so only mode 10, where
    // header and footer are both off, leaves Y undriven.
    assign Y = (C1 & ~C0) ? 1'bx : ~A;

endmodule
`endcelldefine
