// ============================================================================
// tuslock_logic.sv    training logic of the receive lane
// ============================================================================
module tuslock_logic (
    // reference clock and register port
    input  logic        refclk,
    input  logic        rst_n,
    input  logic [2:0]  addr,
    input  logic [15:0] wdata,
    input  logic        write,
    output logic [15:0] rdata,

    // from the lane
    input  logic        wclk,
    input  logic [9:0]  word,
    input  logic        early,
    input  logic        late,
    input  logic [2:0]  div,
    input  logic        sack,

    // to the lane
    output logic [4:0]  code,
    output logic [1:0]  trim,
    output logic        wide,
    output logic        inj_en,
    output logic        rstb,
    output logic        strobe,

    // test pattern and status
    output logic [9:0]  pattern,
    output logic [2:0]  state,
    output logic        cal_timeout,
    output logic        lock_timeout,
    output logic        locked
);

    logic        ref_rst_n;
    logic        word_rst_n;

    logic [9:0]  word_q;
    logic        early_q;
    logic        late_q;
    logic [2:0]  div_q;
    logic        sack_q;

    logic        enable;
    logic        mode_override;
    logic        inj_en_value;
    logic        wide_value;
    logic        dac_override;
    logic        prbs_select;
    logic        error_clear;
    logic [4:0]  code_value;
    logic [1:0]  trim_value;

    logic [4:0]  run_code;
    logic [1:0]  run_trim;
    logic        run_inj_en;
    logic        run_wide;
    logic        restart;
    logic        track;
    logic [15:0] last_count;
    logic [1:0]  attempts;

    logic        restart_word;
    logic        track_word;
    logic        select_word;
    logic        clear_word;

    logic        count_send;
    logic [16:0] count_result;
    logic        count_busy;
    logic        count_valid;
    logic [16:0] count_data;

    logic        window_send;
    logic [17:0] window_result;
    logic        window_busy;
    logic        window_valid;
    logic [17:0] window_data;

    logic        balance_send;
    logic [10:0] balance_result;
    logic        balance_busy;
    logic        balance_valid;
    logic [10:0] balance_data;

    logic        drift_send;
    logic        drift_up;
    logic        drift_busy;
    logic        drift_valid;
    logic        drift_data;

    logic        prbs_synced_word;
    logic [15:0] errors_word;
    logic        errors_busy;
    logic        errors_valid;
    logic [16:0] errors_data;
    logic        prbs_synced;
    logic [15:0] errors;

    logic [6:0]  flagged;
    logic [9:0]  transitions;

    // ------------------------------------------------------------------------
    // resets
    // ------------------------------------------------------------------------
    reset_sync ref_reset  (.clk(refclk), .rst_n(rst_n), .rst_n_out(ref_rst_n));
    reset_sync word_reset (.clk(wclk),   .rst_n(rst_n), .rst_n_out(word_rst_n));

    // ------------------------------------------------------------------------
    // lane inputs, sampled on the rising edge of wclk
    // ------------------------------------------------------------------------
    always_ff @(posedge wclk or negedge word_rst_n)
        if (!word_rst_n) begin
            word_q  <= '0;
            early_q <= 1'b0;
            late_q  <= 1'b0;
            div_q   <= '0;
            sack_q  <= 1'b0;
        end else begin
            word_q  <= word;
            early_q <= early;
            late_q  <= late;
            div_q   <= div;
            sack_q  <= sack;
        end

    // ------------------------------------------------------------------------
    // refclk domain
    // ------------------------------------------------------------------------
    registers regs (
        .refclk(refclk), .rst_n(ref_rst_n),
        .addr(addr), .wdata(wdata), .write(write), .rdata(rdata),
        .enable(enable), .mode_override(mode_override), .inj_en_value(inj_en_value),
        .wide_value(wide_value), .dac_override(dac_override), .prbs_select(prbs_select),
        .error_clear(error_clear), .code_value(code_value), .trim_value(trim_value),
        .state(state), .cal_timeout(cal_timeout), .lock_timeout(lock_timeout),
        .locked(locked), .prbs_synced(prbs_synced), .attempts(attempts),
        .code(code), .trim(trim), .last_count(last_count), .flagged(flagged),
        .transitions(transitions), .errors(errors)
    );

    sequencer control (
        .refclk(refclk), .rst_n(ref_rst_n), .enable(enable),
        .count_valid(count_valid), .count_data(count_data),
        .window_valid(window_valid), .window_data(window_data),
        .balance_valid(balance_valid), .balance_data(balance_data),
        .drift_valid(drift_valid), .drift_up(drift_data),
        .code(run_code), .trim(run_trim), .inj_en(run_inj_en), .wide(run_wide),
        .rstb(rstb), .strobe(strobe), .restart(restart), .track(track),
        .state(state), .cal_timeout(cal_timeout), .lock_timeout(lock_timeout),
        .locked(locked), .last_count(last_count), .attempts(attempts)
    );

    prbs_gen generator (.clk(refclk), .rst_n(ref_rst_n), .select_31(prbs_select), .pattern(pattern));

    // overrides
    assign code   = dac_override  ? code_value   : run_code;
    assign trim   = dac_override  ? trim_value   : run_trim;
    assign inj_en = mode_override ? inj_en_value : run_inj_en;
    assign wide   = mode_override ? wide_value   : run_wide;

    // last window and error count for the status registers
    always_ff @(posedge refclk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            flagged     <= '0;
            transitions <= '0;
            prbs_synced <= 1'b0;
            errors      <= '0;
        end else begin
            if (window_valid) begin
                flagged     <= window_data[16:10];
                transitions <= window_data[9:0];
            end
            if (errors_valid) begin
                prbs_synced <= errors_data[16];
                errors      <= errors_data[15:0];
            end
        end

    // ------------------------------------------------------------------------
    // crossings
    // ------------------------------------------------------------------------
    bit_sync restart_sync (.clk(wclk), .rst_n(word_rst_n), .d(restart),     .q(restart_word));
    bit_sync track_sync   (.clk(wclk), .rst_n(word_rst_n), .d(track),       .q(track_word));
    bit_sync select_sync  (.clk(wclk), .rst_n(word_rst_n), .d(prbs_select), .q(select_word));
    bit_sync clear_sync   (.clk(wclk), .rst_n(word_rst_n), .d(error_clear), .q(clear_word));

    bus_sync #(.WIDTH(17)) count_cross (
        .src_clk(wclk), .src_rst_n(word_rst_n), .src_send(count_send),
        .src_data(count_result), .src_busy(count_busy),
        .dst_clk(refclk), .dst_rst_n(ref_rst_n), .dst_valid(count_valid), .dst_data(count_data)
    );

    bus_sync #(.WIDTH(18)) window_cross (
        .src_clk(wclk), .src_rst_n(word_rst_n), .src_send(window_send),
        .src_data(window_result), .src_busy(window_busy),
        .dst_clk(refclk), .dst_rst_n(ref_rst_n), .dst_valid(window_valid), .dst_data(window_data)
    );

    bus_sync #(.WIDTH(11)) balance_cross (
        .src_clk(wclk), .src_rst_n(word_rst_n), .src_send(balance_send),
        .src_data(balance_result), .src_busy(balance_busy),
        .dst_clk(refclk), .dst_rst_n(ref_rst_n), .dst_valid(balance_valid), .dst_data(balance_data)
    );

    bus_sync #(.WIDTH(1)) drift_cross (
        .src_clk(wclk), .src_rst_n(word_rst_n), .src_send(drift_send),
        .src_data(drift_up), .src_busy(drift_busy),
        .dst_clk(refclk), .dst_rst_n(ref_rst_n), .dst_valid(drift_valid), .dst_data(drift_data)
    );

    bus_sync #(.WIDTH(17)) errors_cross (
        .src_clk(wclk), .src_rst_n(word_rst_n), .src_send(!errors_busy),
        .src_data({prbs_synced_word, errors_word}), .src_busy(errors_busy),
        .dst_clk(refclk), .dst_rst_n(ref_rst_n), .dst_valid(errors_valid), .dst_data(errors_data)
    );

    // ------------------------------------------------------------------------
    // wclk domain
    // ------------------------------------------------------------------------
    ring_counter counter (
        .wclk(wclk), .rst_n(word_rst_n), .div(div_q), .sack(sack_q),
        .send(count_send), .result(count_result), .busy(count_busy)
    );

    word_monitor monitor (
        .wclk(wclk), .rst_n(word_rst_n), .word(word_q), .early(early_q), .late(late_q),
        .restart(restart_word), .track(track_word),
        .window_send(window_send), .window_result(window_result), .window_busy(window_busy),
        .balance_send(balance_send), .balance_result(balance_result), .balance_busy(balance_busy),
        .drift_send(drift_send), .drift_up(drift_up), .drift_busy(drift_busy)
    );

    prbs_check prbs_checker (
        .wclk(wclk), .rst_n(word_rst_n), .word(word_q), .select_31(select_word),
        .clear(clear_word), .synced(prbs_synced_word), .errors(errors_word)
    );

endmodule
