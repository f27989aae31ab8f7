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
    logic [30:0] source;
    logic [9:0]  bits;
    logic        select_seen;
    logic        taps_zero;

    // A change of select can leave the PRBS7 taps all zero, so the history
    // is reseeded then, and whenever the taps in use read zero.
    assign taps_zero = select_31 ? history == '0 : history[6:0] == '0;
    assign source    = (select_31 != select_seen || taps_zero) ? '1 : history;
    assign bits      = prbs_next(source, select_31);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            history     <= '1;
            pattern     <= '0;
            select_seen <= 1'b0;
        end else begin
            history     <= prbs_shift(source, bits);
            pattern     <= bits;
            select_seen <= select_31;
        end

endmodule
