// Sampler offset calibration
module offset_cal (
    input  logic            clk,
    input  logic            reset_n,
    input  logic            enable,
    input  logic [127:0]    data_word,
    output logic            active,
    output logic [3:0][4:0] trial,
    output logic            done,
    output logic [3:0][4:0] result,
    output logic [3:0]      range_flags,
    output logic            refused
);

    typedef enum logic [2:0] {
        IDLE, LOW_END, HIGH_END, SEARCH, VERIFY, FINISHED
    } step_t;

    localparam logic [3:0] SETTLE_CYCLES = 4'd4;
    localparam logic [3:0] LAST_CYCLE = 4'd11;
    localparam logic [8:0] ONE_SIDED_ZEROS = 9'd16;
    localparam logic [8:0] ONE_SIDED_ONES = 9'd240;
    localparam logic [8:0] HALF = 9'd128;

    step_t           step;
    logic [3:0]      cycle;
    logic [2:0]      bit_index;
    logic [3:0][4:0] code;
    logic [3:0][4:0] probe;
    logic [3:0][8:0] ones;
    logic [3:0][8:0] total;
    logic [3:0][4:0] kept;
    logic [3:0]      low_zeros, low_ones;

    // Count each sampler's ones in the word (sampler k holds bits 4m + k) by adding
    // neighbouring fields of widening size
    function automatic logic [5:0] sampler_ones(input logic [127:0] word, input int sampler);
        logic [127:0] sum;
        sum = (word >> sampler) & {32{4'b0001}};
        sum = (sum & {16{8'h0f}}) + ((sum >> 4) & {16{8'h0f}});
        sum = (sum & {8{16'h00ff}}) + ((sum >> 8) & {8{16'h00ff}});
        sum = (sum & {4{32'h0000_ffff}}) + ((sum >> 16) & {4{32'h0000_ffff}});
        sum = (sum & {2{64'h0000_0000_ffff_ffff}}) + ((sum >> 32) & {2{64'h0000_0000_ffff_ffff}});
        return 6'(sum[63:0] + sum[127:64]);
    endfunction

    // Turn the offset-binary search codes into two's complement
    for (genvar k = 0; k < 4; k++) begin : samplers
        assign total[k] = ones[k] + {3'd0, sampler_ones(data_word, k)};
        assign trial[k] = {~probe[k][4], probe[k][3:0]};
        assign result[k] = {~code[k][4], code[k][3:0]};

        // Keep the trial bit unless the sampler mostly reads ones
        assign kept[k] = (total[k] > HALF) ? code[k] : probe[k];
    end

    assign active = (step != IDLE) && (step != FINISHED);
    assign done = (step == FINISHED);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            step        <= IDLE;
            cycle       <= '0;
            bit_index   <= '0;
            code        <= '0;
            probe       <= '0;
            ones        <= '0;
            low_zeros   <= '0;
            low_ones    <= '0;
            range_flags <= '0;
            refused     <= 1'b0;
        end else if (!enable) begin
            step  <= IDLE;
            cycle <= '0;
        end else begin
            // Settle for four cycles, then sum 256 samples over eight
            if (step != IDLE && step != FINISHED) begin
                cycle <= (cycle == LAST_CYCLE) ? 4'd0 : cycle + 4'd1;
                for (int k = 0; k < 4; k++)
                    ones[k] <= (cycle < SETTLE_CYCLES) ? 9'd0 : total[k];
            end

            case (step)
                IDLE: begin
                    step        <= LOW_END;
                    cycle       <= '0;
                    probe       <= '0;
                    range_flags <= '0;
                    refused     <= 1'b0;
                end

                // Read both end codes before searching
                LOW_END: if (cycle == LAST_CYCLE) begin
                    for (int k = 0; k < 4; k++) begin
                        low_zeros[k] <= total[k] <= ONE_SIDED_ZEROS;
                        low_ones[k]  <= total[k] >= ONE_SIDED_ONES;
                        probe[k]     <= 5'd31;
                    end
                    step <= HIGH_END;
                end

                // Search only when every sampler reads zeros at -16 and ones at +15.
                // A pass clears the refusal of an earlier, disturbed check.
                HIGH_END: if (cycle == LAST_CYCLE) begin
                    if (&(low_zeros & high_ones(total))) begin
                        step      <= SEARCH;
                        refused   <= 1'b0;
                        bit_index <= 3'd4;
                        code      <= '0;
                        for (int k = 0; k < 4; k++) probe[k] <= 5'b10000;
                    end else begin
                        step    <= LOW_END;
                        refused <= 1'b1;
                        for (int k = 0; k < 4; k++) probe[k] <= 5'd0;
                    end
                    range_flags <= (low_ones & high_ones(total)) | (low_zeros & high_zeros(total));
                end

                // Decide one bit of every code, MSB first
                SEARCH: if (cycle == LAST_CYCLE) begin
                    for (int k = 0; k < 4; k++) begin
                        code[k]  <= kept[k];
                        probe[k] <= (bit_index == 3'd0) ? kept[k]
                                                        : (kept[k] | (5'd1 << (bit_index - 3'd1)));
                    end
                    if (bit_index == 3'd0) step <= VERIFY;
                    else                   bit_index <= bit_index - 3'd1;
                end

                // Flag a sampler that ends at a range limit still one-sided
                VERIFY: if (cycle == LAST_CYCLE) begin
                    for (int k = 0; k < 4; k++)
                        range_flags[k] <= ((code[k] == 5'd0) || (code[k] == 5'd31))
                                          && ((total[k] <= ONE_SIDED_ZEROS) || (total[k] >= ONE_SIDED_ONES));
                    step <= FINISHED;
                end

                default: ;
            endcase
        end
    end

    function automatic logic [3:0] high_ones(input logic [3:0][8:0] counts);
        for (int k = 0; k < 4; k++) high_ones[k] = counts[k] >= ONE_SIDED_ONES;
    endfunction

    function automatic logic [3:0] high_zeros(input logic [3:0][8:0] counts);
        for (int k = 0; k < 4; k++) high_zeros[k] = counts[k] <= ONE_SIDED_ZEROS;
    endfunction

endmodule
