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

    sdm_cal #(
        .COUNT_CYCLES(COUNT_CYCLES),
        .MARGIN      (MARGIN),
        .WAIT_CYCLES (WAIT_CYCLES),
        .RESET_CYCLES(RESET_CYCLES),
        .HOLD_CYCLES (HOLD_CYCLES)
    ) calibration (.*);

endmodule
