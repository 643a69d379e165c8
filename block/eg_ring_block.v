// ------------------------------------------------------------------------------
// eg_ring_block.v   leakage monitor ring block
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module eg_ring_block (
    input  wire SCLK,
    input  wire SDI,
    output wire SDO,
    input  wire CAP,
    input  wire REF,
    input  wire RST_N,
    input  wire RO_EN
);

    wire [12:1] sel;
    wire        m1;
    wire        m0;
    wire [1:0]  trim_a;
    wire [1:0]  trim_b;
    wire        tap;

    eg_ring ring (
        .ro_en  (RO_EN),
        .sel    (sel),
        .m1     (m1),
        .m0     (m0),
        .trim_a (trim_a),
        .trim_b (trim_b),
        .tap    (tap)
    );

    eg_ring_ctrl ctrl (
        .sclk    (SCLK),
        .sdi     (SDI),
        .sdo     (SDO),
        .cap     (CAP),
        .ref_clk (REF),
        .rst_n   (RST_N),
        .tap     (tap),
        .sel     (sel),
        .m1      (m1),
        .m0      (m0),
        .trim_a  (trim_a),
        .trim_b  (trim_b)
    );

endmodule
