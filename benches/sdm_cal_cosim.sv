// -----------------------------------------------------------------------------
// sdm_cal_cosim.sv    sdm_cal with a time unit for d_cosim
// -----------------------------------------------------------------------------

// ngspice's Icarus shim counts VVP time in the design's own unit, which
// sdm_cal leaves at the default of 1 s, so the shim could never advance.
`timescale 1ns / 1ps

module sdm_cal_cosim #(
    parameter int COUNT_CYCLES = 16384,
    parameter int MARGIN       = 4,
    parameter int WAIT_CYCLES  = 32,
    parameter int RESET_CYCLES = 256,
    parameter int HOLD_CYCLES  = 64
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

    sdm_cal #(
        .COUNT_CYCLES(COUNT_CYCLES),
        .MARGIN      (MARGIN),
        .WAIT_CYCLES (WAIT_CYCLES),
        .RESET_CYCLES(RESET_CYCLES),
        .HOLD_CYCLES (HOLD_CYCLES)
    ) calibration (
        .CLKD (clkd_level),
        .RSTN (rstn_level),
        .D    (d_level),
        .CAL  (CAL),
        .RSTI (RSTI),
        .TSIGN(TSIGN),
        .TMAG (TMAG),
        .READY(READY)
    );

endmodule
