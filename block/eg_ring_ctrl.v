// ------------------------------------------------------------------------------
// eg_ring_ctrl.v    ring register, decoder, prescaler and counter
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module eg_ring_ctrl (
    input  wire        sclk,
    input  wire        sdi,
    output wire        sdo,
    input  wire        cap,
    input  wire        ref_clk,
    input  wire        rst_n,
    input  wire        tap,
    output wire [12:1] sel,
    output wire        m1,
    output wire        m0,
    output wire [1:0]  trim_a,
    output wire [1:0]  trim_b
);

    // ---------------------------------------------------------------------------
    // configuration register and its run copy
    // ---------------------------------------------------------------------------

    reg [14:0] config_shift;
    reg [14:0] config_run;

    always @(posedge sclk)
        if (!cap)
            config_shift <= {config_shift[13:0], sdi};

    // Transparent latch, open only while RST_N is low, so that SCLK traffic
    // during a measurement never changes the stages.
    always @*
        if (!rst_n)
            config_run = config_shift;

    wire [3:0] idx = config_run[3:0];
    wire       hom = config_run[4];
    wire [3:0] div = config_run[14:11];

    assign m1     = config_run[6];
    assign m0     = config_run[5];
    assign trim_a = config_run[8:7];
    assign trim_b = config_run[10:9];

    // ---------------------------------------------------------------------------
    // decoder
    // ---------------------------------------------------------------------------

    genvar stage;
    generate
        for (stage = 1; stage <= 12; stage = stage + 1) begin : decode
            assign sel[stage] = (hom && stage <= 8) || idx == stage;
        end
    endgenerate

    // ---------------------------------------------------------------------------
    // prescaler, ripple in the ring domain
    // ---------------------------------------------------------------------------

    reg [15:0] toggle;

    // Counts the falling edges of the tap. The stopped ring rests with the
    // tap high, and a stop by RO_EN can bring a rising edge early, never a
    // falling one, so a stop never ends the window short.
    always @(negedge tap or negedge rst_n)
        if (!rst_n)
            toggle[0] <= 1'b0;
        else
            toggle[0] <= ~toggle[0];

    genvar bit_index;
    generate
        for (bit_index = 1; bit_index < 16; bit_index = bit_index + 1) begin : ripple
            always @(negedge toggle[bit_index - 1] or negedge rst_n)
                if (!rst_n)
                    toggle[bit_index] <= 1'b0;
                else
                    toggle[bit_index] <= ~toggle[bit_index];
        end
    endgenerate

    // one high phase of this output lasts 2^div ring periods
    wire divided = toggle[div];

    // ---------------------------------------------------------------------------
    // reciprocal counter, REF domain
    // ---------------------------------------------------------------------------

    reg  [1:0]  window_sync;
    reg         window_last;
    reg  [1:0]  rises;
    reg  [31:0] count;
    reg         overflow;
    reg         done;

    wire window  = window_sync[1];
    wire rising  = window && !window_last;
    wire falling = !window && window_last;

    // The first high phase is passed over and the second one is counted,
    // because the ring's first period starts from the stopped ring and its
    // stack nodes from their DC levels.
    wire counting = !done && window && (rises == 2'd2 || (rises == 2'd1 && rising));

    always @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            window_sync <= 2'b00;
            window_last <= 1'b0;
            rises       <= 2'd0;
            count       <= 32'd0;
            overflow    <= 1'b0;
            done        <= 1'b0;
        end else begin
            window_sync <= {window_sync[0], divided};
            window_last <= window;
            if (rising && rises != 2'd2)
                rises <= rises + 2'd1;
            if (counting) begin
                if (&count)
                    overflow <= 1'b1;
                else
                    count <= count + 32'd1;
            end
            if (!done && falling && rises == 2'd2)
                done <= 1'b1;
        end

    // ---------------------------------------------------------------------------
    // capture, REF domain
    // ---------------------------------------------------------------------------

    reg [1:0]  cap_sync;
    reg [33:0] capture;

    always @(posedge ref_clk or negedge rst_n)
        if (!rst_n)
            cap_sync <= 2'b00;
        else
            cap_sync <= {cap_sync[0], cap};

    // Follows the counter until the synchronised CAP is high, then holds. The
    // value held is the one of the REF cycle in which CAP arrived, whatever
    // done is, and it is still within two REF cycles of the CAP edge.
    always @(posedge ref_clk)
        if (!cap_sync[1])
            capture <= {done, overflow, count};

    // ---------------------------------------------------------------------------
    // read-out, SCLK domain
    // ---------------------------------------------------------------------------

    reg        loaded;
    reg [33:0] read_out;

    always @(posedge sclk or negedge cap)
        if (!cap)
            loaded <= 1'b0;
        else
            loaded <= 1'b1;

    always @(posedge sclk)
        if (cap)
            read_out <= loaded ? {read_out[32:0], 1'b0} : capture;

    assign sdo = read_out[33];

endmodule
