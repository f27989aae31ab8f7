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
    logic [2:0]  index_q;
    logic        sack_q;
    logic        sack_edge;
    logic [16:0] cycles;
    logic [16:0] cycles_end;
    logic [2:0]  index_end;
    logic        sack_end;
    logic        ended;
    logic [16:0] total;
    logic        sack_total;
    logic        summed;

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
    // that the sum at the next edge needs one short add. The edge and index
    // are registered first, which delays both ends of a window alike, and
    // the sum is split over further word clocks because a window ends only
    // every 2 us.
    always_ff @(posedge wclk or negedge rst_n)
        if (!rst_n) begin
            index_q    <= '0;
            sack_q     <= 1'b0;
            sack_edge  <= 1'b0;
            cycles     <= '0;
            cycles_end <= '0;
            index_end  <= '0;
            sack_end   <= 1'b0;
            ended      <= 1'b0;
            total      <= '0;
            sack_total <= 1'b0;
            summed     <= 1'b0;
            send       <= 1'b0;
            result     <= '0;
        end else begin
            // sack edge and index
            index_q   <= index;
            sack_q    <= sack;
            sack_edge <= sack != sack_q;

            // word count, saturating
            ended <= 1'b0;
            if (sack_edge) begin
                cycles     <= 17'd5 - 17'(index_q);
                cycles_end <= cycles;
                index_end  <= index_q;
                sack_end   <= sack_q;
                ended      <= 1'b1;
            end else if (!cycles[16])
                cycles <= cycles + 17'd5;

            // index added
            summed     <= ended;
            total      <= cycles_end + 17'(index_end);
            sack_total <= sack_end;

            // saturated result
            send <= summed && !busy;
            if (summed)
                result <= {sack_total, total[16] ? 16'hffff : total[15:0]};
        end

endmodule
