// -----------------------------------------------------------------------------
// sdm_cal_reset.sv    reset test of sdm_cal in Icarus
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sdm_cal_reset;

    localparam real PERIOD      = 1953.0;
    localparam int  UNITS       = 3;
    localparam int  FIRST_LOW   = 20;
    localparam int  LOW_CYCLES  = 300;
    localparam int  CHECKED     = 400;
    localparam int  AGAIN_LOW   = 3;
    localparam int  AFTER_AGAIN = 40;
    localparam real MOVE_DELAY  = 300.0;

    // CAL, RSTI, TSIGN, TMAG[5:0], READY
    localparam logic [9:0] RESET_VALUE = 10'b0_1_0_000000_0;

    // -------------------------------------------------------------------------
    // three copies, each powered up differently
    // -------------------------------------------------------------------------

    // unit 0: RSTN low from time zero, before any clock edge
    // unit 1: RSTN unknown until asserted
    // unit 2: RSTN high until asserted, so the state is never cleared before
    logic             clkd = 1'b0;
    logic [UNITS-1:0] rstn;
    logic [UNITS-1:0] d;
    logic [9:0]       outputs [UNITS];

    for (genvar unit = 0; unit < UNITS; unit++) begin : copies
        logic       cal, rsti, tsign, ready;
        logic [5:0] tmag;

        sdm_cal logic_unit (
            .CLKD  (clkd),
            .RSTN  (rstn[unit]),
            .D     (d[unit]),
            .CAL   (cal),
            .RSTI  (rsti),
            .TSIGN (tsign),
            .TMAG  (tmag),
            .READY (ready)
        );

        assign outputs[unit] = {cal, rsti, tsign, tmag, ready};
    end

    // -------------------------------------------------------------------------
    // checks
    // -------------------------------------------------------------------------

    int unknown_outputs = 0;
    int reset_errors    = 0;
    int checks          = 0;
    int seed            = 5;

    function automatic int unknown_bits(logic [9:0] value);
        int count = 0;
        for (int i = 0; i < 10; i++)
            if (value[i] !== 1'b0 && value[i] !== 1'b1) count++;
        return count;
    endfunction

    task automatic check(int unit, string when);
        int unknown = unknown_bits(outputs[unit]);
        checks++;
        unknown_outputs += unknown;
        if (unknown > 0)
            $display("unit %0d %s: outputs %b hold %0d unknown bits", unit, when, outputs[unit], unknown);
        if (rstn[unit] === 1'b0 && outputs[unit] !== RESET_VALUE) begin
            reset_errors++;
            $display("unit %0d %s: outputs %b in reset, not %b", unit, when, outputs[unit], RESET_VALUE);
        end
    endtask

    task automatic check_all(string when);
        for (int unit = 0; unit < UNITS; unit++) check(unit, when);
    endtask

    // Units 1 and 2 get garbage on D, unit 0 keeps D unknown until the
    // search has begun.
    task automatic next_cycle(bit unknown_d);
        @(negedge clkd);
        #(MOVE_DELAY);
        d[0] = unknown_d ? 1'bx : $random(seed);
        d[1] = $random(seed);
        d[2] = $random(seed);
    endtask

    // -------------------------------------------------------------------------
    // sequence
    // -------------------------------------------------------------------------

    always #(PERIOD / 2) clkd = ~clkd;

    initial begin
        rstn = 3'b1x0;
        d    = 3'bxxx;

        // before any clock edge
        #1;
        check(0, "at time zero");

        // unit 0 held in reset, units 1 and 2 not yet reset
        for (int cycle = 0; cycle < FIRST_LOW; cycle++) begin
            next_cycle(1);
            check(0, $sformatf("low cycle %0d", cycle));
        end

        // RSTN asserted between two edges
        rstn[2:1] = 2'b00;
        #1;
        check(1, "at RSTN asserted");
        check(2, "at RSTN asserted");

        for (int cycle = 0; cycle < LOW_CYCLES; cycle++) begin
            next_cycle(1);
            check_all($sformatf("low cycle %0d", FIRST_LOW + cycle));
        end

        // release, then through the reset phase into the search
        rstn = 3'b111;
        for (int cycle = 0; cycle < CHECKED; cycle++) begin
            next_cycle(cycle < CHECKED / 2);
            check_all($sformatf("cycle %0d after release", cycle));
        end

        // asserted again while searching
        rstn = 3'b000;
        #1;
        check_all("at RSTN asserted again");
        for (int cycle = 0; cycle < AGAIN_LOW; cycle++) begin
            next_cycle(0);
            check_all($sformatf("low again, cycle %0d", cycle));
        end
        rstn = 3'b111;
        for (int cycle = 0; cycle < AFTER_AGAIN; cycle++) begin
            next_cycle(0);
            check_all($sformatf("cycle %0d after release again", cycle));
        end

        $display("checks = %0d", checks);
        $display("reset_errors = %0d", reset_errors);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
