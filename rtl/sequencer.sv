// ============================================================================
// sequencer.sv    training states, code search and lock judgement
// ============================================================================
module sequencer #(
    parameter int BIAS_CYCLES     = 64,
    parameter int SETTLE_CYCLES   = 8,
    parameter int WINDOW_CYCLES   = 256,
    parameter int COUNT_WAIT      = 64,
    parameter int COUNT_TARGET    = 1280,
    parameter int COUNT_TOLERANCE = 12,
    parameter int PULLIN_CYCLES   = 16,
    parameter int TRIM_MIDDLE     = 1,
    parameter int BALANCE_MARGIN  = 0,
    parameter int BALANCE_STEPS   = 6,
    parameter int ACQ_WINDOWS     = 8,
    parameter int ACQ_ATTEMPTS    = 4,
    parameter int WATCHDOG_CYCLES = 256,
    parameter int LOCK_FLAGS      = 4,
    parameter int LOSS_FLAGS      = 16,
    parameter int MIN_TRANSITIONS = 128,
    parameter int HOLD_WINDOWS    = 64,
    parameter int SETTLE_LONG     = 32
) (
    input  logic        refclk,
    input  logic        rst_n,
    input  logic        enable,

    // count results: {sack level, ring cycles}
    input  logic        count_valid,
    input  logic [16:0] count_data,

    // window results: {restart tag, flagged words, transitions}
    input  logic        window_valid,
    input  logic [17:0] window_data,

    // balance results: {restart tag, early words, late words}
    input  logic        balance_valid,
    input  logic [10:0] balance_data,

    // drift steps
    input  logic        drift_valid,
    input  logic        drift_up,

    // lane controls
    output logic [4:0]  code,
    output logic [1:0]  trim,
    output logic        inj_en,
    output logic        wide,
    output logic        rstb,
    output logic        strobe,

    // word-clock domain controls
    output logic        restart,
    output logic        track,

    // status
    output logic [2:0]  state,
    output logic        cal_timeout,
    output logic        lock_timeout,
    output logic        locked,
    output logic [15:0] last_count,
    output logic [1:0]  attempts
);

    localparam logic [2:0] S_RESET = 3'd0;
    localparam logic [2:0] S_CAL   = 3'd1;
    localparam logic [2:0] S_ACQ   = 3'd2;
    localparam logic [2:0] S_TRACK = 3'd3;
    localparam logic [2:0] S_FAIL  = 3'd4;

    localparam logic [2:0] P_SETTLE = 3'd0;
    localparam logic [2:0] P_OPEN   = 3'd1;
    localparam logic [2:0] P_CLOSE  = 3'd2;
    localparam logic [2:0] P_FINISH = 3'd3;
    localparam logic [2:0] P_PULLIN = 3'd4;
    localparam logic [2:0] P_WAIT   = 3'd5;
    localparam logic [2:0] P_JUDGE  = 3'd6;
    localparam logic [2:0] P_TRIM   = 3'd7;

    logic [2:0]  step;
    logic [8:0]  timer;
    logic [2:0]  bit_index;
    logic        sixth;
    logic [4:0]  search_code;
    logic [4:0]  best_code;
    logic [15:0] best_error;
    logic [3:0]  windows;
    logic [2:0]  balance_steps;
    logic        balance_down;
    logic [6:0]  held;

    logic [15:0] count;
    logic [15:0] count_error;
    logic [6:0]  flagged;
    logic [9:0]  transitions;
    logic        window_ours;
    logic        window_locks;
    logic        window_loses;
    logic [4:0]  early_words;
    logic [4:0]  late_words;
    logic        balance_ours;
    logic        wants_down;
    logic        wants_up;
    logic        balance_done;
    logic        step_request;
    logic        step_down;
    logic [8:0]  settle_last;
    logic        watchdog;
    logic        window_failed;
    logic        track_lost;
    logic        acquisition_failed;

    // count and window decode
    assign count       = count_data[15:0];
    assign flagged      = window_data[16:10];
    assign transitions  = window_data[9:0];
    assign window_ours  = window_valid && window_data[17] == restart;
    assign window_locks = flagged < 7'(LOCK_FLAGS) && transitions >= 10'(MIN_TRANSITIONS);
    assign window_loses = flagged >= 7'(LOSS_FLAGS) || transitions < 10'(MIN_TRANSITIONS);

    // balance decode: more early words than late means the clock is ahead
    assign early_words  = balance_data[9:5];
    assign late_words   = balance_data[4:0];
    assign balance_ours = balance_valid && balance_data[10] == restart;
    assign wants_down   = early_words > late_words + 5'(BALANCE_MARGIN);
    assign wants_up     = late_words > early_words + 5'(BALANCE_MARGIN);
    assign balance_done = !(wants_down || wants_up)
                          || balance_steps == 3'(BALANCE_STEPS)
                          || (balance_steps != 3'd0 && wants_down != balance_down);

    // The DAC's window error after a step of 4 or 8 codes is up to 10 counts
    // at 64 ns and under 3 at 256 ns on the drawn block, so those trials wait
    // longer; the first trial does not step and the 2- and 1-code steps read
    // within 4.5 counts at 64 ns.
    assign settle_last = (!sixth && (bit_index == 3'd3 || bit_index == 3'd2))
                         ? 9'(SETTLE_LONG - 1) : 9'(SETTLE_CYCLES - 1);

    // A missing balance or window result counts as a failed window in ACQ and
    // as loss of lock in TRACK, so a stopped word clock can never hold either.
    assign watchdog      = timer == 9'(WATCHDOG_CYCLES - 1);
    assign window_failed = state == S_ACQ
                           && ((step == P_TRIM && !balance_ours && watchdog)
                               || (step == P_WAIT && !(window_ours && window_locks)
                                   && (window_ours || watchdog)));
    assign track_lost    = state == S_TRACK && ((window_ours && window_loses) || watchdog);

    // An attempt ends after eight failed windows in ACQ, or when TRACK loses a
    // lock that has not yet held for a drift block.
    assign acquisition_failed = (window_failed && windows == 4'(ACQ_WINDOWS - 1))
                                || (track_lost && held != 7'(HOLD_WINDOWS));

    // trim steps of ACQ's balance and TRACK's drift loop
    assign step_request = (state == S_ACQ && step == P_TRIM && balance_ours && !balance_done)
                          || (state == S_TRACK && drift_valid);
    assign step_down    = state == S_ACQ ? wants_down : !drift_up;

    // track enters a synchroniser, so it comes from a flop
    always_ff @(posedge refclk or negedge rst_n)
        if (!rst_n)
            track <= 1'b0;
        else
            track <= state == S_TRACK;

    always_ff @(posedge refclk or negedge rst_n)
        if (!rst_n) begin
            state        <= S_RESET;
            step         <= P_SETTLE;
            timer        <= '0;
            bit_index    <= 3'd4;
            sixth        <= 1'b0;
            search_code  <= '0;
            best_code    <= '0;
            best_error   <= '1;
            count_error  <= '0;
            windows      <= '0;
            balance_steps <= '0;
            balance_down <= 1'b0;
            held         <= '0;
            code         <= 5'd16;
            trim         <= 2'(TRIM_MIDDLE);
            inj_en       <= 1'b0;
            wide         <= 1'b0;
            rstb         <= 1'b0;
            strobe       <= 1'b0;
            restart      <= 1'b0;
            cal_timeout  <= 1'b0;
            lock_timeout <= 1'b0;
            locked       <= 1'b0;
            last_count   <= '0;
            attempts     <= '0;
        end else if (!enable) begin
            state  <= S_RESET;
            timer  <= '0;
            rstb   <= 1'b0;
            strobe <= 1'b0;
            inj_en <= 1'b0;
            wide   <= 1'b0;
            locked <= 1'b0;
        end else begin
            timer <= timer + 9'd1;

            case (state)

            // ----------------------------------------------------------------
            // the DAC settles at code 16 with the ring held; the bias's own
            // start-up after power-up is not covered here, but by rst_n held
            // low (datasheet, section 7)
            // ----------------------------------------------------------------
            S_RESET: begin
                rstb   <= 1'b0;
                strobe <= 1'b0;
                code   <= 5'd16;
                trim   <= 2'(TRIM_MIDDLE);
                if (timer == 9'(BIAS_CYCLES - 1)) begin
                    state        <= S_CAL;
                    step         <= P_SETTLE;
                    timer        <= '0;
                    bit_index    <= 3'd4;
                    sixth        <= 1'b0;
                    search_code  <= '0;
                    best_error   <= '1;
                    cal_timeout  <= 1'b0;
                    lock_timeout <= 1'b0;
                    attempts     <= '0;
                    rstb         <= 1'b1;
                end
            end

            // ----------------------------------------------------------------
            // binary search, one count window a bit
            // ----------------------------------------------------------------
            S_CAL: begin
                case (step)
                P_SETTLE: begin
                    code <= sixth ? 5'd0 : search_code | (5'd1 << bit_index);
                    if (timer == settle_last) begin
                        strobe <= ~strobe;
                        step   <= P_OPEN;
                        timer  <= '0;
                    end
                end

                P_OPEN:
                    if (timer == 9'(WINDOW_CYCLES - 1)) begin
                        strobe <= ~strobe;
                        step   <= P_CLOSE;
                        timer  <= '0;
                    end

                P_CLOSE:
                    if (count_valid && count_data[16] == strobe) begin
                        last_count  <= count;
                        count_error <= (count > 16'(COUNT_TARGET)) ? count - 16'(COUNT_TARGET)
                                                                    : 16'(COUNT_TARGET) - count;
                        step        <= P_JUDGE;
                    end else if (timer == 9'(COUNT_WAIT - 1)) begin
                        state       <= S_FAIL;
                        cal_timeout <= 1'b1;
                    end

                // the count is judged a cycle after it arrives, from registers
                P_JUDGE: begin
                    if (count_error < best_error) begin
                        best_error <= count_error;
                        best_code  <= code;
                    end
                    if (!sixth && last_count <= 16'(COUNT_TARGET))
                        search_code <= code;
                    if (sixth || bit_index == 3'd0)
                        step <= P_FINISH;
                    else begin
                        bit_index <= bit_index - 3'd1;
                        step      <= P_SETTLE;
                    end
                    timer <= '0;
                end

                default:
                    if (search_code == 5'd0 && !sixth) begin
                        sixth <= 1'b1;
                        step  <= P_SETTLE;
                        timer <= '0;
                    end else if ((best_code == 5'd0 || best_code == 5'd31)
                                 && best_error > 16'(COUNT_TOLERANCE)) begin
                        state       <= S_FAIL;
                        code        <= best_code;
                        cal_timeout <= 1'b1;
                    end else begin
                        state   <= S_ACQ;
                        step    <= P_PULLIN;
                        code    <= best_code;
                        timer   <= '0;
                        windows <= '0;
                        inj_en  <= 1'b1;
                        wide    <= 1'b1;
                    end
                endcase
            end

            // ----------------------------------------------------------------
            // pull-in in wide injection, balance trim and lock rule in narrow
            // ----------------------------------------------------------------
            S_ACQ: begin
                inj_en <= 1'b1;
                case (step)
                P_PULLIN: begin
                    wide <= 1'b1;
                    if (timer == 9'(PULLIN_CYCLES - 1)) begin
                        wide          <= 1'b0;
                        restart       <= ~restart;
                        step          <= P_TRIM;
                        timer         <= '0;
                        balance_steps <= '0;
                    end
                end

                // one trim step a block until the balance is met, its sign
                // turns or the steps are spent; every step restarts the block
                P_TRIM: begin
                    wide <= 1'b0;
                    if (balance_ours) begin
                        restart <= ~restart;
                        timer   <= '0;
                        if (balance_done)
                            step <= P_WAIT;
                        else begin
                            balance_steps <= balance_steps + 3'd1;
                            balance_down  <= wants_down;
                        end
                    end
                end

                default: begin
                    wide <= 1'b0;
                    if (window_ours && window_locks) begin
                        state   <= S_TRACK;
                        restart <= ~restart;
                        timer   <= '0;
                        held    <= '0;
                        locked  <= 1'b1;
                    end
                end
                endcase

                // a failed window, or no result in time, starts another balance
                // round, and every eighth begins the attempt again in wide
                if (window_failed) begin
                    timer         <= '0;
                    windows       <= windows + 4'd1;
                    restart       <= ~restart;
                    step          <= P_TRIM;
                    balance_steps <= '0;
                    if (windows == 4'(ACQ_WINDOWS - 1)) begin
                        windows <= '0;
                        step    <= P_PULLIN;
                    end
                end
            end

            // ----------------------------------------------------------------
            // narrow injection, drift loop, lock kept window by window
            // ----------------------------------------------------------------
            S_TRACK: begin
                inj_en <= 1'b1;
                wide   <= 1'b0;
                // A lock that drops before it has held a drift block counts
                // as a failed acquisition, so lock and loss can never cycle.
                if (track_lost) begin
                    state   <= S_ACQ;
                    step    <= P_PULLIN;
                    timer   <= '0;
                    windows <= '0;
                    locked  <= 1'b0;
                    wide    <= 1'b1;
                end else if (window_ours) begin
                    locked <= window_locks;
                    timer  <= '0;
                    if (held != 7'(HOLD_WINDOWS)) begin
                        held <= held + 7'd1;
                        if (held == 7'(HOLD_WINDOWS - 1))
                            attempts <= '0;
                    end
                end
            end

            // ----------------------------------------------------------------
            // held until reset or enable drops
            // ----------------------------------------------------------------
            default: begin
                state  <= S_FAIL;
                inj_en <= 1'b0;
                wide   <= 1'b0;
                locked <= 1'b0;
            end

            endcase

            // failed acquisitions, the fourth ends in FAIL
            if (acquisition_failed) begin
                if (attempts == 2'(ACQ_ATTEMPTS - 1)) begin
                    state        <= S_FAIL;
                    lock_timeout <= 1'b1;
                end else
                    attempts <= attempts + 2'd1;
            end

            // trim steps, wrapping into the code, dropped at either end
            if (step_request) begin
                if (step_down && !(code == 5'd0 && trim == 2'd0)) begin
                    trim <= trim - 2'd1;
                    if (trim == 2'd0)
                        code <= code - 5'd1;
                end else if (!step_down && !(code == 5'd31 && trim == 2'd3)) begin
                    trim <= trim + 2'd1;
                    if (trim == 2'd3)
                        code <= code + 5'd1;
                end
            end
        end

endmodule
