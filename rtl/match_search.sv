// ============================================================================
// match_search.sv  Match-trim search of the rivwake shunt bank
// ============================================================================

`timescale 1ns / 1ps

module match_search #(
    parameter int EXTRA     = 4,
    parameter int TRIALS    = 4,
    parameter int LIMIT     = 63,
    parameter int BLEED_MAX = 4095
) (
    input  logic       CLK,
    input  logic       BGOOD,
    input  logic       AUTO,
    input  logic       PGOOD,
    input  logic       CLAMPING,
    input  logic [2:0] MATCH_PIN,
    output logic [2:0] MATCH,
    output logic       BLEED,
    output logic       DONE
);

    // ------------------------------------------------------------------------
    // Widths and states
    // ------------------------------------------------------------------------

    localparam int TIMER_BITS = $clog2(BLEED_MAX + 1);
    localparam int COUNT_BITS = $clog2(LIMIT + 1);
    localparam int TRIAL_BITS = $clog2(TRIALS + 1);
    localparam int SUM_BITS   = 8;

    localparam logic [SUM_BITS-1:0] SUM_FULL = '1;

    localparam logic [2:0] IDLE   = 3'd0;
    localparam logic [2:0] WAIT   = 3'd1;
    localparam logic [2:0] DRAIN  = 3'd2;
    localparam logic [2:0] HOLD   = 3'd3;
    localparam logic [2:0] COUNT  = 3'd4;
    localparam logic [2:0] PAUSE  = 3'd5;
    localparam logic [2:0] FINISH = 3'd6;

    // ------------------------------------------------------------------------
    // Reset release
    // ------------------------------------------------------------------------

    logic [1:0] reset_chain;
    logic       resetn;

    always_ff @(posedge CLK or negedge BGOOD) begin
        if (!BGOOD)
            reset_chain <= 2'b00;
        else
            reset_chain <= {reset_chain[0], 1'b1};
    end

    assign resetn = reset_chain[1];

    // ------------------------------------------------------------------------
    // Input synchronisers
    // ------------------------------------------------------------------------

    logic [1:0] auto_chain, pgood_chain, clamping_chain;
    logic       auto_s, pgood_s, clamping_s;

    always_ff @(posedge CLK or negedge resetn) begin
        if (!resetn) begin
            auto_chain     <= 2'b00;
            pgood_chain    <= 2'b00;
            clamping_chain <= 2'b00;
        end else begin
            auto_chain     <= {auto_chain[0], AUTO};
            pgood_chain    <= {pgood_chain[0], PGOOD};
            clamping_chain <= {clamping_chain[0], CLAMPING};
        end
    end

    assign auto_s     = auto_chain[1];
    assign pgood_s    = pgood_chain[1];
    assign clamping_s = clamping_chain[1];

    // ------------------------------------------------------------------------
    // Search registers
    // ------------------------------------------------------------------------

    // Codes are held as offsets from MATCH_PIN, so that a cleared register
    // drives MATCH_PIN onto the bank during reset without a clock.
    logic [2:0]            state;
    logic [2:0]            code;
    logic [2:0]            best;
    logic [2:0]            drive;
    logic [SUM_BITS-1:0]   best_sum;
    logic [SUM_BITS-1:0]   sum;
    logic [TRIAL_BITS-1:0] trial;
    logic [TIMER_BITS-1:0] timer;
    logic [COUNT_BITS-1:0] count;
    logic [1:0]            falls;

    assign MATCH = MATCH_PIN + drive;

    // ------------------------------------------------------------------------
    // Trial arithmetic
    // ------------------------------------------------------------------------

    logic [SUM_BITS:0]   count_sum;
    logic [SUM_BITS-1:0] trial_sum;
    logic [SUM_BITS:0]   running;
    logic                close;
    logic [SUM_BITS-1:0] close_sum;
    logic [SUM_BITS+1:0] bound;
    logic                wins;
    logic [2:0]          next_best;

    assign count_sum = sum + count;
    assign trial_sum = count_sum[SUM_BITS] ? SUM_FULL : count_sum[SUM_BITS-1:0];
    assign running   = count_sum + 1'b1;

    // end of a code: held the clamp, last trial, saturated or out-counted
    always_comb begin
        close     = 1'b0;
        close_sum = SUM_FULL;
        if (state == DRAIN && clamping_s && timer == TIMER_BITS'(BLEED_MAX)) begin
            close     = 1'b1;
            close_sum = '0;
        end else if (state == COUNT) begin
            if (clamping_s) begin
                if (trial_sum >= best_sum || trial == TRIAL_BITS'(TRIALS - 1)) begin
                    close     = 1'b1;
                    close_sum = trial_sum;
                end
            end else if (count == COUNT_BITS'(LIMIT - 1) || running >= best_sum) begin
                close = 1'b1;
            end
        end
    end

    // A code wins when its sum lies below the best by more than one count
    // plus an eighth of the best.
    assign bound     = close_sum + 1'b1 + (best_sum >> 3);
    assign wins      = bound < best_sum;
    assign next_best = wins ? code : best;

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    always_ff @(posedge CLK or negedge resetn) begin
        if (!resetn) begin
            state    <= IDLE;
            code     <= '0;
            best     <= '0;
            drive    <= '0;
            best_sum <= SUM_FULL;
            sum      <= '0;
            trial    <= '0;
            timer    <= '0;
            count    <= '0;
            falls    <= '0;
            BLEED    <= 1'b0;
            DONE     <= 1'b0;

        // AUTO low clears the search and hands the bank back to MATCH_PIN
        end else if (!auto_s) begin
            state <= IDLE;
            drive <= '0;
            BLEED <= 1'b0;
            DONE  <= 1'b0;

        // PGOOD lost: the code under trial loses and the search moves on
        end else if (!pgood_s && (state == WAIT || state == DRAIN
                                  || state == HOLD || state == COUNT)) begin
            BLEED <= 1'b0;
            drive <= best;
            sum   <= '0;
            trial <= '0;
            falls <= falls + 1'b1;
            if (falls == 2'd2 || code == 3'd7) begin
                DONE  <= 1'b1;
                state <= FINISH;
            end else begin
                code  <= code + 1'b1;
                state <= PAUSE;
            end

        end else if (close) begin
            if (wins) begin
                best     <= code;
                best_sum <= close_sum;
            end
            BLEED <= 1'b0;
            drive <= next_best;
            sum   <= '0;
            trial <= '0;
            if (code == 3'd7) begin
                DONE  <= 1'b1;
                state <= FINISH;
            end else begin
                code  <= code + 1'b1;
                state <= WAIT;
            end

        end else begin
            case (state)
                IDLE: begin
                    if (pgood_s) begin
                        code     <= '0;
                        best     <= '0;
                        drive    <= '0;
                        best_sum <= SUM_FULL;
                        sum      <= '0;
                        trial    <= '0;
                        falls    <= '0;
                        state    <= WAIT;
                    end
                end

                WAIT: begin
                    if (clamping_s) begin
                        drive <= code;
                        BLEED <= 1'b1;
                        timer <= '0;
                        state <= DRAIN;
                    end
                end

                // bleed until the flag is seen low
                DRAIN: begin
                    if (!clamping_s) begin
                        timer <= '0;
                        state <= HOLD;
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end

                HOLD: begin
                    if (timer == TIMER_BITS'(EXTRA - 1)) begin
                        BLEED <= 1'b0;
                        count <= '0;
                        state <= COUNT;
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end

                // next trial under the best code once the store is back
                COUNT: begin
                    if (clamping_s) begin
                        sum   <= trial_sum;
                        trial <= trial + 1'b1;
                        drive <= best;
                        state <= WAIT;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                PAUSE: begin
                    if (pgood_s)
                        state <= WAIT;
                end

                FINISH: ;

                default: state <= IDLE;
            endcase
        end
    end

endmodule
