// ============================================================================
// reset_sync.sv    asynchronous assert, synchronous release
// ============================================================================
module reset_sync (
    input  logic clk,
    input  logic rst_n,
    output logic rst_n_out
);

    logic stage;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            stage     <= 1'b0;
            rst_n_out <= 1'b0;
        end else begin
            stage     <= 1'b1;
            rst_n_out <= stage;
        end

endmodule
