// Second-order CDR filter
module cdr_filter (
    input  logic               clk,
    input  logic               reset_n,
    input  logic               enable,
    input  logic               clear_frequency,
    input  logic               restart,
    input  logic [31:0]        calls,
    input  logic               predicted,
    input  logic [3:0]         kp_shift,
    input  logic [3:0]         ki_shift,
    input  logic               load,
    input  logic [7:0]         load_code,
    output logic [7:0]         code,
    output logic signed [19:0] frequency,
    output logic               locked,
    output logic               no_signal
);

    localparam int FRACTION = 16;
    localparam logic [3:0] PATH_OFF = 4'd15;
    // Once locked, the loop on the typical link kept every window sum within 52 of its 2048.
    // While it still slips cycles in pull-in, two windows in a row can fall within 256.
    localparam int LOCK_LIMIT = 96;
    localparam logic [1:0] QUIET_BEFORE_LOCK = 2'd3;
    // Noise balances the calls as well as a locked loop does, so a quiet window must also
    // carry the pattern in most of its words. A window with fewer than 8 is silent.
    localparam logic [6:0] LOCK_WORDS = 7'd48;
    localparam logic [6:0] SIGNAL_WORDS = 7'd8;

    logic signed [7:0]  balance;
    logic [23:0]        phase;
    logic signed [24:0] proportional;
    logic signed [24:0] integral;
    logic signed [24:0] frequency_sum;
    logic signed [19:0] frequency_next;

    logic [5:0]         window_count;
    logic signed [12:0] window_sum;
    logic signed [12:0] window_total;
    logic [6:0]         window_words;
    logic [6:0]         words_total;
    logic [1:0]         quiet_windows;
    logic               quiet;

    // Count the calls, up +1 and down -1
    function automatic logic signed [7:0] call_balance(input logic [31:0] word);
        logic [7:0] ups;
        ups = '0;
        for (int i = 0; i < 32; i++) ups = ups + {7'd0, word[i]};
        return $signed(ups <<< 1) - 8'sd32;
    endfunction

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) balance <= '0;
        else          balance <= call_balance(calls);
    end

    // Scale by the power-of-two gains; a shift of 15 turns a path off.
    // Every operand stays signed, because one unsigned operand would make >>> a logical shift.
    assign proportional = (kp_shift == PATH_OFF) ? 25'sd0
                                                 : ((25'(balance) <<< FRACTION) >>> kp_shift);
    assign integral = (ki_shift == PATH_OFF) ? 25'sd0
                                             : ((25'(balance) <<< FRACTION) >>> ki_shift);

    // Saturate the frequency register at +-8 codes a cycle
    assign frequency_sum = 25'(frequency) + integral;
    assign frequency_next = (frequency_sum > 25'sd524287)  ? 20'sd524287
                          : (frequency_sum < -25'sd524288) ? -20'sd524288
                          : frequency_sum[19:0];

    // Step the phase accumulator, which wraps modulo 256 codes
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            phase     <= '0;
            frequency <= '0;
        end else begin
            if (load)
                phase <= {load_code, 16'd0};
            else if (enable)
                phase <= phase + proportional[23:0] + 24'(frequency);

            if (clear_frequency)
                frequency <= '0;
            else if (enable)
                frequency <= frequency_next;
        end
    end

    assign code = phase[23:16];

    // Detect lock: four windows of 64 cycles in a row whose call balance stays small and
    // whose words carry the pattern
    assign window_total = window_sum + 13'(balance);
    assign words_total = window_words + {6'd0, predicted};
    assign quiet = (window_total <= LOCK_LIMIT) && (window_total >= -LOCK_LIMIT)
                   && (words_total >= LOCK_WORDS);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            window_count  <= '0;
            window_sum    <= '0;
            window_words  <= '0;
            quiet_windows <= '0;
            locked        <= 1'b0;
            no_signal     <= 1'b0;
        end else if (!enable || restart) begin
            window_count  <= '0;
            window_sum    <= '0;
            window_words  <= '0;
            quiet_windows <= '0;
            locked        <= 1'b0;
            // Hold the verdict of the last window through FAIL until the next start
            if (restart)
                no_signal <= 1'b0;
        end else begin
            window_count <= window_count + 6'd1;
            if (window_count == 6'd63) begin
                window_sum   <= '0;
                window_words <= '0;
                if (!quiet)
                    quiet_windows <= '0;
                else if (quiet_windows != QUIET_BEFORE_LOCK)
                    quiet_windows <= quiet_windows + 2'd1;
                locked    <= quiet && (quiet_windows == QUIET_BEFORE_LOCK);
                no_signal <= words_total < SIGNAL_WORDS;
            end else begin
                window_sum   <= window_total;
                window_words <= words_total;
            end
        end
    end

endmodule
