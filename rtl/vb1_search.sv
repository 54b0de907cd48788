// V_b1 trim search
`include "search_margin.svh"

module vb1_search #(
    parameter int COLUMNS = 128,
    parameter int CODE_BITS = 7,
    parameter int VOTE_ROWS = 3,
    parameter int MARGIN_CODES = `VB1_MARGIN_CODES,
    parameter int SETTLE_ROWS = 3
) (
    input  logic                 clk,
    input  logic                 rst_n,
    input  logic                 row_strobe,
    input  logic                 lo,
    input  logic                 hi,
    input  logic                 start,
    input  logic                 mode,
    input  logic                 mask_shift,
    input  logic                 mask_data,
    output logic [CODE_BITS-1:0] code,
    output logic                 done,
    output logic                 error,
    output logic                 comp_en,
    output logic [COLUMNS-1:0]   mask
);

    // comp_en follows the search this many clocks after the strobe (44.0 us), once WCLK has fallen at
    // 43.9 us, so the array never sees a cut WCLK pulse
    localparam int ENABLE_DELAY = 4;

    localparam int VOTE_WIDTH = $clog2(VOTE_ROWS + 1);
    localparam int SETTLE_WIDTH = $clog2(SETTLE_ROWS + 1);
    localparam int BIT_WIDTH = $clog2(CODE_BITS);
    localparam logic [CODE_BITS-1:0] FULL_SCALE = {CODE_BITS{1'b1}};

    typedef enum logic [2:0] {
        IDLE,    // search ended, code held
        WAIT,    // settle count, or a start waiting for the next strobe
        SEARCH,  // trial of one bit per VOTE_ROWS rows
        ZERO,    // one more vote at code 0
        OFF      // FIR+IIR mode: code 0, no search
    } state_t;

    state_t state;
    logic [SETTLE_WIDTH-1:0] settle_count;
    logic [BIT_WIDTH-1:0] bit_index;
    logic [VOTE_WIDTH-1:0] vote_rows, lo_votes, hi_votes;
    logic [1:0] lo_sync, hi_sync;
    logic [ENABLE_DELAY-1:0] strobe_delay;
    logic searching;

    // release the reset on the clock; it still asserts at once
    logic [1:0] reset_sync;
    logic reset_n;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= '0;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end
    assign reset_n = reset_sync[1];

    // synchronise the flag lines
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            lo_sync <= '0;
            hi_sync <= '0;
        end else begin
            lo_sync <= {lo_sync[0], lo};
            hi_sync <= {hi_sync[0], hi};
        end
    end

    // count votes including this row
    logic [VOTE_WIDTH-1:0] lo_total, hi_total;
    logic last_row, lo_wins, hi_wins;
    assign lo_total = lo_votes + VOTE_WIDTH'(lo_sync[1]);
    assign hi_total = hi_votes + VOTE_WIDTH'(hi_sync[1]);
    assign last_row = vote_rows == VOTE_WIDTH'(VOTE_ROWS - 1);
    assign lo_wins = 2 * lo_total > VOTE_ROWS;
    assign hi_wins = 2 * hi_total > VOTE_ROWS;

    // decide the bit under trial
    logic [CODE_BITS-1:0] kept, trial_bit, next_bit;
    assign trial_bit = CODE_BITS'(1) << bit_index;
    assign next_bit = trial_bit >> 1;
    assign kept = lo_wins ? code & ~trial_bit : code;

    // take the margin once, clamped at code 0
    logic [CODE_BITS-1:0] margined;
    assign margined = kept > CODE_BITS'(MARGIN_CODES) ? kept - CODE_BITS'(MARGIN_CODES) : '0;

    logic settled, settling_ends;
    assign settled = settle_count == SETTLE_WIDTH'(SETTLE_ROWS);
    assign settling_ends = settle_count == SETTLE_WIDTH'(SETTLE_ROWS - 1);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state <= WAIT;
            settle_count <= '0;
            bit_index <= '0;
            vote_rows <= '0;
            lo_votes <= '0;
            hi_votes <= '0;
            code <= '0;
            done <= 1'b0;
            error <= 1'b0;
            searching <= 1'b0;
        end else begin
            if (row_strobe && !settled)
                settle_count <= settle_count + 1'b1;

            if (mode) begin
                state <= OFF;
                code <= '0;
                done <= 1'b0;
                error <= 1'b0;
                searching <= 1'b0;
            end else if (start || state == OFF) begin
                state <= WAIT;
                done <= 1'b0;
                error <= 1'b0;
                searching <= 1'b0;
            end else if (row_strobe) begin
                case (state)
                    WAIT: begin
                        // launch on the strobe that ends the settle count, or the first after a start
                        if (settled || settling_ends) begin
                            state <= SEARCH;
                            bit_index <= BIT_WIDTH'(CODE_BITS - 1);
                            code <= FULL_SCALE << (CODE_BITS - 1);
                            vote_rows <= '0;
                            lo_votes <= '0;
                            hi_votes <= '0;
                            searching <= 1'b1;
                        end
                    end

                    SEARCH, ZERO: begin
                        vote_rows <= vote_rows + 1'b1;
                        lo_votes <= lo_total;
                        hi_votes <= hi_total;
                        if (last_row) begin
                            vote_rows <= '0;
                            lo_votes <= '0;
                            hi_votes <= '0;
                            if ((lo_wins && hi_wins) || (state == ZERO && lo_wins)) begin
                                state <= IDLE;
                                code <= '0;
                                done <= 1'b1;
                                error <= 1'b1;
                                searching <= 1'b0;
                            end else if (state == ZERO) begin
                                state <= IDLE;
                                done <= 1'b1;
                                searching <= 1'b0;
                            end else if (bit_index != '0) begin
                                bit_index <= bit_index - 1'b1;
                                code <= kept | next_bit;
                            end else if (kept == FULL_SCALE) begin
                                state <= IDLE;
                                code <= '0;
                                done <= 1'b1;
                                error <= 1'b1;
                                searching <= 1'b0;
                            end else if (kept == '0) begin
                                state <= ZERO;
                                code <= '0;
                            end else begin
                                state <= IDLE;
                                code <= margined;
                                done <= 1'b1;
                                searching <= 1'b0;
                            end
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

    // move comp_en after WCLK's fall, drop it at once on an abort
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            strobe_delay <= '0;
            comp_en <= 1'b0;
        end else begin
            strobe_delay <= {strobe_delay[ENABLE_DELAY-2:0], row_strobe};
            if (mode || start)
                comp_en <= 1'b0;
            else if (strobe_delay[ENABLE_DELAY-1])
                comp_en <= searching;
        end
    end

    // load the column mask serially
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            mask <= '0;
        else if (mask_shift)
            mask <= {mask[COLUMNS-2:0], mask_data};
    end

endmodule
