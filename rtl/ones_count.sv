// ============================================================================
// ones_count.sv    pipelined count of ones in a word
// ============================================================================
module ones_count (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [9:0] bits,
    output logic [3:0] count
);

    logic [9:0] bits_q;
    logic [2:0] low;
    logic [2:0] high;

    // A ten-bit count in one cycle takes 5 ns at the slow corner, so the
    // word is registered and counted in halves over three cycles.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            bits_q <= '0;
            low    <= '0;
            high   <= '0;
            count  <= '0;
        end else begin
            bits_q <= bits;
            low    <= 3'(bits_q[0]) + 3'(bits_q[1]) + 3'(bits_q[2]) + 3'(bits_q[3]) + 3'(bits_q[4]);
            high   <= 3'(bits_q[5]) + 3'(bits_q[6]) + 3'(bits_q[7]) + 3'(bits_q[8]) + 3'(bits_q[9]);
            count  <= 4'(low) + 4'(high);
        end

endmodule
