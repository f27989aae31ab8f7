// ============================================================================
// word_monitor.sv    flagged words, transitions and drift sum
// ============================================================================
module word_monitor #(
    parameter int WINDOW_WORDS  = 64,
    parameter int BALANCE_WORDS = 16,
    parameter int DRIFT_WORDS   = 4096,
    parameter int DRIFT_LIMIT   = 2
) (
    input  logic        wclk,
    input  logic        rst_n,
    input  logic [9:0]  word,
    input  logic        early,
    input  logic        late,
    input  logic        restart,      // toggle, already synchronised
    input  logic        track,        // level, already synchronised

    // window result: {restart tag, flagged words, transitions}
    output logic        window_send,
    output logic [17:0] window_result,
    input  logic        window_busy,

    // balance block result: {restart tag, early words, late words}
    output logic        balance_send,
    output logic [10:0] balance_result,
    input  logic        balance_busy,

    // drift step: 1 = trim up, 0 = trim down
    output logic        drift_send,
    output logic        drift_up,
    input  logic        drift_busy
);

    logic [5:0]  window_words;
    logic [6:0]  flagged;
    logic [9:0]  transitions;
    logic        last_bit;
    logic        restart_seen;
    logic [9:0]  changes;
    logic [3:0]  word_transitions;
    logic [2:0]  flag_line;
    logic [3:0]  balance_words;
    logic [4:0]  early_words;
    logic [4:0]  late_words;
    logic [11:0] drift_words;
    logic signed [4:0]  drift_sum;
    logic        step_up;
    logic        step_down;
    logic        reach_up;
    logic        reach_down;

    // transitions within the word and from the previous one
    assign changes = word ^ {word[8:0], last_bit};

    ones_count transition_count (.clk(wclk), .rst_n(rst_n), .bits(changes), .count(word_transitions));

    // flags delayed to meet the transition count of the same word
    always_ff @(posedge wclk or negedge rst_n)
        if (!rst_n) begin
            last_bit  <= 1'b0;
            flag_line <= '0;
        end else begin
            last_bit  <= word[9];
            flag_line <= {flag_line[1:0], early | late};
        end

    // 64-word windows
    always_ff @(posedge wclk or negedge rst_n)
        if (!rst_n) begin
            window_words  <= '0;
            flagged       <= '0;
            transitions   <= '0;
            restart_seen  <= 1'b0;
            window_send   <= 1'b0;
            window_result <= '0;
        end else begin
            window_send <= 1'b0;
            if (restart != restart_seen) begin
                restart_seen <= restart;
                window_words <= '0;
                flagged      <= '0;
                transitions  <= '0;
            end else if (window_words == 6'(WINDOW_WORDS - 1)) begin
                window_words  <= '0;
                flagged       <= '0;
                transitions   <= '0;
                window_send   <= !window_busy;
                window_result <= {restart_seen, flagged + 7'(flag_line[2]), transitions + 10'(word_transitions)};
            end else begin
                window_words <= window_words + 6'd1;
                flagged      <= flagged + 7'(flag_line[2]);
                transitions  <= transitions + 10'(word_transitions);
            end
        end

    // 16-word balance blocks, restarted with the windows
    always_ff @(posedge wclk or negedge rst_n)
        if (!rst_n) begin
            balance_words  <= '0;
            early_words    <= '0;
            late_words     <= '0;
            balance_send   <= 1'b0;
            balance_result <= '0;
        end else begin
            balance_send <= 1'b0;
            if (restart != restart_seen) begin
                balance_words <= '0;
                early_words   <= '0;
                late_words    <= '0;
            end else if (balance_words == 4'(BALANCE_WORDS - 1)) begin
                balance_words  <= '0;
                early_words    <= '0;
                late_words     <= '0;
                balance_send   <= !balance_busy;
                balance_result <= {restart_seen, early_words + 5'(early), late_words + 5'(late)};
            end else begin
                balance_words <= balance_words + 4'd1;
                early_words   <= early_words + 5'(early);
                late_words    <= late_words + 5'(late);
            end
        end

    // drift sum, early counts up and late down
    assign step_up    = early && !late;
    assign step_down  = late && !early;
    assign reach_up   = drift_sum >= DRIFT_LIMIT + 1 || (drift_sum >= DRIFT_LIMIT && !step_down)
                        || (drift_sum >= DRIFT_LIMIT - 1 && step_up);
    assign reach_down = drift_sum <= -DRIFT_LIMIT - 1 || (drift_sum <= -DRIFT_LIMIT && !step_up)
                        || (drift_sum <= 1 - DRIFT_LIMIT && step_down);

    // A step is taken as soon as the sum reaches the limit, so a lane that
    // enters TRACK with its calibration residual steps trim within the first
    // 64-word window instead of losing lock before the block ends. The limit
    // is compared with the registered sum less one step, so no add lies
    // ahead of the compare. The sum holds at +-15 while a step is crossing.
    always_ff @(posedge wclk or negedge rst_n)
        if (!rst_n) begin
            drift_words <= '0;
            drift_sum   <= '0;
            drift_send  <= 1'b0;
            drift_up    <= 1'b0;
        end else begin
            drift_send <= 1'b0;
            if (!track || restart != restart_seen) begin
                drift_words <= '0;
                drift_sum   <= '0;
            end else if ((reach_up || reach_down) && !drift_busy) begin
                drift_words <= '0;
                drift_sum   <= '0;
                drift_send  <= 1'b1;
                drift_up    <= reach_down;
            end else if (drift_words == 12'(DRIFT_WORDS - 1)) begin
                drift_words <= '0;
                drift_sum   <= '0;
            end else begin
                drift_words <= drift_words + 12'd1;
                if (step_up && drift_sum != 5'sd15)
                    drift_sum <= drift_sum + 5'sd1;
                else if (step_down && drift_sum != -5'sd15)
                    drift_sum <= drift_sum - 5'sd1;
            end
        end

endmodule
