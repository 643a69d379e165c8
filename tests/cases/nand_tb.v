// ------------------------------------------------------------------------------
// nand_tb.v         truth table of the enable NAND body
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module nand_tb;
    reg  a, b;
    wire y;
    integer code;

    eg_roen_nand2_1 dut (.A(a), .B(b), .Y(y));

    initial begin
        for (code = 0; code < 4; code = code + 1) begin
            {a, b} = code[1:0];
            #1 $display("A %b B %b Y %b", a, b, y);
        end
        $finish;
    end
endmodule
