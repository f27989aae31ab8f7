// ============================================================================
// bus_sync.sv    request/acknowledge crossing of a data word
// ============================================================================
module bus_sync #(
    parameter int WIDTH = 16
) (
    // source side
    input  logic             src_clk,
    input  logic             src_rst_n,
    input  logic             src_send,
    input  logic [WIDTH-1:0] src_data,
    output logic             src_busy,

    // destination side
    input  logic             dst_clk,
    input  logic             dst_rst_n,
    output logic             dst_valid,
    output logic [WIDTH-1:0] dst_data
);

    logic             request;
    logic             acknowledge;
    logic             acknowledge_seen;
    logic             request_seen;
    logic             request_taken;
    logic [WIDTH-1:0] hold;

    // source: data held stable while the request is open
    always_ff @(posedge src_clk or negedge src_rst_n)
        if (!src_rst_n) begin
            request <= 1'b0;
            hold    <= '0;
        end else if (src_send && !src_busy) begin
            request <= ~request;
            hold    <= src_data;
        end

    bit_sync ack_sync (.clk(src_clk), .rst_n(src_rst_n), .d(acknowledge), .q(acknowledge_seen));
    assign src_busy = request != acknowledge_seen;

    // destination
    bit_sync req_sync (.clk(dst_clk), .rst_n(dst_rst_n), .d(request), .q(request_seen));

    always_ff @(posedge dst_clk or negedge dst_rst_n)
        if (!dst_rst_n) begin
            request_taken <= 1'b0;
            acknowledge   <= 1'b0;
            dst_valid     <= 1'b0;
            dst_data      <= '0;
        end else begin
            dst_valid <= 1'b0;
            if (request_seen != request_taken) begin
                request_taken <= request_seen;
                acknowledge   <= request_seen;
                dst_valid     <= 1'b1;
                dst_data      <= hold;
            end
        end

endmodule
