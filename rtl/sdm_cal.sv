// -----------------------------------------------------------------------------
// sdm_cal.sv    start-up offset calibration of the modulator
// -----------------------------------------------------------------------------

module sdm_cal #(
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

    localparam int STEP_CYCLES = WAIT_CYCLES + COUNT_CYCLES;
    localparam int THRESHOLD   = COUNT_CYCLES / 2 + MARGIN;
    localparam int CYCLE_BITS  = $clog2(STEP_CYCLES + RESET_CYCLES + HOLD_CYCLES + 1);
    localparam int ONES_BITS   = $clog2(COUNT_CYCLES + 1);

    typedef enum logic [1:0] {
        S_RESET,
        S_SEARCH,
        S_HOLD,
        S_READY
    } state_t;

    // ---------------------------------------------------------------------------
    // reset synchroniser
    // ---------------------------------------------------------------------------

    // Asserted at once, released two CLKD edges later, because RSTN comes from
    // the chip's power-on reset with no relation to CLKD.
    logic [1:0] sync;
    logic       rstn_sync;

    always_ff @(posedge CLKD or negedge RSTN) begin
        if (!RSTN) sync <= 2'b00;
        else       sync <= {sync[0], 1'b1};
    end

    assign rstn_sync = sync[1];

    // ---------------------------------------------------------------------------
    // search
    // ---------------------------------------------------------------------------

    state_t                state;
    logic [CYCLE_BITS-1:0] cycle;
    logic [ONES_BITS-1:0]  ones;
    logic [2:0]            bit_index;
    logic [5:0]            code;
    logic [5:0]            trial;
    logic [5:0]            applied;
    logic [ONES_BITS-1:0]  ones_next;

    assign trial     = code | (6'd1 << bit_index);
    assign ones_next = (cycle >= CYCLE_BITS'(WAIT_CYCLES)) ? ones + ONES_BITS'(D) : ones;

    always_ff @(posedge CLKD or negedge rstn_sync) begin
        if (!rstn_sync) begin
            state     <= S_RESET;
            cycle     <= '0;
            ones      <= '0;
            bit_index <= 3'd5;
            code      <= '0;
        end else begin
            case (state)
                S_RESET: begin
                    if (cycle == CYCLE_BITS'(RESET_CYCLES - 1)) begin
                        state <= S_SEARCH;
                        cycle <= '0;
                        ones  <= '0;
                    end else begin
                        cycle <= cycle + 1'b1;
                    end
                end

                S_SEARCH: begin
                    if (cycle == CYCLE_BITS'(STEP_CYCLES - 1)) begin
                        if (ones_next <= ONES_BITS'(THRESHOLD)) code <= trial;
                        cycle <= '0;
                        ones  <= '0;
                        if (bit_index == 3'd0) state <= S_HOLD;
                        else                   bit_index <= bit_index - 1'b1;
                    end else begin
                        cycle <= cycle + 1'b1;
                        ones  <= ones_next;
                    end
                end

                S_HOLD: begin
                    if (cycle == CYCLE_BITS'(HOLD_CYCLES - 1)) state <= S_READY;
                    else                                       cycle <= cycle + 1'b1;
                end

                default: ;
            endcase
        end
    end

    // ---------------------------------------------------------------------------
    // outputs
    // ---------------------------------------------------------------------------

    // Code 32 with no unit active while in reset, the trial code while
    // searching, the final code after.
    always_comb begin
        case (state)
            S_SEARCH: applied = trial;
            S_HOLD,
            S_READY:  applied = code;
            default:  applied = 6'd32;
        endcase
    end

    assign CAL   = (state == S_SEARCH);
    assign RSTI  = (state == S_RESET);
    assign READY = (state == S_READY);
    assign TSIGN = ~applied[5];
    assign TMAG  = applied[5] ? {1'b0, applied[4:0]} : 6'd32 - applied;

endmodule
