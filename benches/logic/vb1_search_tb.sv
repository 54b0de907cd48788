// V_b1 search testbench
`timescale 1ns / 1ps

module vb1_search_tb;
`include "array_model.svh"

    localparam int COLUMNS = 128;
    localparam int CODE_BITS = 7;
    localparam int VOTE_ROWS = 3;
    localparam int SETTLE_ROWS = 3;
    localparam int FULL_SCALE = (1 << CODE_BITS) - 1;
    localparam int MAX_ROWS = 20000;
    localparam int SAMPLE_ROWS = 16;

    // statistical run: seeds 1 to STAT_SEEDS, overridden with +seeds=N
    localparam int STAT_SEEDS = 200;

    localparam int CLOCK_NS = 100;

    // drive the flags 37 ns after they are due, off the clock grid, as the receivers answer asynchronously
    localparam int FLAGS_NS = FLAGS_VALID_NS + 37;

    // aborts land mid-row, away from the CB2 slot and WCLK
    localparam int ABORT_NS = 20030;

    logic clk = 1'b1;
    logic rst_n = 1'b1;
    logic row_strobe = 1'b0;
    logic lo = 1'b0;
    logic hi = 1'b0;
    logic start = 1'b0;
    logic mode = 1'b0;
    logic mask_shift = 1'b0;
    logic mask_data = 1'b0;
    logic [CODE_BITS-1:0] code;
    logic done, error, comp_en;
    logic [COLUMNS-1:0] mask;

    // a routed netlist carries the parameters it was built with
    vb1_search
