// ============================================================================
// prbs_pkg.sv    word-parallel PRBS7 and PRBS31 step
// ============================================================================
package prbs_pkg;

    // History holds the last 31 bits, bit 0 the newest. The word comes out
    // with bit 0 first in time, as the deserialiser delivers it.
    function automatic logic [9:0] prbs_next(input logic [30:0] history, input logic select_31);
        logic [40:0] line;
        logic [9:0]  bits;
        line = {10'b0, history};
        for (int i = 0; i < 10; i++) begin
            if (select_31)
                bits[i] = line[30] ^ line[27];
            else
                bits[i] = line[6] ^ line[5];
            line = {line[39:0], bits[i]};
        end
        return bits;
    endfunction

    // Shift a word into the history, bit 0 of the word first.
    function automatic logic [30:0] prbs_shift(input logic [30:0] history, input logic [9:0] bits);
        logic [30:0] next;
        next = history;
        for (int i = 0; i < 10; i++)
            next = {next[29:0], bits[i]};
        return next;
    endfunction

endpackage
