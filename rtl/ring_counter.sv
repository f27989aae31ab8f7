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

    logic [2:0]  index;
    logic        sack_seen;
    logic [16:0] cycles;
    logic [16:0] total;
    logic        sack_total;
    logic        ended;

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

    // Ring cycles since the last sack edge, less the index at that edge, so
    // that the count at the next edge needs one short add. The count is
    // saturated and sent a word later, since a window ends only every 2 us.
    always_ff @(posedge wclk or negedge rst_n)
        if (!rst_n) begin
            sack_seen  <= 1'b0;
            cycles     <= '0;
            total      <= '0;
            sack_total <= 1'b0;
            ended      <= 1'b0;
            send       <= 1'b0;
            result     <= '0;
        end else begin
            // word count, saturating
            ended <= 1'b0;
            if (sack != sack_seen) begin
                sack_seen  <= sack;
                cycles     <= 17'd5 - 17'(index);
                total      <= cycles + 17'(index);
                sack_total <= sack;
                ended      <= 1'b1;
            end else if (!cycles[16])
                cycles <= cycles + 17'd5;

            // saturated result
            send <= ended && !busy;
            if (ended)
                result <= {sack_total, total[16] ? 16'hffff : total[15:0]};
        end

endmodule