`ifndef GATE_NETLIST
    #(
        .COLUMNS(COLUMNS), .CODE_BITS(CODE_BITS), .VOTE_ROWS(VOTE_ROWS),
        .MARGIN_CODES(MARGIN_CODES), .SETTLE_ROWS(SETTLE_ROWS)
    )
`endif
    dut (
        .clk(clk), .rst_n(rst_n), .row_strobe(row_strobe), .lo(lo), .hi(hi), .start(start), .mode(mode),
        .mask_shift(mask_shift), .mask_data(mask_data), .code(code), .done(done), .error(error),
        .comp_en(comp_en), .mask(mask)
    );

    always #(CLOCK_NS / 2) clk = ~clk;

    // count failures
    int failures = 0;
    string scenario = "reset";

    task automatic fail(input string message);
        failures++;
        if (failures <= 40)
            $display("FAIL [%s] at %0.1f us: %s", scenario, $realtime / 1000.0, message);
    endtask

    // drive the strobe between edges, one clock wide at 43.6 us
    always @(negedge clk)
        row_strobe <= (($time + CLOCK_NS / 2) % ROW_NS) == STROBE_NS;

    // array model
    real offset_mv [COLUMNS];
    bit stuck_lo [COLUMNS];
    bit stuck_hi [COLUMNS];
    real dark_mv = DARK_MV;
    int noise_uv = 0;
    int noise_seed = 1;
    bit lines_unknown = 1'b0;

    // scripted flags replace the model's LO while script_rows is above zero
    logic [63:0] script_lo;
    int script_rows = 0;
    int script_next = 0;

    task automatic clean_array(input real dark);
        for (int j = 0; j < COLUMNS; j++) begin
            offset_mv[j] = 0.0;
            stuck_lo[j] = 1'b0;
            stuck_hi[j] = 1'b0;
        end
        dark_mv = dark;
        noise_uv = 0;
        script_rows = 0;
    endtask

    task automatic seeded_array(input int seed);
        int offset_seed;
        offset_seed = seed;
        clean_array(DARK_MV);
        for (int j = 0; j < COLUMNS; j++)
            offset_mv[j] = $dist_normal(offset_seed, 0, $rtoi(OFFSET_SIGMA_MV * 1000.0)) / 1000.0;
        noise_seed = seed + 7919;
        noise_uv = $rtoi(NOISE_MV * 1000.0);
    endtask

    function automatic real level_mv(input int column, input int level_code);
        return dark_mv + offset_mv[column] - STEP_MV * level_code;
    endfunction

    // row log
    int row = 0;
    int log_code [MAX_ROWS];
    bit log_search [MAX_ROWS];
    bit log_lo [MAX_ROWS];
    bit log_hi [MAX_ROWS];
    bit log_done [MAX_ROWS];
    bit log_error [MAX_ROWS];
    int log_final [MAX_ROWS];
    bit wclk = 1'b0;
    bit reset_seen = 1'b0;

    // run one row of the array: code sampled in the CB2 slot, flags in the hold slot
    initial begin : rows
        int cb2_code;
        bit search, row_lo, row_hi;
        real level;
        forever begin
            #(CB2_START_NS);
            cb2_code = code;
            #(CB2_END_NS - CB2_START_NS);
            if (reset_seen && code !== cb2_code[CODE_BITS-1:0])
                fail($sformatf("code moved from %0d to %0d in the CB2 slot", cb2_code, code));

            #(WCLK_RISE_NS - CB2_END_NS);
            search = comp_en === 1'b1;
            wclk = 1'b1;
            row_lo = 1'b0;
            row_hi = 1'b0;
            for (int j = 0; j < COLUMNS; j++) begin
                level = level_mv(j, cb2_code);
                if (noise_uv > 0)
                    level += $dist_normal(noise_seed, 0, noise_uv) / 1000.0;
                if (mask[j] !== 1'b1) begin
                    row_lo |= stuck_lo[j] || level < VTH_LO_MV;
                    row_hi |= stuck_hi[j] || level > VTH_HI_MV;
                end
            end
            if (search && script_rows > 0) begin
                row_lo = script_lo[script_next];
                script_next++;
                script_rows--;
            end

            #(FLAGS_NS - WCLK_RISE_NS);
            if (search) begin
                lo = row_lo;
                hi = row_hi;
            end

            #(WCLK_FALL_NS - FLAGS_NS);
            wclk = 1'b0;
            lo = lines_unknown ? 1'bx : 1'b0;
            hi = lines_unknown ? 1'bx : 1'b0;

            #(ROW_NS - WCLK_FALL_NS - CLOCK_NS / 2);
            if (row < MAX_ROWS) begin
                log_code[row] = cb2_code;
                log_search[row] = search;
                log_lo[row] = search && row_lo;
                log_hi[row] = search && row_hi;
                log_done[row] = done === 1'b1;
                log_error[row] = error === 1'b1;
                log_final[row] = code;
            end

            #(CLOCK_NS / 2);
            row++;
        end
    end

    // check outputs for unknowns at every clock once reset has been asserted
    always @(negedge rst_n) begin
        reset_seen = 1'b1;
        #(CLOCK_NS / 5);
        if ({code, done, error, comp_en} !== '0 || mask !== '0)
            fail("outputs not cleared within a fifth of a clock by the reset");
    end
    always @(negedge clk)
        if (reset_seen && (^{code, done, error, comp_en, mask}) === 1'bx)
            fail($sformatf("unknown output: code %b done %b error %b comp_en %b mask %0d", code, done, error, comp_en, $isunknown(mask)));

    // code changes only at a strobe, or to 0 on FIR+IIR mode
    always @(posedge clk) begin : code_changes
        logic [CODE_BITS-1:0] previous;
        logic strobe_edge, mode_edge;
        previous = code;
        strobe_edge = row_strobe;
        mode_edge = mode;
        #(CLOCK_NS / 2 - 1);
        if (rst_n && code !== previous && !strobe_edge && !(mode_edge && code === '0))
            fail($sformatf("code moved from %0d to %0d between strobes", previous, code));
    end

    // comp_en never moves while WCLK is high, so no cut pulse reaches the array
    always @(comp_en)
        if (wclk && rst_n)
            fail("comp_en moved while WCLK was high");

    // steps of the sequence
    task automatic wait_rows(input int count);
        repeat (count) @(posedge wclk);
    endtask

    task automatic to_row_time(input int offset_ns);
        int wait_ns;
        wait_ns = (offset_ns - ($time % ROW_NS) + ROW_NS) % ROW_NS;
        if (wait_ns == 0)
            wait_ns = ROW_NS;
        #(wait_ns);
    endtask

    task automatic pulse_start();
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
    endtask

    task automatic apply_reset();
        to_row_time(ABORT_NS);
        rst_n = 1'b0;
        #(2 * CLOCK_NS + 13);
        rst_n = 1'b1;
    endtask

    task automatic load_mask(input logic [COLUMNS-1:0] bits);
        for (int k = COLUMNS - 1; k >= 0; k--) begin
            @(negedge clk);
            mask_shift = 1'b1;
            mask_data = bits[k];
        end
        @(negedge clk);
        mask_shift = 1'b0;
        mask_data = 1'b0;
        @(negedge clk);
        if (mask !== bits)
            fail($sformatf("mask %h after a serial load of %h", mask, bits));
    endtask

    // wait for done at a row end, then check the search from its first row against a reference
    int result_found, final_found, rows_found;
    bit error_found;

    task automatic check_search(input int first_row, input int expected_final, input bit expected_error);
        int r, trial, kept, lo_votes, hi_votes, bit_index, result, final_code, limit;
        bit lo_wins, hi_wins, failed_search;
        limit = first_row + (CODE_BITS + 2) * VOTE_ROWS + 2;

        while (row <= limit && !(row > first_row && log_done[row - 1]))
            @(posedge wclk);
        if (!log_done[row - 1]) begin
            fail($sformatf("no done within %0d rows of row %0d", limit - first_row, first_row));
            return;
        end

        // replay the recorded flags through the search rule
        if (first_row > 0 && log_search[first_row - 1])
            fail($sformatf("row %0d before the search was already a search row", first_row - 1));
        r = first_row;
        trial = 1 << (CODE_BITS - 1);
        failed_search = 1'b0;
        result = 0;
        for (bit_index = CODE_BITS - 1; bit_index >= -1; bit_index--) begin
            lo_votes = 0;
            hi_votes = 0;
            for (int v = 0; v < VOTE_ROWS; v++) begin
                if (!log_search[r] || log_code[r] != trial)
                    fail($sformatf("row %0d: search %0d at code %0d, expected a vote at code %0d",
                                   r, log_search[r], log_code[r], trial));
                lo_votes += log_lo[r];
                hi_votes += log_hi[r];
                r++;
            end
            lo_wins = 2 * lo_votes > VOTE_ROWS;
            hi_wins = 2 * hi_votes > VOTE_ROWS;
            if (lo_wins && hi_wins) begin
                failed_search = 1'b1;
                break;
            end
            if (bit_index < 0) begin
                failed_search = lo_wins;
                break;
            end
            kept = lo_wins ? trial & ~(1 << bit_index) : trial;
            if (bit_index > 0) begin
                trial = kept | (1 << (bit_index - 1));
            end else begin
                result = kept;
                if (result == FULL_SCALE)
                    failed_search = 1'b1;
                if (result != 0)
                    break;
                trial = 0;
            end
        end
        final_code = failed_search ? 0 : (result > MARGIN_CODES ? result - MARGIN_CODES : 0);

        // let the row after the search end too
        wait (row > r);

        if (log_search[r])
            fail($sformatf("row %0d after the search is still a search row", r));
        if (!log_done[r - 1] || log_error[r - 1] != failed_search || log_final[r - 1] != final_code)
            fail($sformatf("search ended with done %0d, error %0d, code %0d; the rule gives error %0d, code %0d",
                           log_done[r - 1], log_error[r - 1], log_final[r - 1], failed_search, final_code));
        if (log_code[r] != final_code)
            fail($sformatf("row %0d ran at code %0d after the search", r, log_code[r]));
        if (expected_final >= 0 && (final_code != expected_final || failed_search != expected_error))
            fail($sformatf("search gave code %0d, error %0d; expected code %0d, error %0d",
                           final_code, failed_search, expected_final, expected_error));

        result_found = result;
        final_found = final_code;
        error_found = failed_search;
        rows_found = r - first_row;
    endtask

    // start a search with a pulse mid-row; it runs from the next row
    task automatic restart(output int first_row);
        to_row_time(ABORT_NS);
        pulse_start();
        if (comp_en !== 1'b0 || done !== 1'b0 || error !== 1'b0)
            fail("start left comp_en, done or error set");
        first_row = row + 1;
    endtask

    // statistics of the search against the ideal code
    function automatic real erfc_approx(input real x);
        real t, y;
        t = 1.0 / (1.0 + 0.3275911 * (x < 0 ? -x : x));
        y = t * (0.254829592 + t * (-0.284496736 + t * (1.421413741 + t * (-1.453152027 + t * 1.061405429))))
            * $exp(-x * x);
        return x >= 0 ? y : 2.0 - y;
    endfunction

    // share of rows in which the lowest unmasked output lies below VTH_LO at a code
    function automatic real lo_share(input int level_code);
        real above;
        above = 1.0;
        for (int j = 0; j < COLUMNS; j++)
            if (mask[j] !== 1'b1)
                above *= 1.0 - 0.5 * erfc_approx((level_mv(j, level_code) - VTH_LO_MV) / (NOISE_MV * 1.4142135624));
        return 1.0 - above;
    endfunction

    // ideal code: the last code whose lowest output stays above VTH_LO in at least half the rows, less the margin
    function automatic int ideal_code();
        int last_above;
        last_above = -1;
        for (int c = 0; c <= FULL_SCALE; c++)
            if (lo_share(c) < 0.5)
                last_above = c;
        return last_above > MARGIN_CODES ? last_above - MARGIN_CODES : 0;
    endfunction

    // lowest single output over SAMPLE_ROWS rows at a code, drawn apart from the row stream
    function automatic real lowest_output(input int level_code, input int seed);
        real lowest, level;
        int draw_seed;
        draw_seed = seed + 104729;
        lowest = 1.0e9;
        for (int k = 0; k < SAMPLE_ROWS; k++)
            for (int j = 0; j < COLUMNS; j++) begin
                level = level_mv(j, level_code) + $dist_normal(draw_seed, 0, noise_uv) / 1000.0;
                if (level < lowest)
                    lowest = level;
            end
        return lowest;
    endfunction

    // scenarios
    int first, clean_final, clean_result, crossing, seeds, ideal, near, errors, longest;
    real lowest, margin_sum, worst_margin;
    logic [COLUMNS-1:0] pattern;

    initial begin
        if (!$value$plusargs("seeds=%d", seeds))
            seeds = STAT_SEEDS;
        clean_array(DARK_MV);

        // reset with the flag lines unknown through the settle rows
        scenario = "reset";
        lines_unknown = 1'b1;
        lo = 1'bx;
        hi = 1'bx;
        #(ABORT_NS);
        rst_n = 1'b0;
        #(CLOCK_NS * 2 + 13);
        rst_n = 1'b1;
        wait (row == SETTLE_ROWS);
        for (int r = 0; r < SETTLE_ROWS; r++)
            if (log_search[r] || log_code[r] != 0 || log_done[r])
                fail($sformatf("settle row %0d: search %0d, code %0d, done %0d", r, log_search[r], log_code[r],
                               log_done[r]));
        crossing = $rtoi($ceil((DARK_MV - VTH_LO_MV) / STEP_MV));
        clean_result = crossing - 1;
        clean_final = clean_result > MARGIN_CODES ? clean_result - MARGIN_CODES : 0;
        $display("reset: first search row %0d; clean array crosses VTH_LO at code %0d, expected code %0d",
                 SETTLE_ROWS, crossing, clean_final);
        check_search(SETTLE_ROWS, clean_final, 1'b0);
        if (result_found != clean_result)
            fail($sformatf("clean search result %0d, expected %0d", result_found, clean_result));
        lines_unknown = 1'b0;

        // votes: one to three LO rows in each position, against the majority rule
        scenario = "votes";
        script_lo = {43'b0, 21'b111_000_101_100_011_110_001};
        script_next = 0;
        script_rows = CODE_BITS * VOTE_ROWS;
        restart(first);
        check_search(first, 64 + 8 + 2 - MARGIN_CODES, 1'b0);
        $display("votes: code %0d from the scripted flags", final_found);

        // a column stuck at LO, unmasked and then masked
        scenario = "stuck column";
        clean_array(DARK_MV);
        stuck_lo[37] = 1'b1;
        restart(first);
        check_search(first, 0, 1'b1);
        if (rows_found != (CODE_BITS + 1) * VOTE_ROWS)
            fail($sformatf("stuck column: %0d search rows, expected %0d", rows_found, (CODE_BITS + 1) * VOTE_ROWS));
        pattern = '0;
        pattern[37] = 1'b1;
        load_mask(pattern);
        restart(first);
        check_search(first, clean_final, 1'b0);
        $display("stuck column: error unmasked, code %0d masked", final_found);

        // a column stuck at HI, as a hot pixel is: LO and HI win one vote once LO appears
        scenario = "hot column";
        clean_array(DARK_MV);
        stuck_hi[100] = 1'b1;
        load_mask('0);
        restart(first);
        check_search(first, 0, 1'b1);
        if (rows_found != 2 * VOTE_ROWS)
            fail($sformatf("hot column: %0d search rows, expected %0d", rows_found, 2 * VOTE_ROWS));
        pattern = '0;
        pattern[100] = 1'b1;
        load_mask(pattern);
        restart(first);
        check_search(first, clean_final, 1'b0);
        $display("hot column: error unmasked, code %0d masked", final_found);

        // mask order: the last bit shifted in lands in mask[0]
        scenario = "mask order";
        pattern = {{(COLUMNS / 4){4'b0011}}};
        pattern[COLUMNS-1] = 1'b1;
        load_mask(pattern);
        load_mask('0);

        // errors: no LO at full scale, LO at code 0, LO and HI in one vote
        scenario = "no LO at full scale";
        clean_array(VTH_LO_MV + STEP_MV * FULL_SCALE + 20.0);
        restart(first);
        check_search(first, 0, 1'b1);
        if (result_found != FULL_SCALE)
            fail($sformatf("result %0d without LO, expected %0d", result_found, FULL_SCALE));

        scenario = "LO at code 0";
        clean_array(VTH_LO_MV - 20.0);
        restart(first);
        check_search(first, 0, 1'b1);

        scenario = "LO and HI";
        clean_array(DARK_MV);
        offset_mv[5] = VTH_HI_MV - DARK_MV + STEP_MV * 40;
        offset_mv[90] = VTH_LO_MV - DARK_MV + STEP_MV * 10;
        restart(first);
        check_search(first, 0, 1'b1);
        if (rows_found != 2 * VOTE_ROWS)
            fail($sformatf("LO and HI: %0d search rows, expected %0d", rows_found, 2 * VOTE_ROWS));
        $display("errors: all three flagged, code 0");

        // FIR+IIR mode mid-search: code 0 at once, no search until FIR again
        scenario = "mode";
        clean_array(DARK_MV);
        restart(first);
        wait_rows(8);
        to_row_time(ABORT_NS);
        @(negedge clk);
        mode = 1'b1;
        @(negedge clk);
        if (code !== '0 || comp_en !== 1'b0 || done !== 1'b0 || error !== 1'b0)
            fail($sformatf("FIR+IIR: code %0d, comp_en %0d, done %0d a clock later", code, comp_en, done));
        first = row;
        wait (row == first + 6);
        for (int r = first; r < row; r++)
            if (log_search[r] || (r > first && log_code[r] != 0) || log_done[r])
                fail($sformatf("FIR+IIR row %0d: search %0d, code %0d, done %0d", r, log_search[r], log_code[r],
                               log_done[r]));
        to_row_time(ABORT_NS);
        @(negedge clk);
        mode = 1'b0;
        first = row + 1;
        check_search(first, clean_final, 1'b0);
        $display("mode: FIR+IIR held code 0, FIR searched again to code %0d", final_found);

        // reset mid-search: the settle count starts again
        scenario = "reset mid-search";
        restart(first);
        wait_rows(10);
        apply_reset();
        first = row + SETTLE_ROWS;
        check_search(first, clean_final, 1'b0);

        // start mid-search, and a start inside the settle count
        scenario = "start mid-search";
        restart(first);
        wait_rows(7);
        restart(first);
        check_search(first, clean_final, 1'b0);

        scenario = "start while settling";
        apply_reset();
        first = row + SETTLE_ROWS;
        wait_rows(1);
        to_row_time(ABORT_NS);
        pulse_start();
        check_search(first, clean_final, 1'b0);
        $display("aborts: reset, start and mode each searched again to code %0d", final_found);

        // statistical run over fixed seeds
        scenario = "seeds";
        clean_array(DARK_MV);
        $display("offset-free array: ideal code %0d", ideal_code());
        near = 0;
        errors = 0;
        longest = 0;
        margin_sum = 0.0;
        worst_margin = 1.0e9;
        for (int seed = 1; seed <= seeds; seed++) begin
            seeded_array(seed);
            restart(first);
            check_search(first, -1, 1'b0);
            ideal = ideal_code();
            lowest = lowest_output(final_found, seed) - VTH_LO_MV;
            near += (final_found - ideal <= 2 && ideal - final_found <= 2) ? 1 : 0;
            errors += error_found;
            longest = rows_found > longest ? rows_found : longest;
            margin_sum += lowest;
            if (lowest < worst_margin)
                worst_margin = lowest;
            $display("seed %0d: code %0d, ideal %0d, error %0d, rows %0d, lowest output %0.1f mV over VTH_LO",
                     seed, final_found, ideal, error_found, rows_found, lowest);
        end

        $display("seeds = %0d", seeds);
        $display("within_two_codes = %0.4f", real'(near) / seeds);
        $display("search_errors = %0d", errors);
        $display("search_rows = %0d", longest);
        $display("lowest_margin_mv = %0.2f", worst_margin);
        $display("lowest_margin_mean_mv = %0.2f", margin_sum / seeds);
        $display("margin_codes = %0d", MARGIN_CODES);
        $display("failures = %0d", failures);
        $finish;
    end

    // stop a hung run
    initial begin
        #1;
        #((longint'(seeds) * 40 + 1000) * ROW_NS);
        $display("timeout at row %0d", row);
        $fatal(1, "testbench timed out");
    end

endmodule
