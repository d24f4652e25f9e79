// -----------------------------------------------------------------------------
// sdm_logic.sv    modulator logic with calibration and decimator
// -----------------------------------------------------------------------------

module sdm_logic #(
    parameter int COUNT_CYCLES = 16384,
    parameter int MARGIN       = 4,
    parameter int WAIT_CYCLES  = 32,
    parameter int RESET_CYCLES = 256,
    parameter int HOLD_CYCLES  = 64
) (
    input  logic        CLKD,
    input  logic        RSTN,
    input  logic        D,
    input  logic [2:0]  RATE,
    output logic        CAL,
    output logic        RSTI,
    output logic        TSIGN,
    output logic [5:0]  TMAG,
    output logic        READY,
    output logic [23:0] DOUT,
    output logic        DRDY
);

    sdm_cal #(
        .COUNT_CYCLES(COUNT_CYCLES),
        .MARGIN      (MARGIN),
        .WAIT_CYCLES (WAIT_CYCLES),
        .RESET_CYCLES(RESET_CYCLES),
        .HOLD_CYCLES (HOLD_CYCLES)
    ) calibration (
        .CLKD (CLKD),
        .RSTN (RSTN),
        .D    (D),
        .CAL  (CAL),
        .RSTI (RSTI),
        .TSIGN(TSIGN),
        .TMAG (TMAG),
        .READY(READY)
    );

    sdm_dec decimator (
        .CLKD (CLKD),
        .RSTN (RSTN),
        .D    (D),
        .READY(READY),
        .RATE (RATE),
        .DOUT (DOUT),
        .DRDY (DRDY)
    );

endmodule
