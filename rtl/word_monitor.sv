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
    logic [3:0]  word_transitions;
    logic [11:0] drift_words;
    logic signed [11:0] drift_sum;
    logic signed [11:0] drift_next;

    // transitions within the word and from the previous one
    always_comb begin
        logic previous;
        word_transitions = '0;
        previous = last_bit;
        for (int i = 0; i < 10; i++) begin
            word_transitions = word_transitions + 4'(word[i] ^ previous);
            previous = word[i];
        end
    end

    // 64-word windows
    always_ff @(posedge wclk or negedge rst_n)
        if (!rst_n) begin
            window_words  <= '0;
            flagged       <= '0;
            transitions   <= '0;
            last_bit      <= 1'b0;
            restart_seen  <= 1'b0;
            window_send   <= 1'b0;
            window_result <= '0;
        end else begin
            last_bit    <= word[9];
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
                window_result <= {restart_seen, flagged + 7'(early | late), transitions + 10'(word_transitions)};
            end else begin
                window_words <= window_words + 6'd1;
                flagged      <= flagged + 7'(early | late);
                transitions  <= transitions + 10'(word_transitions);
            end
        end

    // drift sum, early counts up and late down
    assign drift_next = drift_sum + 12'(early) - 12'(late);

    // A step is taken as soon as the sum reaches the limit, so a lane that
    // enters TRACK with its calibration residual steps trim within the first
    // 64-word window instead of losing lock before the block ends.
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
            end else if ((drift_next >= DRIFT_LIMIT || drift_next <= -DRIFT_LIMIT) && !drift_busy) begin
                drift_words <= '0;
                drift_sum   <= '0;
                drift_send  <= 1'b1;
                drift_up    <= drift_next < 0;
            end else if (drift_words == 12'(DRIFT_WORDS - 1)) begin
                drift_words <= '0;
                drift_sum   <= '0;
            end else begin
                drift_words <= drift_words + 12'd1;
                drift_sum   <= drift_next;
            end
        end

endmodule
