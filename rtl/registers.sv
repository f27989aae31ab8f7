// ============================================================================
// registers.sv    control and status registers on refclk
// ============================================================================
module registers (
    input  logic        refclk,
    input  logic        rst_n,
    input  logic [2:0]  addr,
    input  logic [15:0] wdata,
    input  logic        write,
    output logic [15:0] rdata,

    // control
    output logic        enable,
    output logic        mode_override,
    output logic        inj_en_value,
    output logic        wide_value,
    output logic        dac_override,
    output logic        prbs_select,
    output logic        error_clear,      // toggle
    output logic [4:0]  code_value,
    output logic [1:0]  trim_value,

    // status
    input  logic [2:0]  state,
    input  logic        cal_timeout,
    input  logic        lock_timeout,
    input  logic        locked,
    input  logic        prbs_synced,
    input  logic [1:0]  attempts,
    input  logic [4:0]  code,
    input  logic [1:0]  trim,
    input  logic [15:0] last_count,
    input  logic [6:0]  flagged,
    input  logic [9:0]  transitions,
    input  logic [15:0] errors
);

    localparam logic [2:0] A_CONTROL     = 3'd0;
    localparam logic [2:0] A_DAC         = 3'd1;
    localparam logic [2:0] A_STATUS      = 3'd2;
    localparam logic [2:0] A_CODE        = 3'd3;
    localparam logic [2:0] A_COUNT       = 3'd4;
    localparam logic [2:0] A_FLAGGED     = 3'd5;
    localparam logic [2:0] A_TRANSITIONS = 3'd6;
    localparam logic [2:0] A_ERRORS      = 3'd7;

    // writes
    always_ff @(posedge refclk or negedge rst_n)
        if (!rst_n) begin
            enable        <= 1'b1;
            mode_override <= 1'b0;
            inj_en_value  <= 1'b0;
            wide_value    <= 1'b0;
            dac_override  <= 1'b0;
            prbs_select   <= 1'b0;
            error_clear   <= 1'b0;
            code_value    <= 5'd16;
            trim_value    <= '0;
        end else if (write) begin
            case (addr)
            A_CONTROL: begin
                enable        <= wdata[0];
                mode_override <= wdata[1];
                inj_en_value  <= wdata[2];
                wide_value    <= wdata[3];
                dac_override  <= wdata[4];
                prbs_select   <= wdata[5];
                if (wdata[6])
                    error_clear <= ~error_clear;
            end
            A_DAC: begin
                code_value <= wdata[4:0];
                trim_value <= wdata[6:5];
            end
            default: ;
            endcase
        end

    // reads, one cycle after the address
    always_ff @(posedge refclk or negedge rst_n)
        if (!rst_n)
            rdata <= '0;
        else
            case (addr)
            A_CONTROL:     rdata <= {10'b0, prbs_select, dac_override, wide_value, inj_en_value,
                                     mode_override, enable};
            A_DAC:         rdata <= {9'b0, trim_value, code_value};
            A_STATUS:      rdata <= {7'b0, attempts, prbs_synced, locked, lock_timeout,
                                     cal_timeout, state};
            A_CODE:        rdata <= {9'b0, trim, code};
            A_COUNT:       rdata <= last_count;
            A_FLAGGED:     rdata <= {9'b0, flagged};
            A_TRANSITIONS: rdata <= {6'b0, transitions};
            default:       rdata <= errors;
            endcase

endmodule
