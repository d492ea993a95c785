// =============================================================================
// acacia_counter_reset_tb.sv  Unknown counter outputs after reset
// =============================================================================

`timescale 1ns/1ps

module acacia_counter_reset_tb;

    localparam int W           = 14;
    localparam int SETTLE      = 256;
    localparam int SCENARIOS   = 8;
    localparam int VALID_BOUND = SETTLE + (1 << W) + 64;

    // CODE counts as one output however many of its bits are unknown
    localparam int OUTPUTS     = 3;

    // -------------------------------------------------------------------------
    // Clocks
    // -------------------------------------------------------------------------

    logic clk_ref = 1'b0;
    logic ring    = 1'b0;

    always #10    clk_ref = ~clk_ref;
    always #1.86  ring    = ~ring;

    // -------------------------------------------------------------------------
    // One counter a scenario, every register unknown at time zero
    // -------------------------------------------------------------------------

    logic [SCENARIOS-1:0]    rst_n;
    logic [SCENARIOS-1:0]    en;
    logic [SCENARIOS-1:0]    ring_run;
    logic [SCENARIOS-1:0]    held_level;
    logic [SCENARIOS-1:0]    clock_run;
    wire  [SCENARIOS*20-1:0] code;
    wire  [SCENARIOS-1:0]    valid;
    wire  [SCENARIOS-1:0]    window;

    for (genvar index = 0; index < SCENARIOS; index++) begin : g_counter
        wire clk  = clk_ref & clock_run[index];
        wire fout = ring_run[index] ? ring : held_level[index];

        acacia_counter #(.W(W), .SETTLE(SETTLE)) dut (
            .RST_N  (rst_n[index]),
            .EN     (en[index]),
            .CLK_REF(clk),
            .FOUT   (fout),
            .CODE   (code[index*20 +: 20]),
            .VALID  (valid[index]),
            .WINDOW (window[index])
        );
    end

    // -------------------------------------------------------------------------
    // Sampling
    // -------------------------------------------------------------------------

    string names    [SCENARIOS];
    int    unknowns [SCENARIOS];
    int    samples  [SCENARIOS];
    string notes    [SCENARIOS];

    task automatic sample(input int index);
        unknowns[index] += $isunknown(code[index*20 +: 20])
                         + $isunknown(valid[index])
                         + $isunknown(window[index]);
        samples[index]++;
    endtask

    task automatic sample_all();
        for (int index = 0; index < SCENARIOS; index++)
            sample(index);
    endtask

    // name, RST_N and EN during reset, FOUT running or held, CLK_REF running
    task automatic scenario(input int index, input string name, input logic reset_rst_n,
                            input logic reset_en, input bit running, input logic level,
                            input bit clocked);
        names[index]      = name;
        notes[index]      = "";
        unknowns[index]   = 0;
        samples[index]    = 0;
        rst_n[index]      = reset_rst_n;
        en[index]         = reset_en;
        ring_run[index]   = running;
        held_level[index] = level;
        clock_run[index]  = clocked;
    endtask

    localparam int MEASURED = SCENARIOS - 1;

    initial begin
        int total_unknowns;
        int total_samples;
        int latency;
        string line;

        ring_run  = '1;
        clock_run = '1;
        #1;

        // reset applied from the unknown power-up state
        scenario(0, "rst_en_low_fout_stopped",       1'b0, 1'b0, 1'b0, 1'b0, 1'b1);
        scenario(1, "rst_low_en_high_fout_stopped",  1'b0, 1'b1, 1'b0, 1'b0, 1'b1);
        scenario(2, "rst_en_low_fout_running",       1'b0, 1'b0, 1'b1, 1'b0, 1'b1);
        scenario(3, "rst_low_en_high_fout_running",  1'b0, 1'b1, 1'b1, 1'b0, 1'b1);
        scenario(4, "rst_low_en_high_fout_high",     1'b0, 1'b1, 1'b0, 1'b1, 1'b1);
        scenario(5, "en_low_rst_high_fout_stopped",  1'b1, 1'b0, 1'b0, 1'b0, 1'b1);
        scenario(6, "rst_low_clk_ref_stopped",       1'b0, 1'b1, 1'b0, 1'b0, 1'b0);
        scenario(7, "en_low_after_measurement",      1'b0, 1'b0, 1'b1, 1'b0, 1'b1);

        repeat (4) @(negedge clk_ref);
        sample_all();

        // release, outputs must stay known
        #5;
        rst_n = '1;
        en    = '1;
        repeat (8) @(negedge clk_ref);
        sample_all();

        // a whole measurement, then EN low, with the other rings stopped to
        // save simulation time
        for (int index = 0; index < SCENARIOS; index++)
            if (index != MEASURED)
                ring_run[index] = 1'b0;
        latency = 0;
        for (int count = 1; count <= VALID_BOUND; count++) begin
            @(negedge clk_ref);
            if (valid[MEASURED] === 1'b1) begin
                latency = count;
                break;
            end
        end
        if (latency == 0)
            notes[MEASURED] = " no valid before EN low";
        sample(MEASURED);

        #5;
        en[MEASURED] = 1'b0;
        #1;
        sample(MEASURED);
        repeat (2) @(negedge clk_ref);
        sample(MEASURED);

        // results
        total_unknowns = 0;
        total_samples  = 0;
        for (int index = 0; index < SCENARIOS; index++) begin
            line = $sformatf("%s: %s unknown outputs %0d of %0d", names[index],
                             unknowns[index] == 0 ? "PASS" : "FAIL", unknowns[index],
                             OUTPUTS * samples[index]);
            line = {line, notes[index]};
            $display("%s", line);
            total_unknowns += unknowns[index];
            total_samples  += samples[index];
        end
        $display("reset_unknowns = %0d samples = %0d", total_unknowns, total_samples);
        $finish;
    end

endmodule
