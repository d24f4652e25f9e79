// -----------------------------------------------------------------------------
// drive_logic.sv    drives the d_cosim wrapper edge by edge
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module drive_logic;

    localparam int CYCLES = 700;

    logic       clkd = 1'b0;
    logic       rstn = 1'b0;
    logic       d    = 1'b0;
    logic       cal, rsti, tsign, ready;
    logic [5:0] tmag;

    logic rstn_levels [CYCLES];
    logic bits        [CYCLES];

    sdm_logic_cosim #(
        .COUNT_CYCLES(32),
        .MARGIN      (0),
        .WAIT_CYCLES (4),
        .RESET_CYCLES(8),
        .HOLD_CYCLES (8),
        .RATE_CODE   (0)
    ) dut (
        .CLKD (clkd),
        .RSTN (rstn),
        .D    (d),
        .CAL  (cal),
        .RSTI (rsti),
        .TSIGN(tsign),
        .TMAG (tmag),
        .READY(ready)
    );

    // edge k sees RSTN of cycle k and the decision of cycle k - 1
    initial begin
        $readmemb("rstn.txt", rstn_levels);
        $readmemb("bits.txt", bits);
        for (int cycle = 0; cycle < CYCLES; cycle++) begin
            rstn = rstn_levels[cycle];
            d    = cycle ? bits[cycle - 1] : 1'b0;
            #900 clkd = 1'b1;
            #976 clkd = 1'b0;
            #77;
        end
        $finish;
    end

endmodule
