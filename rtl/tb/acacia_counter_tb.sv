// =============================================================================
// acacia_counter_tb.sv  Counter checked against a reference model
// =============================================================================

`timescale 1ns/1ps

// A build with a short count (SATURATION set) runs the saturation case alone,
// since 2^20 FOUT edges would take most of the bench's run time.
module acacia_counter_tb #(
    parameter int COUNT_BITS = 20,
    parameter bit SATURATION = 1'b0
);

    // -------------------------------------------------------------------------
    // Shipped build and its schedule
    // -------------------------------------------------------------------------
    // Reset leaves through a two-flop synchroniser, so the window opens on the
    // (SETTLE + 2)th CLK_REF rising edge after RST_N and EN are both high.

    localparam int     W             = 14;
    localparam int     SETTLE        = 256;
    localparam int     RESET_SYNC    = 2;
    localparam int     WINDOW_CYCLES = 1 << W;
    localparam int     OPEN_EDGE     = RESET_SYNC + SETTLE;
    localparam int     CLOSE_EDGE    = OPEN_EDGE + WINDOW_CYCLES;
    localparam longint CODE_MAX      = (64'd1 << COUNT_BITS) - 1;
    localparam longint CYCLE_LIMIT   = 1_500_000;

    // ring start after EN, inside the 5 us allowed for settling
    localparam real    RING_START_NS = 3000.0;

    // VALID follows the close through two flops and the gate register in the
    // FOUT domain, then two flops and the sequence register in CLK_REF's
    localparam int     FOUT_STAGES   = 3;
    localparam int     REF_STAGES    = 3;

    // code checks
    localparam int     NORMAL        = 0;
    localparam int     EXACT         = 1;
    localparam int     SATURATE      = 2;

    // -------------------------------------------------------------------------
    // Counter
    // -------------------------------------------------------------------------

    logic        rst_n;
    logic        en;
    logic        clk_ref;
    logic        ring;
    logic [19:0] code;
    logic        valid;
    logic        window;

    // the level shifter holds FOUT low while EN is low
    wire fout = ring & en;

    acacia_counter #(.W(W), .SETTLE(SETTLE), .COUNT_BITS(COUNT_BITS)) dut (
        .RST_N  (rst_n),
        .EN     (en),
        .CLK_REF(clk_ref),
        .FOUT   (fout),
        .CODE   (code),
        .VALID  (valid),
        .WINDOW (window)
    );

    // -------------------------------------------------------------------------
    // Clocks
    // -------------------------------------------------------------------------

    real  ref_period  = 20.0;
    real  ring_period = 4.0;
    real  ring_offset = 0.137;
    int   jitter_ps   = 0;
    int   seed        = 17;
    bit   ring_broken = 1'b0;
    logic stuck_level = 1'b0;

    initial begin
        clk_ref = 1'b0;
        forever begin
            #(ref_period / 2.0) clk_ref = 1'b1;
            #(ref_period / 2.0) clk_ref = 1'b0;
        end
    end

    // Ring edges are placed on absolute times, so rounding to the time
    // precision never adds up into a change of ratio. The default offset keeps
    // them off the CLK_REF edges unless a case asks for coincidence.
    wire ring_on = (en === 1'b1) && !ring_broken;
    real edge_time;
    real period;

    initial begin
        ring = 1'b0;
        forever begin
            if (!ring_on) begin
                ring = stuck_level;
                @(ring_on, stuck_level);
                edge_time = $realtime + RING_START_NS + ring_offset;
            end else begin
                #(edge_time - $realtime) ring = 1'b1;
                period = ring_period;
                if (jitter_ps > 0)
                    period += $dist_normal(seed, 0, jitter_ps) / 1000.0;
                edge_time += period / 2.0;
                #(edge_time - $realtime) ring = 1'b0;
                edge_time += period / 2.0;
            end
        end
    end

    // -------------------------------------------------------------------------
    // Reference model
    // -------------------------------------------------------------------------
    // FOUT edges are read 1 ps after a CLK_REF edge, so an edge that coincides
    // with the opening edge is left out and one on the closing edge is counted.

    localparam int IDLE     = 0;
    localparam int SETTLING = 1;
    localparam int OPEN     = 2;
    localparam int CLOSED   = 3;

    wire    released         = rst_n & en;
    int     model_phase      = IDLE;
    int     ref_edges        = 0;
    longint fout_edges       = 0;
    longint open_mark        = 0;
    longint model_count      = 0;
    bit     model_done       = 1'b0;
    real    close_time       = 0.0;
    real    return_time      = 0.0;
    int     fout_after_close = 0;
    int     ref_after_return = 0;

    always @(posedge fout) fout_edges++;

    always @(posedge clk_ref or negedge released) begin
        if (released !== 1'b1) begin
            model_phase      = IDLE;
            ref_edges        = 0;
            model_done       = 1'b0;
            fout_after_close = 0;
            ref_after_return = 0;
        end else begin
            ref_edges++;
            if (ref_edges == 1)
                model_phase = SETTLING;
            if (ref_edges == OPEN_EDGE) begin
                model_phase = OPEN;
                #0.001 open_mark = fout_edges;
            end else if (ref_edges == CLOSE_EDGE) begin
                model_phase = CLOSED;
                close_time  = $realtime;
                #0.001 model_count = fout_edges - open_mark;
                model_done = 1'b1;
            end
        end
    end

    // Edges are counted strictly after the edge that they follow, as a flop
    // samples the old value of a signal that changes on its own clock edge.
    always @(posedge fout)
        if (model_phase == CLOSED && $realtime > close_time && fout_after_close < FOUT_STAGES) begin
            fout_after_close++;
            if (fout_after_close == FOUT_STAGES)
                return_time = $realtime;
        end

    always @(posedge clk_ref)
        if (fout_after_close == FOUT_STAGES && $realtime > return_time
                && ref_after_return < REF_STAGES)
            ref_after_return++;

    // -------------------------------------------------------------------------
    // Monitors
    // -------------------------------------------------------------------------

    bit          checking     = 1'b0;
    bit          expect_valid = 1'b1;
    int          window_rise;
    int          window_fall;
    int          window_misses;
    int          valid_misses;
    int          stale_outputs;
    int          unknown_outputs;
    int          unstable_code;
    logic        last_valid;
    logic [19:0] last_code;

    always @(posedge window) window_rise = ref_edges;
    always @(negedge window) window_fall = ref_edges;

    always @(negedge clk_ref) begin
        if (checking) begin
            if (^{code, valid, window} === 1'bx)
                unknown_outputs++;
            if (window !== (model_phase == OPEN))
                window_misses++;
            if (valid !== (expect_valid && ref_after_return == REF_STAGES))
                valid_misses++;
            if (released === 1'b1 && last_valid === 1'b1
                    && (valid !== 1'b1 || code !== last_code))
                unstable_code++;
        end
        last_valid = valid;
        last_code  = code;
    end

    // reset acts at once, without a CLK_REF edge
    always @(negedge released) begin
        #1;
        if (checking && (valid !== 1'b0 || window !== 1'b0))
            stale_outputs++;
    end

    // run-away guard, by CLK_REF cycles
    longint total_cycles = 0;

    always @(posedge clk_ref) begin
        total_cycles++;
        if (total_cycles > CYCLE_LIMIT) begin
            $display("acacia_counter_tb: time-out after %0d CLK_REF cycles", CYCLE_LIMIT);
            $finish;
        end
    end

    // -------------------------------------------------------------------------
    // Case steps
    // -------------------------------------------------------------------------

    int checks   = 0;
    int failures = 0;
    int latency;

    task automatic power_down(input real ref_ns, input real ratio, input int jitter);
        checking    = 1'b0;
        rst_n       = 1'b0;
        en          = 1'b0;
        ring_broken = 1'b0;
        stuck_level = 1'b0;
        ring_offset = 0.137;
        ref_period  = ref_ns;
        ring_period = ref_ns / ratio;
        jitter_ps   = jitter;
        repeat (8) @(negedge clk_ref);

        expect_valid    = 1'b1;
        window_rise     = -1;
        window_fall     = -1;
        window_misses   = 0;
        valid_misses    = 0;
        stale_outputs   = 0;
        unknown_outputs = 0;
        unstable_code   = 0;
        latency         = 0;
        checking        = 1'b1;
    endtask

    // inputs move a quarter period after a falling edge, away from sampling
    task automatic start_measurement();
        @(negedge clk_ref);
        #(ref_period / 4.0);
        rst_n = 1'b1;
        en    = 1'b1;
    endtask

    task automatic await_edge(input int target);
        for (int count = 0; count < CLOSE_EDGE + 16 && ref_edges < target; count++)
            @(negedge clk_ref);
    endtask

    // EN or RST_N low for low_ns
    task automatic pulse_low(input bit drop_en, input real low_ns);
        #(ref_period / 4.0);
        if (drop_en) en = 1'b0;
        else         rst_n = 1'b0;
        #(low_ns);
        if (drop_en) en = 1'b1;
        else         rst_n = 1'b1;
    endtask

    // Waits out the model's window, then VALID, which is due within about four
    // FOUT periods and four CLK_REF periods of the close. A stopped ring is
    // watched for another whole schedule after it.
    task automatic complete_measurement(input int mode, output bit ok);
        int     bound;
        longint difference;
        bit     code_ok;

        await_edge(CLOSE_EDGE);
        latency = 0;

        if (expect_valid) begin
            bound = 4 + int'(4.0 * ring_period / ref_period + 1.0);
            for (int count = 1; count <= bound; count++) begin
                @(negedge clk_ref);
                if (valid === 1'b1) begin
                    latency = count;
                    break;
                end
            end
            repeat (16) @(negedge clk_ref);
        end else begin
            repeat (CLOSE_EDGE) @(negedge clk_ref);
        end

        difference = longint'(code) - model_count;
        case (mode)
            EXACT:    code_ok = difference == 0;
            SATURATE: code_ok = model_count > CODE_MAX && code == CODE_MAX;
            default:  code_ok = model_count > CODE_MAX ? code == CODE_MAX
                                                       : difference >= -1 && difference <= 1;
        endcase

        ok = model_done
            && window_rise == OPEN_EDGE && window_fall == CLOSE_EDGE
            && window_misses == 0 && valid_misses == 0 && stale_outputs == 0
            && unknown_outputs == 0 && unstable_code == 0;
        if (expect_valid)
            ok = ok && latency > 0 && code_ok;
        else
            ok = ok && valid === 1'b0;
    endtask

    task automatic report(input string name, input bit ok);
        string line;

        checks++;
        if (!ok)
            failures++;

        line = $sformatf("%s: %s code %0d model %0d window %0d to %0d", name,
                         ok ? "PASS" : "FAIL", code, model_count, window_rise, window_fall);
        if (expect_valid)
            line = {line, $sformatf(" valid after %0d cycles", latency)};
        else
            line = {line, $sformatf(" valid %b", valid)};
        if (window_misses)   line = {line, $sformatf(" window misses %0d", window_misses)};
        if (valid_misses)    line = {line, $sformatf(" valid misses %0d", valid_misses)};
        if (stale_outputs)   line = {line, $sformatf(" stale outputs %0d", stale_outputs)};
        if (unknown_outputs) line = {line, $sformatf(" unknown outputs %0d", unknown_outputs)};
        if (unstable_code)   line = {line, $sformatf(" unstable code %0d", unstable_code)};
        $display("%s", line);
    endtask

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------

    task automatic ratio_case(input string name, input real ref_ns, input real ratio,
                              input int jitter, input int mode);
        bit ok;
        power_down(ref_ns, ratio, jitter);
        start_measurement();
        complete_measurement(mode, ok);
        if (mode == EXACT)
            ok = ok && model_count == longint'(ratio * WINDOW_CYCLES);
        report(name, ok);
    endtask

    task automatic aligned_case(input string name);
        bit ok;
        power_down(20.0, 1.0, 0);
        ring_offset = 5.0;
        start_measurement();
        complete_measurement(NORMAL, ok);
        report(name, ok);
    endtask

    // EN or RST_N low for low_ns after the given CLK_REF edge, then a whole
    // measurement from the new release. The sequence cases run at a ratio of
    // 3.3 because every FOUT edge costs simulation time.
    task automatic drop_case(input string name, input bit drop_en, input int at_edge,
                             input real low_ns);
        bit ok;
        bit ready;
        power_down(20.0, 3.3, 0);
        start_measurement();
        await_edge(at_edge);
        ready = ref_edges == at_edge && valid === 1'b0;
        pulse_low(drop_en, low_ns);
        complete_measurement(NORMAL, ok);
        report(name, ok && ready);
    endtask

    task automatic after_valid_case(input string name, input bit drop_en);
        bit first_ok;
        bit ok;
        power_down(20.0, 3.3, 0);
        start_measurement();
        complete_measurement(NORMAL, first_ok);
        @(negedge clk_ref);
        pulse_low(drop_en, drop_en ? 1000.0 : 40.0);
        complete_measurement(NORMAL, ok);
        report(name, first_ok && ok);
    endtask

    task automatic stopped_case(input string name, input logic level);
        bit ok;
        power_down(20.0, 3.3, 0);
        ring_broken  = 1'b1;
        stuck_level  = level;
        expect_valid = 1'b0;
        start_measurement();
        complete_measurement(NORMAL, ok);
        report(name, ok);
    endtask

    task automatic stall_case(input string name);
        bit ok;
        power_down(20.0, 3.3, 0);
        start_measurement();
        await_edge(OPEN_EDGE + 4000);
        ring_broken  = 1'b1;
        expect_valid = 1'b0;
        complete_measurement(NORMAL, ok);
        report(name, ok);
    endtask

    initial begin
        rst_n = 1'b0;
        en    = 1'b0;

        if (SATURATION) begin
            // 2^COUNT_BITS - 1 held while the window holds more edges
            ratio_case("saturate_ratio_1p5_count_12", 20.0, 1.5, 0, SATURATE);
            $display("failures = %0d checks = %0d", failures, checks);
            $finish;
        end

        // FOUT to CLK_REF ratios
        ratio_case("ratio_0p5_50mhz",      20.0,   0.5,     0, NORMAL);
        ratio_case("ratio_1_50mhz",        20.0,   1.0,     0, NORMAL);
        aligned_case("ratio_1_aligned_50mhz");
        ratio_case("ratio_1p5_50mhz",      20.0,   1.5,     0, NORMAL);
        ratio_case("ratio_2_50mhz",        20.0,   2.0,     0, NORMAL);
        ratio_case("ratio_3_50mhz",        20.0,   3.0,     0, NORMAL);
        ratio_case("ratio_7p3891_50mhz",   20.0,   7.3891,  0, NORMAL);
        ratio_case("ratio_10_50mhz",       20.0,  10.0,     0, NORMAL);
        ratio_case("ratio_20_50mhz",       20.0,  20.0,     0, NORMAL);
        ratio_case("ratio_40_50mhz_exact", 20.0,  40.0,     0, EXACT);
        ratio_case("ratio_2p5_10mhz",     100.0,   2.5,     0, NORMAL);
        ratio_case("ratio_20p55_10mhz",   100.0,  20.55,    0, NORMAL);

        // jittered ring, 2% and 1% sigma of the period
        ratio_case("jitter_ratio_5p376",   20.0,   5.376,  74, NORMAL);
        ratio_case("jitter_ratio_0p9317",  20.0,   0.9317, 215, NORMAL);

        // EN dropped and raised
        drop_case("en_glitch_settle",   1'b1, 100,                  10.0);
        drop_case("en_drop_window",     1'b1, OPEN_EDGE + 5000,   1000.0);
        drop_case("en_glitch_window",   1'b1, OPEN_EDGE + 9000,     10.0);
        drop_case("en_glitch_closing",  1'b1, CLOSE_EDGE,           10.0);
        after_valid_case("en_drop_after_valid", 1'b1);

        // RST_N pulses
        drop_case("rst_pulse_settle",   1'b0, 100,                  40.0);
        drop_case("rst_pulse_window",   1'b0, OPEN_EDGE + 7000,     40.0);
        after_valid_case("rst_pulse_after_valid", 1'b0);

        // stopped ring
        stopped_case("ring_stopped_low",  1'b0);
        stopped_case("ring_stopped_high", 1'b1);
        stall_case("ring_stall_window");

        $display("failures = %0d checks = %0d", failures, checks);
        $finish;
    end

endmodule
