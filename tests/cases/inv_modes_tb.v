// ------------------------------------------------------------------------------
// inv_modes_tb.v    mode table of the monitor inverter body
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

`ifndef CELL
`define CELL eg_lkmon_inv_1
`endif

module inv_modes_tb;
    reg  a, c1, c0;
    wire y;
    integer code;

    `CELL dut (.A(a), .C1(c1), .C0(c0), .Y(y));

    initial begin
        for (code = 0; code < 8; code = code + 1) begin
            {c1, c0, a} = code[2:0];
            #1 $display("mode %b%b A %b Y %b", c1, c0, a, y);
        end
        $finish;
    end
endmodule
