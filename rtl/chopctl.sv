`timescale 1ns / 1ps

module chopctl #(
    // periods averaged per record transfer
    parameter int RECORD_PERIODS = 1024
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    output logic clk_gated,
    output logic settle,
    // release is a Verilog keyword
    output logic release_on,
    output logic acquire,
    output logic transfer,
    output logic record,
    output logic record_transfer
);

    // start sequence, in periods from the first one with en seen high
    localparam int CHOP_START    = 20;
    localparam int RELEASE_START = CHOP_START + 32;
    localparam int ACQUIRE_START = RELEASE_START + 48;
    localparam int RELEASE_END   = ACQUIRE_START + 80;
    localparam int RECORD_START  = RELEASE_END + 80;
    localparam int RECORD_LAST   = RECORD_START + RECORD_PERIODS - 1;
    localparam int WIDTH         = $clog2(RECORD_LAST + 1);

    // en synchroniser
    // rst_n has none. Every other register loads its reset value until the second stage
    // has seen en high, which makes the removal of rst_n safe at any edge.
    logic [1:0] en_sync;
    logic       enabled;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            en_sync <= '0;
        else
            en_sync <= {en_sync[0], en};

    assign enabled = en_sync[1];

    // period counter
    // once in record it runs from RECORD_START to RECORD_LAST and wraps, so that the
    // same register divides the record groups
    logic [WIDTH-1:0] step;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            step <= '0;
        else if (!enabled)
            step <= '0;
        else if (step == WIDTH'(RECORD_LAST))
            step <= WIDTH'(RECORD_START);
        else
            step <= step + 1'b1;

    // registered controls
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            settle          <= 1'b1;
            release_on      <= 1'b0;
            acquire         <= 1'b0;
            transfer        <= 1'b0;
            record          <= 1'b0;
            record_transfer <= 1'b0;
        end else begin
            settle          <= !enabled || step < RELEASE_START;
            release_on      <= enabled && step >= RELEASE_START && step < RELEASE_END;
            acquire         <= enabled && step >= ACQUIRE_START && step < RECORD_START;
            transfer        <= enabled && step >= ACQUIRE_START
                               && (step < RELEASE_END
                                   || step < RECORD_START && (step - RELEASE_END) % 4 == 0);
            record          <= enabled && step >= RECORD_START;
            record_transfer <= enabled && step == RECORD_LAST;
        end

    // clock gate
    // the enable moves on the falling edge, while the latch is shut, and reaches the gate
    // through the latch in the high phase, so a low phase is passed or held whole; the
    // falling edge already sees step counting the next period
    logic chopping;
    logic gate_open;

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n)
            chopping <= 1'b0;
        else
            chopping <= enabled && step >= CHOP_START;

    always_latch
        if (!rst_n)
            gate_open <= 1'b0;
        else if (clk)
            gate_open <= chopping;

    assign clk_gated = clk | !gate_open;

endmodule
