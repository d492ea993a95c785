// =============================================================================
// acacia_counter.sv  Gated ring-clock counter with CLK_REF window
// =============================================================================

`timescale 1ns/100ps

module acacia_counter #(
    parameter int W          = 14,
    parameter int SETTLE     = 256,
    // counter width, 20 for the product; CODE keeps 20 bits
    parameter int COUNT_BITS = 20
) (
    input  logic        RST_N,
    input  logic        EN,
    input  logic        CLK_REF,
    input  logic        FOUT,
    output logic [19:0] CODE,
    output logic        VALID,
    output logic        WINDOW
);

    localparam int SETTLE_BITS = $clog2(SETTLE + 1);
    localparam int LEVELS      = $clog2(COUNT_BITS);

    // -------------------------------------------------------------------------
    // FOUT domain signals
    // -------------------------------------------------------------------------

    logic [1:0] gate_sync;
    logic       fout_gate;
    logic       gate_start;

    logic [COUNT_BITS-1:0] count;
    logic [COUNT_BITS-1:0] prefix [LEVELS+1];
    logic [COUNT_BITS-1:0] carry;
    logic [COUNT_BITS-1:0] incremented;
    logic                  saturated;

    // -------------------------------------------------------------------------
    // Reset
    // -------------------------------------------------------------------------
    // EN low clears both domains at once. Each domain releases through its
    // own synchroniser, and the FOUT domain stays in reset until the ring runs.

    logic       clear_n;
    logic [1:0] ref_reset_sync;
    logic [1:0] fout_reset_sync;
    logic       ref_reset_n;
    logic       fout_reset_n;

    assign clear_n = RST_N & EN;

    always_ff @(posedge CLK_REF or negedge clear_n)
        if (!clear_n) ref_reset_sync <= 2'b00;
        else          ref_reset_sync <= {ref_reset_sync[0], 1'b1};

    always_ff @(posedge FOUT or negedge clear_n)
        if (!clear_n) fout_reset_sync <= 2'b00;
        else          fout_reset_sync <= {fout_reset_sync[0], 1'b1};

    assign ref_reset_n  = ref_reset_sync[1];
    assign fout_reset_n = fout_reset_sync[1];

    // -------------------------------------------------------------------------
    // Sequence, CLK_REF domain
    // -------------------------------------------------------------------------

    typedef enum logic [1:0] {
        WAIT_SETTLE,
        GATE_OPEN,
        GATE_CLOSED,
        DONE
    } state_t;

    state_t                 state;
    logic [SETTLE_BITS-1:0] settle_count;
    logic [W:0]             window_count;
    logic                   gate;
    logic                   gate_seen;
    logic [1:0]             return_sync;
    logic                   fout_gate_returned;

    always_ff @(posedge CLK_REF or negedge ref_reset_n)
        if (!ref_reset_n) return_sync <= 2'b00;
        else              return_sync <= {return_sync[0], fout_gate};

    assign fout_gate_returned = return_sync[1];

    // gate state for a tester's own count of FOUT
    assign WINDOW = gate;

    always_ff @(posedge CLK_REF or negedge ref_reset_n) begin
        if (!ref_reset_n) begin
            state        <= WAIT_SETTLE;
            settle_count <= '0;
            window_count <= '0;
            gate         <= 1'b0;
            gate_seen    <= 1'b0;
            CODE         <= '0;
            VALID        <= 1'b0;
        end else begin
            case (state)
                WAIT_SETTLE: begin
                    settle_count <= settle_count + 1'b1;
                    if (settle_count == SETTLE_BITS'(SETTLE - 1)) begin
                        state <= GATE_OPEN;
                        gate  <= 1'b1;
                    end
                end

                // window of exactly 2^W CLK_REF cycles
                GATE_OPEN: begin
                    window_count <= window_count + 1'b1;
                    if (fout_gate_returned)
                        gate_seen <= 1'b1;
                    if (window_count == (W+1)'((1 << W) - 1)) begin
                        state <= GATE_CLOSED;
                        gate  <= 1'b0;
                    end
                end

                // The code is copied only after the FOUT domain has been seen
                // open and then reads back closed, so no FOUT to CLK_REF ratio
                // is assumed and a stopped ring never raises VALID.
                GATE_CLOSED: begin
                    if (fout_gate_returned)
                        gate_seen <= 1'b1;
                    else if (gate_seen) begin
                        CODE  <= count;
                        VALID <= 1'b1;
                        state <= DONE;
                    end
                end

                DONE: ;

                default: state <= WAIT_SETTLE;
            endcase
        end
    end

    // -------------------------------------------------------------------------
    // Gate synchroniser, FOUT domain
    // -------------------------------------------------------------------------

    always_ff @(posedge FOUT or negedge fout_reset_n)
        if (!fout_reset_n) gate_sync <= 2'b00;
        else               gate_sync <= {gate_sync[0], gate};

    always_ff @(posedge FOUT or negedge fout_reset_n)
        if (!fout_reset_n) fout_gate <= 1'b0;
        else               fout_gate <= gate_sync[1];

    assign gate_start = gate_sync[1] & ~fout_gate;

    // -------------------------------------------------------------------------
    // Saturating incrementer, parallel prefix
    // -------------------------------------------------------------------------
    // Kogge-Stone AND tree over the count bits, five levels for 20 bits. A
    // ripple carry does not close at 400 MHz at the slow corner.

    assign prefix[0] = count;

    for (genvar level = 0; level < LEVELS; level++) begin : g_level
        for (genvar bit_index = 0; bit_index < COUNT_BITS; bit_index++) begin : g_bit
            if (bit_index >= (1 << level))
                assign prefix[level+1][bit_index] = prefix[level][bit_index] & prefix[level][bit_index - (1 << level)];
            else
                assign prefix[level+1][bit_index] = prefix[level][bit_index];
        end
    end

    assign carry       = {prefix[LEVELS][COUNT_BITS-2:0], 1'b1};
    assign incremented = count ^ carry;
    assign saturated   = prefix[LEVELS][COUNT_BITS-1];

    // -------------------------------------------------------------------------
    // Count, FOUT domain
    // -------------------------------------------------------------------------
    // The first gated edge restarts the count from one, which clears any
    // previous window.

    always_ff @(posedge FOUT or negedge fout_reset_n)
        if (!fout_reset_n)    count <= '0;
        else if (gate_start)  count <= COUNT_BITS'(1);
        else if (gate_sync[1] && !saturated)
                              count <= incremented;

endmodule
