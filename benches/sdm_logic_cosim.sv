// -----------------------------------------------------------------------------
// sdm_logic_cosim.sv    modulator logic with a time unit for d_cosim
// -----------------------------------------------------------------------------

// ngspice's Icarus shim counts VVP time in the design's own unit, which the
// RTL leaves at the default of 1 s, so the shim could never advance.
`timescale 1ns / 1ps

module sdm_logic_cosim #(
    parameter int COUNT_CYCLES = 16384,
    parameter int MARGIN       = 4,
    parameter int WAIT_CYCLES  = 32,
    parameter int RESET_CYCLES = 256,
    parameter int HOLD_CYCLES  = 64,
    parameter int RATE_CODE    = 0
) (
    input  logic       CLKD,
    input  logic       RSTN,
    input  logic       D,
    output logic       CAL,
    output logic       RSTI,
    output logic       TSIGN,
    output logic [5:0] TMAG,
    output logic       READY
);

    // ---------------------------------------------------------------------------
    // input levels
    // ---------------------------------------------------------------------------

    // The input bridges give x between their two thresholds. Each input keeps
    // its last known level through x, as a Schmitt trigger would, because
    // 0 to x to 1 would be two rising edges of CLKD.
    logic clkd_level = 1'b0;
    logic rstn_level = 1'b0;
    logic d_level    = 1'b0;

    always @(CLKD) if (CLKD === 1'b0 || CLKD === 1'b1) clkd_level = CLKD;
    always @(RSTN) if (RSTN === 1'b0 || RSTN === 1'b1) rstn_level = RSTN;
    always @(D)    if (D === 1'b0 || D === 1'b1)       d_level    = D;

    logic [23:0] dout;
    logic        drdy;

    sdm_logic #(
        .COUNT_CYCLES(COUNT_CYCLES),
        .MARGIN      (MARGIN),
        .WAIT_CYCLES (WAIT_CYCLES),
        .RESET_CYCLES(RESET_CYCLES),
        .HOLD_CYCLES (HOLD_CYCLES)
    ) logic_block (
        .CLKD (clkd_level),
        .RSTN (rstn_level),
        .D    (d_level),
        .RATE (RATE_CODE[2:0]),
        .CAL  (CAL),
        .RSTI (RSTI),
        .TSIGN(TSIGN),
        .TMAG (TMAG),
        .READY(READY),
        .DOUT (dout),
        .DRDY (drdy)
    );

    // ---------------------------------------------------------------------------
    // words
    // ---------------------------------------------------------------------------

    // DOUT and DRDY have no analog load, so they are written to words.txt in
    // the run folder, read between edges: the number of the rising edge that
    // gave the word (the first edge is 0), the word, and any x or z in it.
    integer words;
    integer edges = 0;

    initial words = $fopen("words.txt", "w");

    always @(posedge clkd_level) edges <= edges + 1;

    always @(negedge clkd_level)
        if (drdy !== 1'b0) begin
            $fdisplay(words, "%0d %0d %b %b", edges - 1, $signed(dout), drdy, dout);
            $fflush(words);
        end

endmodule
