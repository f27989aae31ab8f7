// ============================================================================
// prbs_gen.sv    PRBS7 or PRBS31 word generator
// ============================================================================
module prbs_gen (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       select_31,
    output logic [9:0] pattern
);

    import prbs_pkg::*;

    logic [30:0] history;
    logic [9:0]  bits;

    assign bits = prbs_next(history, select_31);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            history <= '1;
            pattern <= '0;
        end else begin
            history <= prbs_shift(history, bits);
            pattern <= bits;
        end

endmodule
