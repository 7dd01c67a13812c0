// Register block
module regs (
    input  logic               clk,
    input  logic               reset_n,

    input  logic [4:0]         address,
    input  logic [15:0]        write_data,
    input  logic               write,
    output logic [15:0]        read_data,
    output logic               write_error,

    input  logic [2:0]         state,
    input  logic [2:0]         status,
    input  logic               cdr_locked,
    input  logic               no_signal,
    input  logic               prbs_locked,
    input  logic               lock_lost,
    input  logic [3:0]         range_flags,
    input  logic               refused,
    input  logic [7:0]         code,
    input  logic signed [19:0] frequency,
    input  logic [31:0]        errors,
    input  logic [31:0]        bits,
    input  logic               load_trims,
    input  logic [3:0][4:0]    calibrated_trims,

    output logic               start,
    output logic               hold,
    output logic               select31,
    output logic               loopback,
    output logic               clear_counters,
    output logic [2:0]         boost,
    output logic [3:0][4:0]    trims,
    output logic [3:0]         kp_shift,
    output logic [3:0]         ki_shift,
    output logic               load_code,
    output logic [7:0]         new_code,
    output logic [15:0]        reset_time,
    output logic [15:0]        calibrate_time,
    output logic [15:0]        acquire_time,
    output logic [15:0]        check_time,
    output logic [15:0]        check_words
);

    localparam logic [4:0] CONTROL = 5'h00;
    localparam logic [4:0] BOOST = 5'h01;
    localparam logic [4:0] TRIM0 = 5'h02;
    localparam logic [4:0] TRIM1 = 5'h03;
    localparam logic [4:0] TRIM2 = 5'h04;
    localparam logic [4:0] TRIM3 = 5'h05;
    localparam logic [4:0] GAINS = 5'h06;
    localparam logic [4:0] ROTATOR = 5'h07;
    localparam logic [4:0] STATUS = 5'h08;
    localparam logic [4:0] FREQUENCY = 5'h09;
    localparam logic [4:0] ERRORS_LOW = 5'h0a;
    localparam logic [4:0] ERRORS_HIGH = 5'h0b;
    localparam logic [4:0] BITS_LOW = 5'h0c;
    localparam logic [4:0] BITS_HIGH = 5'h0d;
    localparam logic [4:0] RESET_TIME = 5'h0e;
    localparam logic [4:0] CALIBRATE_TIME = 5'h0f;
    localparam logic [4:0] ACQUIRE_TIME = 5'h10;
    localparam logic [4:0] CHECK_TIME = 5'h11;
    localparam logic [4:0] CHECK_WORDS = 5'h12;

    logic [15:0] writable;
    logic        accepted;
    logic        sticky_error;
    logic [31:0] errors_held;
    logic [31:0] bits_held;
    logic [15:0] status_word;

    // Find the writable bits of the addressed register; none for read-only or unmapped
    always_comb begin
        case (address)
            CONTROL:                      writable = 16'h007f;
            BOOST:                        writable = 16'h0007;
            TRIM0, TRIM1, TRIM2, TRIM3:   writable = 16'h001f;
            GAINS:                        writable = 16'h00ff;
            ROTATOR:                      writable = 16'h00ff;
            RESET_TIME, CALIBRATE_TIME,
            ACQUIRE_TIME, CHECK_TIME,
            CHECK_WORDS:                  writable = 16'hffff;
            default:                      writable = 16'h0000;
        endcase
    end

    // Refuse a write to a register without writable bits or with a reserved bit set
    assign accepted = write && (writable != 16'h0000) && ((write_data & ~writable) == 16'h0000);

    // Decode the strobes
    assign start = accepted && (address == CONTROL) && write_data[0];
    assign clear_counters = accepted && (address == CONTROL) && write_data[5];
    assign load_code = accepted && (address == ROTATOR);
    assign new_code = write_data[7:0];

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            hold           <= 1'b0;
            select31       <= 1'b0;
            loopback       <= 1'b0;
            boost          <= 3'd4;
            trims          <= '0;
            kp_shift       <= 4'd6;
            ki_shift       <= 4'd13;
            reset_time     <= 16'd64;
            calibrate_time <= 16'd4096;
            acquire_time   <= 16'd8192;
            check_time     <= 16'd2048;
            check_words    <= 16'd64;
            sticky_error   <= 1'b0;
            write_error    <= 1'b0;
            errors_held    <= '0;
            bits_held      <= '0;
        end else begin
            write_error <= write && !accepted;
            if (write && !accepted)
                sticky_error <= 1'b1;

            if (accepted) begin
                case (address)
                    CONTROL: begin
                        hold     <= write_data[1];
                        select31 <= write_data[2];
                        loopback <= write_data[3];
                        if (write_data[4]) begin
                            errors_held <= errors;
                            bits_held   <= bits;
                        end
                        if (write_data[6])
                            sticky_error <= 1'b0;
                    end
                    BOOST:          boost          <= write_data[2:0];
                    GAINS: begin
                        kp_shift <= write_data[3:0];
                        ki_shift <= write_data[7:4];
                    end
                    RESET_TIME:     reset_time     <= write_data;
                    CALIBRATE_TIME: calibrate_time <= write_data;
                    ACQUIRE_TIME:   acquire_time   <= write_data;
                    CHECK_TIME:     check_time     <= write_data;
                    CHECK_WORDS:    check_words    <= write_data;
                    default: ;
                endcase
            end

            // Take the calibrated trims over any write in the same cycle
            for (int k = 0; k < 4; k++) begin
                if (load_trims)
                    trims[k] <= calibrated_trims[k];
                else if (accepted && address == TRIM0 + 5'(k))
                    trims[k] <= write_data[4:0];
            end
        end
    end

    assign status_word = {lock_lost, no_signal, sticky_error, refused, range_flags, prbs_locked,
                          cdr_locked, status, state};

    // Register the read data one cycle after the address
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            read_data <= '0;
        end else begin
            case (address)
                CONTROL:        read_data <= {12'd0, loopback, select31, hold, 1'b0};
                BOOST:          read_data <= {13'd0, boost};
                TRIM0:          read_data <= {11'd0, trims[0]};
                TRIM1:          read_data <= {11'd0, trims[1]};
                TRIM2:          read_data <= {11'd0, trims[2]};
                TRIM3:          read_data <= {11'd0, trims[3]};
                GAINS:          read_data <= {8'd0, ki_shift, kp_shift};
                ROTATOR:        read_data <= {8'd0, code};
                STATUS:         read_data <= status_word;
                FREQUENCY:      read_data <= frequency[19:4];
                ERRORS_LOW:     read_data <= errors_held[15:0];
                ERRORS_HIGH:    read_data <= errors_held[31:16];
                BITS_LOW:       read_data <= bits_held[15:0];
                BITS_HIGH:      read_data <= bits_held[31:16];
                RESET_TIME:     read_data <= reset_time;
                CALIBRATE_TIME: read_data <= calibrate_time;
                ACQUIRE_TIME:   read_data <= acquire_time;
                CHECK_TIME:     read_data <= check_time;
                CHECK_WORDS:    read_data <= check_words;
                default:        read_data <= '0;
            endcase
        end
    end

endmodule
