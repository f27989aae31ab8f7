// ============================================================================
// word_monitor.sv    flagged words, transitions and drift sum
// ============================================================================
module word_monitor #(
    parameter int WINDOW_WORDS = 64,
    parameter int DRIFT_WORDS  = 4096,
    parameter int DRIFT_LIMIT  = 2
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
    logic [2:0]  early_line;
    logic [2:0]  late_line;
    logic        early_q;
    logic        late_q;
    logic [11:0] drift_words;
    logic signed [4:0]  drift_sum;
    logic        drift_full;

    // transitions within the word and from the previous one
    assign changes = word ^ {word[8:0], last_bit};

    ones_count transition_count (.clk(wclk), .rst_n(rst_n), .bits(changes), .count(word_transitions));

    // flags delayed to meet the transition count of the same word
    always_ff @(posedge wclk or negedge rst_n)
        if (!rst_n) begin
            last_bit   <= 1'b0;
            early_line <= '0;
            late_line  <= '0;
        end else begin
            last_bit   <= word[9];
            early_line <= {early_line[1:0], early};
            late_line  <= {late_line[1:0], late};
        end

    assign early_q = early_line[2];
    assign late_q  = late_line[2];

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
                window_result <= {restart_seen, flagged + 7'(early_q | late_q), transitions + 10'(word_transitions)};
            end else begin
                window_words <= window_words + 6'd1;
                flagged      <= flagged + 7'(early_q | late_q);
                transitions  <= transitions + 10'(word_transitions);
            end
        end

    // drift sum, early counts up and late down
    assign drift_full = drift_sum >= DRIFT_LIMIT || drift_sum <= -DRIFT_LIMIT;

    // A step is taken as soon as the sum reaches the limit, so a lane that
    // enters TRACK with its calibration residual steps trim within the first
    // 64-word window instead of losing lock before the block ends. The limit
    // is judged on the registered sum, one word late, so the word in hand
    // starts the next block.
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
            end else if (drift_full && !drift_busy) begin
                drift_words <= '0;
                drift_sum   <= 5'(early_q) - 5'(late_q);
                drift_send  <= 1'b1;
                drift_up    <= drift_sum < 0;
            end else if (drift_words == 12'(DRIFT_WORDS - 1)) begin
                drift_words <= '0;
                drift_sum   <= 5'(early_q) - 5'(late_q);
            end else begin
                drift_words <= drift_words + 12'd1;
                if (early_q && !late_q && drift_sum != 5'sd15)
                    drift_sum <= drift_sum + 5'sd1;
                else if (late_q && !early_q && drift_sum != -5'sd15)
                    drift_sum <= drift_sum - 5'sd1;
            end
        end

endmodule
