// ------------------------------------------------------------------------------
// lvtpu_logic.v     sensing-mode vectors of the eg_lkmon_inv_lvtpu_1 model
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module lvtpu_logic;
    reg  a, c1, c0;
    wire y;
    integer code;

    eg_lkmon_inv_lvtpu_1 dut (.A(a), .C1(c1), .C0(c0), .Y(y));

    // modes 00 and 11, A = 0 and 1
    initial begin
        for (code = 0; code < 4; code = code + 1) begin
            {c1, c0, a} = {code[1], code[1], code[0]};
            #10 $display("lvtpu m%b%b a%b Y %b", c1, c0, a, y);
        end
        $finish;
    end
endmodule
