// ------------------------------------------------------------------------------
// block_ring.v      behavioural stand-in for the monitor ring
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module eg_ring (
    input  wire        ro_en,
    input  wire [12:1] sel,
    input  wire        m1,
    input  wire        m0,
    input  wire [1:0]  trim_a,
    input  wire [1:0]  trim_b,
    output wire        tap
);

    // ---------------------------------------------------------------------------
    // edge delays in ns
    // ---------------------------------------------------------------------------

    // The testbench writes these before RO_EN rises. A monitor stage selected
    // in mode 00 takes leak_delay for its falling output and one in mode 11 for
    // its rising output. An unknown output, left by power-up or by mode 10
    // while a setting is shifted in, settles with the fast edge instead, so
    // the stopped ring never keeps an X for a leakage time. Every delay is
    // multiplied by scale, which lets the testbench slow the first periods.
    real rise_delay [0:20];
    real fall_delay [0:20];
    real leak_delay;
    real tap_delay;
    real scale;

    integer stage_index;

    initial begin
        for (stage_index = 0; stage_index <= 20; stage_index = stage_index + 1) begin
            rise_delay[stage_index] = 0.166;
            fall_delay[stage_index] = 0.166;
        end
        rise_delay[0] = 0.180;
        fall_delay[0] = 0.180;
        leak_delay    = 97.0e6;
        tap_delay     = 0.05;
        scale         = 1.0;
    end

    // ---------------------------------------------------------------------------
    // stage controls
    // ---------------------------------------------------------------------------

    wire [12:1] c1 = sel & {12{m1}};
    wire [12:1] c0 = ~sel | {12{m0}};

    // ---------------------------------------------------------------------------
    // ring
    // ---------------------------------------------------------------------------

    // Inertial delays, so a pulse shorter than a stage's delay dies there as
    // it does when RO_EN cuts a half period short.
    wire [20:0] node;

    assign #(scale * rise_delay[0], scale * fall_delay[0]) node[0] = ~(node[20] & ro_en);

    genvar stage;
    generate
        for (stage = 1; stage <= 20; stage = stage + 1) begin : ring
            if (stage <= 12) begin : monitor
                wire known     = node[stage] !== 1'bx;
                wire slow_rise = c1[stage] & c0[stage] & known;
                wire slow_fall = ~c1[stage] & ~c0[stage] & known;
                wire floating  = c1[stage] & ~c0[stage];

                assign #(scale * (slow_rise ? leak_delay : rise_delay[stage]),
                         scale * (slow_fall ? leak_delay : fall_delay[stage]))
                    node[stage] = floating ? 1'bx : ~node[stage - 1];
            end else begin : fixed
                assign #(scale * rise_delay[stage], scale * fall_delay[stage])
                    node[stage] = ~node[stage - 1];
            end
        end
    endgenerate

    // ---------------------------------------------------------------------------
    // tap buffer
    // ---------------------------------------------------------------------------

    wire [3:0] tap_node;

    assign #(tap_delay) tap_node[0] = ~node[20];
    assign #(tap_delay) tap_node[1] = ~tap_node[0];
    assign #(tap_delay) tap_node[2] = ~tap_node[1];
    assign #(tap_delay) tap_node[3] = ~tap_node[2];

    assign tap = tap_node[3];

endmodule
