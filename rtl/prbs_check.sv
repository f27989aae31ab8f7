// ============================================================================
// prbs_check.sv    self-seeding PRBS7 or PRBS31 word checker
// ============================================================================
module prbs_check #(
    parameter int SEED_WORDS = 4,
    parameter int LOSS_ERRORS = 4
) (
    input  logic        wclk,
    input  logic        rst_n,
    input  logic [9:0]  word,
    input  logic        select_31,    // synchronised level
    input  logic        clear,        // synchronised toggle
    output logic        synced,
    output logic [15:0] errors
);

    import prbs_pkg::*;

    logic [30:0] history;
    logic [9:0]  expected;
    logic [9:0]  difference;
    logic [3:0]  wrong;
    logic        counting;
    logic [4:0]  low_sum;
    logic [15:0] errors_sum;
    logic        errors_high;
    logic [2:0]  good_words;
    logic        clear_seen;
    logic        select_seen;

    // The reference runs from its own history once seeded, so a planted bit
    // error is counted once and not again when it leaves the taps.
    assign expected   = prbs_next(history, select_31);
    assign difference = expected ^ word;
    assign counting   = synced && select_31 == select_seen;

    // errors of a word, counted three words later
    ones_count error_count (.clk(wclk), .rst_n(rst_n), .bits(counting ? difference : '0), .count(wrong));

    // The count saturates only from 0xfff0 up, where a word's errors can
    // reach the top, so the carry out of the full sum is never needed.
    assign low_sum     = 5'(errors[3:0]) + 5'(wrong);
    assign errors_sum  = {errors[15:4] + 12'(low_sum[4]), low_sum[3:0]};
    assign errors_high = &errors[15:4];

    always_ff @(posedge wclk or negedge rst_n)
        if (!rst_n) begin
            history     <= '0;
            good_words  <= '0;
            synced      <= 1'b0;
            errors      <= '0;
            clear_seen  <= 1'b0;
            select_seen <= 1'b0;
        end else begin
            clear_seen  <= clear;
            select_seen <= select_31;

            // seeding from the received bits
            if (!counting) begin
                history <= prbs_shift(history, word);
                synced  <= 1'b0;
                if (difference == '0 && history != '0 && select_31 == select_seen) begin
                    if (good_words == 3'(SEED_WORDS - 1))
                        synced <= 1'b1;
                    else
                        good_words <= good_words + 3'd1;
                end else begin
                    good_words <= '0;
                end

            // free run and error count
            end else begin
                history <= prbs_shift(history, expected);
                if (wrong >= 4'(LOSS_ERRORS)) begin
                    synced     <= 1'b0;
                    good_words <= '0;
                end
            end

            // error count, saturating
            if (clear != clear_seen)
                errors <= '0;
            else if (errors_high && low_sum[4])
                errors <= 16'hffff;
            else
                errors <= errors_sum;
        end

endmodule
