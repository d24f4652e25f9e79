// -----------------------------------------------------------------------------
// sdm_dec_reset.sv    reset test of sdm_dec in Icarus
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sdm_dec_reset;

    localparam real PERIOD      = 1953.0;
    localparam int  UNITS       = 3;
    localparam int  BITS        = 25;
    localparam int  FIRST_LOW   = 20;
    localparam int  LOW_CYCLES  = 300;
    localparam int  UNKNOWN_D   = 200;
    localparam int  CHECKED     = 900;
    localparam int  AGAIN_LOW   = 3;
    localparam int  AFTER_AGAIN = 600;
    localparam real MOVE_DELAY  = 300.0;

    // DOUT[23:0], DRDY
    localparam logic [BITS-1:0] RESET_VALUE = '0;

    // -------------------------------------------------------------------------
    // three copies, each powered up differently
    // -------------------------------------------------------------------------

    // unit 0: RSTN low from time zero, before any clock edge
    // unit 1: RSTN unknown until asserted
    // unit 2: RSTN high until asserted, so the state is never cleared before
    logic                clkd = 1'b0;
    logic [UNITS-1:0]    rstn;
    logic [UNITS-1:0]    d;
    logic [UNITS-1:0]    ready;
    logic [2:0]          rate    [UNITS];
    logic [BITS-1:0]     outputs [UNITS];

    for (genvar unit = 0; unit < UNITS; unit++) begin : copies
        logic [23:0] dout;
        logic        drdy;

        sdm_dec logic_unit (
            .CLKD  (clkd),
            .RSTN  (rstn[unit]),
            .D     (d[unit]),
            .READY (ready[unit]),
            .RATE  (rate[unit]),
            .DOUT  (dout),
            .DRDY  (drdy)
        );

        assign outputs[unit] = {dout, drdy};
    end

    // -------------------------------------------------------------------------
    // checks
    // -------------------------------------------------------------------------

    int unknown_outputs = 0;
    int reset_errors    = 0;
    int checks          = 0;
    int words           = 0;
    int seed            = 9;

    function automatic int unknown_bits(logic [BITS-1:0] value);
        int count = 0;
        for (int i = 0; i < BITS; i++)
            if (value[i] !== 1'b0 && value[i] !== 1'b1) count++;
        return count;
    endfunction

    task automatic check(int unit, string when);
        int unknown = unknown_bits(outputs[unit]);
        checks++;
        unknown_outputs += unknown;
        if (outputs[unit][0] === 1'b1) words++;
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

    // Unit 0 keeps D unknown, with READY low, for a while after release.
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
        rstn  = 3'b1x0;
        d     = 3'bxxx;
        ready = 3'bxxx;
        for (int unit = 0; unit < UNITS; unit++) rate[unit] = 3'bxxx;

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

        // release, units 1 and 2 run at R = 64 and 128, unit 0 waits for D
        rstn    = 3'b111;
        ready   = 3'b110;
        rate[0] = 3'd0;
        rate[1] = 3'd0;
        rate[2] = 3'd1;
        for (int cycle = 0; cycle < CHECKED; cycle++) begin
            next_cycle(cycle < UNKNOWN_D);
            if (cycle == UNKNOWN_D) ready[0] = 1'b1;
            check_all($sformatf("cycle %0d after release", cycle));
        end

        // asserted again while words come out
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

        $display("words = %0d", words);
        $display("checks = %0d", checks);
        $display("reset_errors = %0d", reset_errors);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
