// -----------------------------------------------------------------------------
// sdm_dec.sv    sinc3 decimator of the modulator bitstream
// -----------------------------------------------------------------------------

module sdm_dec (
    input  logic        CLKD,
    input  logic        RSTN,
    input  logic        D,
    input  logic        READY,
    input  logic [2:0]  RATE,
    output logic [23:0] DOUT,
    output logic        DRDY
);

    localparam int                     WIDTH    = 48;
    localparam int                     WITHHELD = 3;
    localparam logic signed [WIDTH-1:0] TOP      = 48'sh7fffff;

    // ---------------------------------------------------------------------------
    // reset synchroniser
    // ---------------------------------------------------------------------------

    logic [1:0] sync;
    logic       rstn_sync;

    always_ff @(posedge CLKD or negedge RSTN) begin
        if (!RSTN) sync <= 2'b00;
        else       sync <= {sync[0], 1'b1};
    end

    assign rstn_sync = sync[1];

    // ---------------------------------------------------------------------------
    // rate decode
    // ---------------------------------------------------------------------------

    logic [15:0] last_sample;

    always_comb begin
        case (RATE)
            3'd0:    last_sample = 16'd63;
            3'd1:    last_sample = 16'd127;
            3'd2:    last_sample = 16'd255;
            3'd3:    last_sample = 16'd511;
            3'd4:    last_sample = 16'd1023;
            3'd5:    last_sample = 16'd2047;
            3'd6:    last_sample = 16'd4095;
            default: last_sample = 16'd51199;
        endcase
    end

    // The first edge after reset only loads the rate register, so that edge
    // already takes a sample whatever RATE is set to.
    logic [2:0] rate_held;
    logic       rate_known;
    logic       restart;

    assign restart = !READY || (rate_known && RATE != rate_held);

    // ---------------------------------------------------------------------------
    // integrators and combs
    // ---------------------------------------------------------------------------

    logic signed [WIDTH-1:0] integ1, integ2, integ3;
    logic signed [WIDTH-1:0] delay1, delay2, delay3;
    logic signed [WIDTH-1:0] sample, sum1, sum2, sum3;
    logic signed [WIDTH-1:0] comb1, comb2, comb3;

    assign sample = D ? WIDTH'(1) : -WIDTH'(1);
    assign sum1   = integ1 + sample;
    assign sum2   = integ2 + sum1;
    assign sum3   = integ3 + sum2;
    assign comb1  = sum3 - delay1;
    assign comb2  = comb1 - delay2;
    assign comb3  = comb2 - delay3;

    // ---------------------------------------------------------------------------
    // word scaling
    // ---------------------------------------------------------------------------

    // Only the low 24 bits of the scaled sum leave, after the check against
    // plus full scale.
    /* verilator lint_off UNUSEDSIGNAL */
    logic signed [WIDTH-1:0] scaled;
    /* verilator lint_on UNUSEDSIGNAL */
    logic [23:0] word;

    always_comb begin
        case (RATE)
            3'd0:    scaled = comb3 <<< 5;
            3'd1:    scaled = comb3 <<< 2;
            3'd2:    scaled = comb3 >>> 1;
            3'd3:    scaled = comb3 >>> 4;
            3'd4:    scaled = comb3 >>> 7;
            3'd5:    scaled = comb3 >>> 10;
            3'd6:    scaled = comb3 >>> 13;
            default: scaled = comb3 >>> 24;
        endcase
    end

    assign word = (scaled > TOP) ? 24'h7fffff : scaled[23:0];

    // ---------------------------------------------------------------------------
    // filter state
    // ---------------------------------------------------------------------------

    logic [15:0] count;
    logic [1:0]  words;

    always_ff @(posedge CLKD or negedge rstn_sync) begin
        if (!rstn_sync) begin
            rate_held  <= '0;
            rate_known <= 1'b0;
            integ1     <= '0;
            integ2     <= '0;
            integ3     <= '0;
            delay1     <= '0;
            delay2     <= '0;
            delay3     <= '0;
            count      <= '0;
            words      <= '0;
            DOUT       <= '0;
            DRDY       <= 1'b0;
        end else begin
            rate_held  <= RATE;
            rate_known <= 1'b1;
            DRDY       <= 1'b0;

            if (restart) begin
                integ1 <= '0;
                integ2 <= '0;
                integ3 <= '0;
                delay1 <= '0;
                delay2 <= '0;
                delay3 <= '0;
                count  <= '0;
                words  <= '0;
                DOUT   <= '0;
            end else begin
                integ1 <= sum1;
                integ2 <= sum2;
                integ3 <= sum3;

                if (count == last_sample) begin
                    count  <= '0;
                    delay1 <= sum3;
                    delay2 <= comb1;
                    delay3 <= comb2;
                    if (words == 2'(WITHHELD)) begin
                        DOUT <= word;
                        DRDY <= 1'b1;
                    end else begin
                        words <= words + 1'b1;
                    end
                end else begin
                    count <= count + 1'b1;
                end
            end
        end
    end

endmodule
