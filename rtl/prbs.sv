// PRBS generator and checker
module prbs (
    input  logic         clk,
    input  logic         reset_n,
    input  logic         enable,
    input  logic         clear,
    input  logic         select31,
    input  logic         loopback,
    input  logic [127:0] data_word,
    output logic [127:0] pattern,
    output logic         locked,
    output logic         long_run,
    output logic         predicted,
    output logic [31:0]  errors,
    output logic [31:0]  bits
);

    localparam logic [2:0] LOCK_WORDS = 3'd4;
    localparam logic [7:0] UNLOCK_ERRORS = 8'd16;
    localparam logic [7:0] FEW_ERRORS = 8'd16;
    localparam logic [7:0] FEW_TRANSITIONS = 8'd16;

    logic [30:0]  pattern_history;
    logic [127:0] checked;
    logic [30:0]  history;
    logic [7:0]   errors31;
    logic [7:0]   errors7;
    logic [7:0]   word_errors;
    logic [7:0]   other_errors;
    logic [7:0]   transitions;
    logic [2:0]   clean_words;
    logic         clean;
    logic [7:0]   counted_errors;

    // The word-wide steps are functions of whole vectors, so that a simulator evaluates
    // each once a cycle rather than once for every bit that changes.

    // Extend 31 earlier bits by 128 more: x^7 + x^6 + 1 or x^31 + x^28 + 1, oldest first.
    // A block of 6 (or 28) new bits depends only on bits before the block.
    function automatic logic [127:0] continued(input logic [30:0] earlier, input logic long);
        logic [186:0] bits;
        bits = {156'd0, earlier};
        if (long) begin
            for (int i = 31; i < 159; i += 28)
                bits[i +: 28] = bits[i - 31 +: 28] ^ bits[i - 28 +: 28];
        end else begin
            for (int i = 31; i < 159; i += 6)
                bits[i +: 6] = bits[i - 7 +: 6] ^ bits[i - 6 +: 6];
        end
        return bits[158:31];
    endfunction

    // Compare every bit with its prediction from the bits received before it
    function automatic logic [127:0] mispredicted(input logic [158:0] bits, input logic long);
        return bits[158:31] ^ (long ? (bits[127:0] ^ bits[130:3]) : (bits[151:24] ^ bits[152:25]));
    endfunction

    // Find a run longer than the pattern allows: 7 ones and 6 zeros, or 31 and 30.
    // Shift j of the word is the bit j - 31 UI before each bit.
    function automatic logic too_long(input logic [158:0] bits, input logic long);
        logic [127:0] all_ones;
        logic [127:0] any_one;
        all_ones = '1;
        any_one = '0;
        for (int j = 0; j < 32; j++) begin
            if (j >= (long ? 0 : 24)) all_ones = all_ones & bits[j +: 128];
            if (j >= (long ? 1 : 25)) any_one = any_one | bits[j +: 128];
        end
        return (|all_ones) || !(&any_one);
    endfunction

    // Count ones in 2-, 4- and 8-bit fields, then add the sixteen bytes
    function automatic logic [7:0] ones(input logic [127:0] word);
        logic [127:0] pairs, nibbles, bytes;
        logic [7:0]   count;
        pairs = (word & {64{2'b01}}) + ((word >> 1) & {64{2'b01}});
        nibbles = (pairs & {32{4'b0011}}) + ((pairs >> 2) & {32{4'b0011}});
        bytes = (nibbles & {16{8'h0f}}) + ((nibbles >> 4) & {16{8'h0f}});
        count = '0;
        for (int i = 0; i < 16; i++) count = count + bytes[8 * i +: 8];
        return count;
    endfunction

    // Generate 128 bits a cycle
    assign pattern = continued(pattern_history, select31);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) pattern_history <= '1;
        else          pattern_history <= pattern[127:97];
    end

    // Check the received word, or the generated one in loopback.
    // The word is registered first, because widen changes data_word half a 125 MHz cycle
    // before this clock's edge.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            checked <= '0;
            history <= '0;
        end else begin
            checked <= loopback ? pattern : data_word;
            history <= checked[127:97];
        end
    end

    // Count the mispredictions under both recurrences, and select after the counts
    assign errors31 = ones(mispredicted({checked, history}, 1'b1));
    assign errors7 = ones(mispredicted({checked, history}, 1'b0));

    // Count each word in a cycle of its own.
    // Lock, the counters and the judgement below act on the registered counts and run
    // check one cycle later, because a 128-bit count and the 32-bit sum behind it take
    // longer than one 125 MHz cycle at the slow corner.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            word_errors  <= '0;
            other_errors <= '0;
            transitions  <= '0;
            long_run     <= 1'b0;
        end else begin
            word_errors  <= select31 ? errors31 : errors7;
            other_errors <= select31 ? errors7 : errors31;
            transitions  <= ones(checked ^ {checked[126:0], history[30]});
            long_run     <= too_long({checked, history}, select31);
        end
    end

    // Judge whether the word carries PRBS7 or PRBS31, whichever the checker is set for.
    // A word follows a pattern when at most 16 of its predictions fail, or at most 16 hold
    // (the pattern inverted). It must also hold 16 transitions, because a stuck line, or a
    // dead one whose samplers read mostly one level, follows both recurrences. Random bits
    // pass with a chance of about 1e-18 a word.
    assign predicted = (transitions >= FEW_TRANSITIONS)
                       && (follows(word_errors) || follows(other_errors));

    function automatic logic follows(input logic [7:0] count);
        return (count <= FEW_ERRORS) || (count >= 8'd128 - FEW_ERRORS);
    endfunction

    // Lock after four clean words; lose it on a long run or a burst of errors
    assign clean = !long_run && (word_errors == 8'd0);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            clean_words <= '0;
            locked      <= 1'b0;
        end else if (!enable) begin
            clean_words <= '0;
            locked      <= 1'b0;
        end else if (long_run || word_errors > UNLOCK_ERRORS) begin
            clean_words <= '0;
            locked      <= 1'b0;
        end else if (!locked) begin
            clean_words <= clean ? clean_words + 3'd1 : 3'd0;
            locked      <= clean && (clean_words == LOCK_WORDS - 3'd1);
        end
    end

    // Count every bit of a word that is out of lock or holds a long run as an error
    assign counted_errors = (locked && !long_run) ? word_errors : 8'd128;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            errors <= '0;
            bits   <= '0;
        end else if (clear) begin
            errors <= '0;
            bits   <= '0;
        end else if (enable) begin
            if (errors <= 32'hffff_ffff - 32'd128) errors <= errors + {24'd0, counted_errors};
            else                                    errors <= '1;
            if (bits <= 32'hffff_ffff - 32'd128) bits <= bits + 32'd128;
            else                                  bits <= '1;
        end
    end

endmodule
