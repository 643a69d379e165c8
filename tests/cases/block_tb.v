// ------------------------------------------------------------------------------
// block_tb.v        testbench of the ring block
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module block_tb;

    reg  SCLK;
    reg  SDI;
    reg  CAP;
    reg  REF;
    reg  RST_N;
    reg  RO_EN;
    wire SDO;

    eg_ring_block dut (
        .SCLK  (SCLK),
        .SDI   (SDI),
        .SDO   (SDO),
        .CAP   (CAP),
        .REF   (REF),
        .RST_N (RST_N),
        .RO_EN (RO_EN)
    );

    // RO_EN rises 3.3 ns after a REF edge, which keeps every tap edge of the
    // rings below off the REF edges, so no count depends on a race.
    localparam real SCLK_HALF = 50.0;
    localparam real LAUNCH    = 3.3;
    localparam real PULSE     = 2.6;
    localparam real NEVER     = 1.0e12;

    // ---------------------------------------------------------------------------
    // reference clock
    // ---------------------------------------------------------------------------

    real ref_period;
    reg  ref_running;

    initial begin
        REF = 1'b0;
        @(posedge ref_running);
        forever #(ref_period / 2.0) REF = ~REF;
    end

    task start_ref(input real period);
        begin
            ref_period  = period;
            ref_running = 1'b1;
            repeat (2) @(posedge REF);
        end
    endtask

    task wait_periods(input real period, input integer periods);
        #(($rtoi(periods * period / ref_period) + 8) * ref_period);
    endtask

    // ---------------------------------------------------------------------------
    // backstop
    // ---------------------------------------------------------------------------

    reg [8*16:1] case_name;

    task arm_backstop(input real limit);
        fork
            begin
                #(limit);
                $display("result %0s fail backstop at %.0f ns", case_name, $realtime);
                $finish;
            end
        join_none
    endtask

    // ---------------------------------------------------------------------------
    // ring settings
    // ---------------------------------------------------------------------------

    // Delays are whole picoseconds, so the period is exact. S0 takes what is
    // left over when the period does not split into 42 equal edges.
    task standard_ring(input real period);
        integer stage_index;
        real    edge_time;
        begin
            edge_time = $floor(period * 1000.0 / 42.0) / 1000.0;
            for (stage_index = 1; stage_index <= 20; stage_index = stage_index + 1) begin
                dut.ring.rise_delay[stage_index] = edge_time;
                dut.ring.fall_delay[stage_index] = edge_time;
            end
            dut.ring.rise_delay[0] = (period - 40.0 * edge_time) / 2.0;
            dut.ring.fall_delay[0] = (period - 40.0 * edge_time) / 2.0;
            dut.ring.scale         = 1.0;
        end
    endtask

    // The selected stage's slow fall makes up the period, and the other 41
    // edges are fast. The 21 edges of the return trip set the tap pulse.
    task leakage_ring(input real period);
        integer stage_index;
        real    edge_time;
        begin
            edge_time = $floor(PULSE * 1000.0 / 21.0 + 0.5) / 1000.0;
            for (stage_index = 0; stage_index <= 20; stage_index = stage_index + 1) begin
                dut.ring.rise_delay[stage_index] = edge_time;
                dut.ring.fall_delay[stage_index] = edge_time;
            end
            dut.ring.leak_delay = period - 41.0 * edge_time;
            dut.ring.scale      = 1.0;
        end
    endtask

    // ---------------------------------------------------------------------------
    // serial port
    // ---------------------------------------------------------------------------

    function [14:0] setting(input [3:0] div, input [1:0] mode, input hom, input [3:0] idx);
        setting = {div, 2'b00, 2'b00, mode, hom, idx};
    endfunction

    task shift_config(input [14:0] value);
        integer bit_index;
        for (bit_index = 14; bit_index >= 0; bit_index = bit_index - 1) begin
            SDI = value[bit_index];
            #(SCLK_HALF) SCLK = 1'b1;
            #(SCLK_HALF) SCLK = 1'b0;
        end
    endtask

    reg [33:0] word;

    // The first SCLK edge must come at least three REF cycles after CAP, so
    // hold is never below 4. SDO is sampled on the falling edge.
    task read_word(input integer hold);
        integer bit_index;
        begin
            CAP = 1'b1;
            repeat (hold) @(posedge REF);
            for (bit_index = 33; bit_index >= 0; bit_index = bit_index - 1) begin
                #(SCLK_HALF) SCLK = 1'b1;
                #(SCLK_HALF) SCLK = 1'b0;
                word[bit_index] = SDO;
            end
            #(SCLK_HALF) CAP = 1'b0;
            repeat (3) @(posedge REF);
        end
    endtask

    task show(input [8*16:1] label);
        $display("read %0s done %b overflow %b count %0d", label, word[33], word[32], word[31:0]);
    endtask

    function decided(input [33:0] value);
        decided = (^value !== 1'bx);
    endfunction

    // Less than one REF cycle either way is allowed. Both edges of the counted
    // phase pass the same synchroniser and nothing goes metastable here.
    function near(input [31:0] count, input real expected);
        real value;
        begin
            value = count;
            near  = value > expected - 1.0 && value < expected + 1.0;
        end
    endfunction

    function [8*4:1] verdict(input pass);
        verdict = pass ? "pass" : "fail";
    endfunction

    // ---------------------------------------------------------------------------
    // measurement steps
    // ---------------------------------------------------------------------------

    task prepare(input [14:0] value);
        begin
            RO_EN = 1'b0;
            RST_N = 1'b0;
            repeat (2) @(posedge REF);
            shift_config(value);
            repeat (2) @(posedge REF);
            RST_N = 1'b1;
            repeat (2) @(posedge REF);
        end
    endtask

    realtime launch_time;
    realtime window_rise [0:3];
    realtime window_fall [0:3];
    integer  window_rises;
    integer  window_falls;
    integer  tap_rises;

    task launch;
        begin
            @(posedge REF);
            #(LAUNCH);
            window_rises = 0;
            window_falls = 0;
            tap_rises    = 0;
            launch_time  = $realtime;
            RO_EN        = 1'b1;
        end
    endtask

    always @(posedge dut.ctrl.divided) begin
        if (window_rises < 4)
            window_rise[window_rises] = $realtime - launch_time;
        window_rises = window_rises + 1;
    end

    always @(negedge dut.ctrl.divided) begin
        if (window_falls < 4)
            window_fall[window_falls] = $realtime - launch_time;
        window_falls = window_falls + 1;
    end

    always @(posedge dut.tap)
        tap_rises = tap_rises + 1;

    // ---------------------------------------------------------------------------
    // standard mode
    // ---------------------------------------------------------------------------

    task case_standard;
        real period;
        real expected;
        real measured;
        reg  pass;
        begin
            if (!$value$plusargs("period=%f", period))
                period = 7.0;
            arm_backstop(1.0e5);
            start_ref(20.0);
            standard_ring(period);
            prepare(setting(4'd4, 2'b01, 1'b0, 4'd0));
            launch;
            wait_periods(period, 4 * 16);
            read_word(4);
            show("standard");

            expected = 16.0 * period / ref_period;
            measured = word[31:0] * ref_period / 16.0;
            pass = decided(word) && word[33] === 1'b1 && word[32] === 1'b0 &&
                   near(word[31:0], expected);
            $display("result standard %0s done %b overflow %b count %0d period %.3f",
                verdict(pass), word[33], word[32], word[31:0], measured);
        end
    endtask

    // The ring runs 10% slow until its second tap rise, which covers the
    // first high phase at div 0.
    task case_first;
        reg pass;
        begin
            arm_backstop(1.0e5);
            start_ref(20.0);
            standard_ring(400.0);
            prepare(setting(4'd0, 2'b01, 1'b0, 4'd0));
            dut.ring.scale = 1.1;
            launch;
            fork
                begin
                    repeat (2) @(posedge dut.tap);
                    dut.ring.scale = 1.0;
                end
                wait_periods(400.0, 5);
            join
            read_word(4);
            show("first");

            $display("phase first %.3f counted %.3f",
                window_fall[0] - window_rise[0], window_fall[1] - window_rise[1]);
            pass = decided(word) && word[33] === 1'b1 && word[32] === 1'b0 &&
                   near(word[31:0], 400.0 / ref_period);
            $display("result first %0s done %b overflow %b count %0d",
                verdict(pass), word[33], word[32], word[31:0]);
        end
    endtask

    // ---------------------------------------------------------------------------
    // leakage mode
    // ---------------------------------------------------------------------------

    task case_leakage;
        real period;
        real reference;
        reg  pass;
        begin
            if (!$value$plusargs("period=%f", period))
                period = 97.0e6;
            if (!$value$plusargs("ref=%f", reference))
                reference = 20.0;
            arm_backstop(5.0 * period + 1.0e5);
            start_ref(reference);
            leakage_ring(period);
            prepare(setting(4'd0, 2'b00, 1'b0, 4'd4));
            launch;
            wait_periods(period, 4);
            read_word(4);
            show("leakage");

            pass = decided(word) && word[33] === 1'b1 && word[32] === 1'b0 &&
                   near(word[31:0], period / ref_period);
            $display("result leakage %0s done %b overflow %b count %0d period %.1f",
                verdict(pass), word[33], word[32], word[31:0], word[31:0] * ref_period);
        end
    endtask

    // S11 in mode 00 never completes its fall, so the ring makes one trip
    // and stops with the tap low.
    task case_stopped;
        reg pass;
        begin
            arm_backstop(1.0e5);
            start_ref(20.0);
            standard_ring(7.0);
            dut.ring.leak_delay = NEVER;
            prepare(setting(4'd0, 2'b00, 1'b0, 4'd11));
            launch;
            repeat (2000) @(posedge REF);
            read_word(4);
            show("stopped");

            $display("tap rises %0d", tap_rises);
            pass = decided(word) && word[33] === 1'b0 && word[32] === 1'b0 && word[31:0] == 0;
            $display("result stopped %0s done %b overflow %b count %0d",
                verdict(pass), word[33], word[32], word[31:0]);
        end
    endtask

    // ---------------------------------------------------------------------------
    // SCLK idle through a measurement
    // ---------------------------------------------------------------------------

    integer sclk_edges;

    always @(posedge SCLK)
        sclk_edges = sclk_edges + 1;

    task case_idle;
        integer idle_edges;
        reg     pass;
        begin
            arm_backstop(1.0e5);
            start_ref(20.0);
            standard_ring(25.0);
            prepare(setting(4'd3, 2'b01, 1'b0, 4'd0));
            sclk_edges = 0;
            launch;
            wait_periods(25.0, 4 * 8);
            idle_edges = sclk_edges;
            read_word(4);
            show("idle");

            pass = decided(word) && word[33] === 1'b1 && word[32] === 1'b0 &&
                   near(word[31:0], 8.0 * 25.0 / ref_period) && idle_edges == 0;
            $display("result idle %0s done %b overflow %b count %0d sclk %0d",
                verdict(pass), word[33], word[32], word[31:0], idle_edges);
        end
    endtask

    // ---------------------------------------------------------------------------
    // second measurement without a new shift
    // ---------------------------------------------------------------------------

    task case_second;
        reg [33:0] first_word;
        reg [33:0] middle_word;
        reg [33:0] last_word;
        reg [14:0] config_before;
        reg        pass;
        begin
            arm_backstop(1.0e5);
            start_ref(20.0);
            standard_ring(100.0);

            // first measurement
            prepare(setting(4'd2, 2'b01, 1'b0, 4'd0));
            launch;
            wait_periods(100.0, 4 * 4);
            read_word(4);
            show("first");
            first_word    = word;
            config_before = dut.ctrl.config_run;

            // Second, with CAP halfway through the counted phase and SCLK only
            // after its end, so the capture must hold.
            RO_EN = 1'b0;
            RST_N = 1'b0;
            repeat (50) @(posedge REF);
            RST_N = 1'b1;
            repeat (2) @(posedge REF);
            launch;
            repeat ($rtoi(3.5 * 4 * 100.0 / ref_period)) @(posedge REF);
            read_word(40);
            show("middle");
            middle_word = word;

            // again after its end
            wait_periods(100.0, 4 * 4);
            read_word(4);
            show("last");
            last_word = word;

            pass = decided(first_word) && decided(middle_word) && decided(last_word) &&
                   first_word[33] === 1'b1 && middle_word[33] === 1'b0 && last_word[33] === 1'b1 &&
                   near(first_word[31:0], 400.0 / ref_period) && last_word[31:0] == first_word[31:0] &&
                   middle_word[31:0] < first_word[31:0] && dut.ctrl.config_run === config_before;
            $display("result second %0s done %b %b %b count %0d %0d %0d",
                verdict(pass), first_word[33], middle_word[33], last_word[33],
                first_word[31:0], middle_word[31:0], last_word[31:0]);
        end
    endtask

    // ---------------------------------------------------------------------------
    // overflow
    // ---------------------------------------------------------------------------

    // 2^32 REF cycles cannot be simulated, so the count is deposited near full
    // scale once it has reached 8 inside the counted window. The window is an
    // exact number of REF cycles, so the cycles left after the deposit are known.
    task overflow_run(input [8*16:1] label, input integer ahead, input integer total);
        integer cycle;
        reg     deposited;
        begin
            prepare(setting(4'd2, 2'b01, 1'b0, 4'd0));
            launch;
            deposited = 1'b0;
            for (cycle = 0; cycle < 200; cycle = cycle + 1) begin
                @(negedge REF);
                if (!deposited && dut.ctrl.counting && dut.ctrl.count == 8) begin
                    dut.ctrl.count = 33'h1_0000_0000 - (total - 8) - 1 + ahead;
                    deposited = 1'b1;
                end
            end
            read_word(4);
            show(label);
            if (!deposited) begin
                $display("overflow %0s: no deposit", label);
                word = {34{1'bx}};
            end
        end
    endtask

    task case_overflow;
        reg [33:0] full;
        reg [33:0] past;
        reg [33:0] beyond;
        integer    total;
        reg        pass;
        begin
            arm_backstop(1.0e5);
            start_ref(20.0);
            standard_ring(100.0);

            // reference run
            prepare(setting(4'd2, 2'b01, 1'b0, 4'd0));
            launch;
            wait_periods(100.0, 4 * 4);
            read_word(4);
            show("reference");
            total = word[31:0];

            // deposits
            overflow_run("full", 0, total);
            full = word;
            overflow_run("past", 1, total);
            past = word;
            overflow_run("beyond", 7, total);
            beyond = word;

            pass = decided(full) && decided(past) && decided(beyond) &&
                   total == 20 &&
                   full   === {1'b1, 1'b0, 32'hFFFF_FFFF} &&
                   past   === {1'b1, 1'b1, 32'hFFFF_FFFF} &&
                   beyond === {1'b1, 1'b1, 32'hFFFF_FFFF};
            $display("result overflow %0s full %b %b %h past %b %b %h beyond %b %b %h",
                verdict(pass), full[33], full[32], full[31:0], past[33], past[32], past[31:0],
                beyond[33], beyond[32], beyond[31:0]);
        end
    endtask

    // ---------------------------------------------------------------------------
    // RO_EN falling around the end of the counted window
    // ---------------------------------------------------------------------------

    // A 400 ns ring is used, so that half a period spans ten REF cycles and a
    // window cut short shows in the count.
    task case_sweep;
        realtime window_end;
        integer  total;
        integer  step;
        integer  wrong;
        reg      first_done;
        reg      last_done;
        reg      pass;
        begin
            arm_backstop(1.0e6);
            start_ref(20.0);
            standard_ring(400.0);

            // reference run
            prepare(setting(4'd1, 2'b01, 1'b0, 4'd0));
            launch;
            wait_periods(400.0, 4 * 2 + 1);
            read_word(4);
            show("reference");
            total      = word[31:0];
            window_end = window_fall[1];
            $display("window end %.3f ns", window_end);
            wrong = decided(word) && word[33] === 1'b1 && total == 40 ? 0 : 1;

            // offsets in steps of T/8
            for (step = -10; step <= 2; step = step + 1) begin
                prepare(setting(4'd1, 2'b01, 1'b0, 4'd0));
                launch;
                fork
                    #(window_end + step * 50.0) RO_EN = 1'b0;
                    wait_periods(400.0, 4 * 2 + 1);
                join
                read_word(4);
                if (!decided(word) || (word[33] === 1'b1 && word[31:0] != total))
                    wrong = wrong + 1;
                if (step == -10)
                    first_done = word[33];
                last_done = word[33];
                $display("sweep offset %0d done %b overflow %b count %0d %0s",
                    step * 50, word[33], word[32], word[31:0],
                    !decided(word) ? "undecided" : word[33] === 1'b0 ? "none" :
                    word[31:0] == total ? "exact" : "wrong");
            end

            pass = wrong == 0 && first_done === 1'b0 && last_done === 1'b1;
            $display("result sweep %0s readings 13 wrong %0d first %b last %b count %0d",
                verdict(pass), wrong, first_done, last_done, total);
        end
    endtask

    // ---------------------------------------------------------------------------
    // register and decoder
    // ---------------------------------------------------------------------------

    function [12:1] decode(input [14:0] value);
        integer stage_index;
        for (stage_index = 1; stage_index <= 12; stage_index = stage_index + 1)
            decode[stage_index] = (value[4] && stage_index <= 8) || value[3:0] == stage_index;
    endfunction

    // ring inputs as one word, for comparison against a setting
    wire [16:0] ring_inputs = {dut.ring.sel, dut.ring.m1, dut.ring.m0, dut.ring.trim_b, dut.ring.trim_a};

    function [16:0] expected_inputs(input [14:0] value);
        expected_inputs = {decode(value), value[6], value[5], value[10:9], value[8:7]};
    endfunction

    integer mismatches;

    task check_run(input [8*16:1] label, input [14:0] value);
        if (dut.ctrl.config_run !== value || ring_inputs !== expected_inputs(value)) begin
            mismatches = mismatches + 1;
            $display("register %0s expected %h run %h ring %b", label, value,
                dut.ctrl.config_run, ring_inputs);
        end
    endtask

    task case_register;
        reg [14:0] patterns [0:18];
        reg [14:0] value;
        reg [14:0] loaded;
        reg [14:0] held;
        reg [14:0] shifted;
        integer    index;
        reg        pass;
        begin
            arm_backstop(1.0e6);
            start_ref(20.0);
            patterns[0] = 15'h0000;
            patterns[1] = 15'h7FFF;
            patterns[2] = 15'h2AAA;
            patterns[3] = 15'h5555;
            for (index = 0; index < 15; index = index + 1)
                patterns[4 + index] = 15'h0001 << index;
            mismatches = 0;

            // load, hold and reload
            for (index = 0; index < 19; index = index + 1) begin
                value = patterns[index];
                prepare(value);
                check_run("loaded", value);
                loaded = dut.ctrl.config_run;

                shift_config(~value);
                repeat (2) @(posedge REF);
                check_run("held", value);
                held = dut.ctrl.config_run;

                RST_N = 1'b0;
                repeat (2) @(posedge REF);
                check_run("reloaded", ~value);
                RST_N = 1'b1;
                repeat (2) @(posedge REF);
                $display("register pattern %h loaded %h held %h reloaded %h",
                    value, loaded, held, dut.ctrl.config_run);
            end

            // longer shift
            RST_N = 1'b0;
            shifted = 15'h1234;
            shift_config(15'h7FFF);
            shift_config(shifted);
            repeat (2) @(posedge REF);
            check_run("longer", shifted);

            // read-out traffic with CAP high
            CAP = 1'b1;
            repeat (4) @(posedge REF);
            shift_config(~shifted);
            CAP = 1'b0;
            repeat (2) @(posedge REF);
            check_run("readout", shifted);
            RST_N = 1'b1;

            pass = mismatches == 0;
            $display("result register %0s patterns 21 mismatches %0d", verdict(pass), mismatches);
        end
    endtask

    task case_decoder;
        integer hom;
        integer idx;
        integer high_stages;
        reg     pass;
        begin
            arm_backstop(1.0e6);
            start_ref(20.0);
            mismatches  = 0;
            high_stages = 0;
            for (hom = 0; hom <= 1; hom = hom + 1)
                for (idx = 0; idx <= 15; idx = idx + 1) begin
                    prepare(setting(4'd0, 2'b01, hom[0], idx[3:0]));
                    if (dut.ring.sel !== decode(setting(4'd0, 2'b01, hom[0], idx[3:0])))
                        mismatches = mismatches + 1;
                    if (hom == 1 && (idx < 9 || idx > 12) && dut.ring.sel[12:9] !== 4'b0000)
                        high_stages = high_stages + 1;
                    $display("decoder hom %0d idx %0d sel %b", hom, idx, dut.ring.sel);
                end

            pass = mismatches == 0 && high_stages == 0;
            $display("result decoder %0s settings 32 mismatches %0d hom_high %0d",
                verdict(pass), mismatches, high_stages);
        end
    endtask

    // ---------------------------------------------------------------------------
    // read-out
    // ---------------------------------------------------------------------------

    task case_readout;
        reg [33:0] patterns [0:2];
        reg [33:0] sent;
        integer    index;
        integer    bit_index;
        reg        pass;
        begin
            arm_backstop(1.0e5);
            start_ref(20.0);
            standard_ring(7.0);
            prepare(setting(4'd0, 2'b01, 1'b0, 4'd0));
            patterns[0] = {1'b1, 1'b0, 32'hA5C3_0F1E};
            patterns[1] = {1'b0, 1'b1, 32'h5A3C_F0E1};
            patterns[2] = {1'b1, 1'b1, 32'h0000_0001};
            mismatches  = 0;

            // RO_EN stays low, so nothing moves the deposited values
            for (index = 0; index < 3; index = index + 1) begin
                sent = patterns[index];
                @(negedge REF);
                dut.ctrl.done     = sent[33];
                dut.ctrl.overflow = sent[32];
                dut.ctrl.count    = sent[31:0];
                repeat (3) @(posedge REF);
                read_word(4);
                for (bit_index = 0; bit_index < 34; bit_index = bit_index + 1)
                    if (word[bit_index] !== sent[bit_index])
                        mismatches = mismatches + 1;
                $display("readout sent %b read %b", sent, word);
            end

            pass = mismatches == 0;
            $display("result readout %0s words 3 mismatches %0d", verdict(pass), mismatches);
        end
    endtask

    // ---------------------------------------------------------------------------
    // case selection
    // ---------------------------------------------------------------------------

    // The pins start unknown and are driven a moment later, so that CAP has
    // the falling edge that clears the read-out load flag.
    initial begin
        if (!$value$plusargs("case=%s", case_name))
            case_name = "none";
        #1;
        SCLK       = 1'b0;
        SDI        = 1'b0;
        CAP        = 1'b0;
        RST_N      = 1'b0;
        RO_EN      = 1'b0;
        sclk_edges = 0;
        tap_rises  = 0;
        #10;

        if      (case_name == "standard") case_standard;
        else if (case_name == "first")    case_first;
        else if (case_name == "leakage")  case_leakage;
        else if (case_name == "stopped")  case_stopped;
        else if (case_name == "idle")     case_idle;
        else if (case_name == "second")   case_second;
        else if (case_name == "overflow") case_overflow;
        else if (case_name == "sweep")    case_sweep;
        else if (case_name == "register") case_register;
        else if (case_name == "decoder")  case_decoder;
        else if (case_name == "readout")  case_readout;
        else
            $display("result %0s fail no such case", case_name);
        $finish;
    end

endmodule
