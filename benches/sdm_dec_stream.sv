// -----------------------------------------------------------------------------
// sdm_dec_stream.sv    sdm_dec on a stored bitstream in Icarus
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sdm_dec_stream;

    parameter int RATE_CODE = 0;

    localparam real PERIOD     = 1953.0;
    localparam int  LOW_CYCLES = 4;
    localparam real MOVE_DELAY = 300.0;

    logic        clkd  = 1'b0;
    logic        rstn  = 1'b0;
    logic        d     = 1'b0;
    logic        ready = 1'b0;
    logic [23:0] dout;
    logic        drdy;

    sdm_dec decimator (
        .CLKD  (clkd),
        .RSTN  (rstn),
        .D     (d),
        .READY (ready),
        .RATE  (3'(RATE_CODE)),
        .DOUT  (dout),
        .DRDY  (drdy)
    );

    always #(PERIOD / 2) clkd = ~clkd;

    // -------------------------------------------------------------------------
    // words
    // -------------------------------------------------------------------------

    task automatic report();
        if ((^{dout, drdy}) === 1'bx)
            $display("unknown DOUT %b DRDY %b at %0t", dout, drdy, $time);
        else if (drdy)
            $display("word %0d", $signed(dout));
    endtask

    // -------------------------------------------------------------------------
    // stream
    // -------------------------------------------------------------------------

    // The synchroniser holds the filter two edges after RSTN rises, and READY
    // rises with the first bit, so that bit is the first sample.
    string path;
    int    file;
    int    samples;
    int    taken = 0;
    int    bit_read;

    initial begin
        if (!$value$plusargs("bits=%s", path) || !$value$plusargs("samples=%d", samples)) begin
            $display("error: give +bits=FILE and +samples=N");
            $finish;
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("error: cannot open %s", path);
            $finish;
        end

        repeat (LOW_CYCLES) @(negedge clkd);
        #(MOVE_DELAY) rstn = 1'b1;
        repeat (2) begin
            @(negedge clkd);
            report();
        end

        while ($fscanf(file, "%b\n", bit_read) == 1) begin
            if (taken > 0) report();
            #(MOVE_DELAY);
            d     = bit_read[0];
            ready = 1'b1;
            taken++;
            @(negedge clkd);
        end
        report();
        $fclose(file);

        $display("samples = %0d", taken);
        $finish;
    end

endmodule
