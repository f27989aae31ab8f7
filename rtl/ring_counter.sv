// ============================================================================
// ring_counter.sv    ring-cycle count between strobe acknowledges
// ============================================================================
module ring_counter (
    input  logic        wclk,
    input  logic        rst_n,
    input  logic [2:0]  div,
    input  logic        sack,

    output logic        send,
    output logic [16:0] result,
    input  logic        busy
);

    logic [15:0] words;
    logic [15:0] start_words;
    logic [2:0]  start_index;
    logic        sack_seen;
    logic [2:0]  index;
    logic [18:0] cycles;

    // Johnson state to ring-cycle index. The lane presents div on the ring
    // edge at which wclk falls, which is the edge into 000, so index 0 is the
    // first ring cycle of a word. The invalid states read as 0.
    always_comb
        case (div)
            3'b000:  index = 3'd0;
            3'b001:  index = 3'd1;
            3'b011:  index = 3'd2;
            3'b111:  index = 3'd3;
            3'b110:  index = 3'd4;
            default: index = 3'd0;
        endcase

    assign cycles = 19'(words - start_words) * 19'd5 + 19'(index) - 19'(start_index);

    // word clocks and sack edges
    always_ff @(posedge wclk or negedge rst_n)
        if (!rst_n) begin
            words       <= '0;
            start_words <= '0;
            start_index <= '0;
            sack_seen   <= 1'b0;
            send        <= 1'b0;
            result      <= '0;
        end else begin
            words <= words + 16'd1;
            send  <= 1'b0;
            if (sack != sack_seen) begin
                sack_seen   <= sack;
                start_words <= words;
                start_index <= index;
                send        <= !busy;
                result      <= {sack, (cycles[18:16] != 3'b0) ? 16'hffff : cycles[15:0]};
            end
        end

endmodule
