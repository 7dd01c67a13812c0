// Bring-up sequencer
module sequencer (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        start,
    input  logic        hold,
    input  logic [15:0] reset_time,
    input  logic [15:0] calibrate_time,
    input  logic [15:0] acquire_time,
    input  logic [15:0] check_time,
    input  logic [15:0] check_words,
    input  logic        calibrated,
    input  logic        cdr_locked,
    input  logic        no_signal,
    input  logic        prbs_locked,
    input  logic        long_run,
    input  logic        error_free,
    output logic [2:0]  state,
    output logic [2:0]  status,
    output logic        lock_lost,
    output logic        restart_lock,
    output logic        mute,
    output logic        calibrate,
    output logic        load_trims,
    output logic        track,
    output logic        clear_frequency,
    output logic        check,
    output logic        clear_counters
);

    localparam logic [2:0] RESET = 3'd0;
    localparam logic [2:0] CALIBRATE = 3'd1;
    localparam logic [2:0] ACQUIRE = 3'd2;
    localparam logic [2:0] CHECK = 3'd3;
    localparam logic [2:0] READY = 3'd4;
    localparam logic [2:0] FAIL = 3'd5;

    localparam logic [2:0] RUNNING = 3'd0;
    localparam logic [2:0] DONE = 3'd1;
    localparam logic [2:0] CALIBRATE_TIMEOUT = 3'd2;
    localparam logic [2:0] ACQUIRE_TIMEOUT = 3'd3;
    localparam logic [2:0] CHECK_TIMEOUT = 3'd4;
    localparam logic [2:0] NO_SIGNAL = 3'd5;
    localparam logic [2:0] LOST_LOCK = 3'd6;

    logic [15:0] elapsed;
    logic [15:0] window;
    logic        counting;
    logic        timed_out;
    logic        lock_gone;

    always_comb begin
        case (state)
            RESET:     timed_out = elapsed >= reset_time;
            CALIBRATE: timed_out = elapsed >= calibrate_time;
            ACQUIRE:   timed_out = elapsed >= acquire_time;
            CHECK:     timed_out = elapsed >= check_time;
            default:   timed_out = 1'b0;
        endcase
    end

    assign mute = (state == RESET) || (state == CALIBRATE);
    assign calibrate = (state == CALIBRATE);
    assign track = (state == ACQUIRE) || (state == CHECK) || (state == READY);
    assign check = (state == CHECK) || (state == READY);

    // Pulse on the edge that leaves calibration or opens a check window
    assign load_trims = !start && (state == CALIBRATE) && calibrated;
    assign clear_frequency = load_trims;
    assign clear_counters = !start && (state == CHECK) && !timed_out && !counting && prbs_locked;

    // Restart the lock judgement on START and when READY is lost, so that ACQUIRE does not
    // take the filter's old lock
    assign lock_gone = (state == READY) && (!prbs_locked || long_run);
    assign restart_lock = start || lock_gone;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state     <= RESET;
            status    <= RUNNING;
            lock_lost <= 1'b0;
            elapsed   <= '0;
            window    <= '0;
            counting  <= 1'b0;
        end else begin
            elapsed <= (elapsed == 16'hffff) ? elapsed : elapsed + 16'd1;

            if (start) begin
                state     <= RESET;
                status    <= RUNNING;
                lock_lost <= 1'b0;
                elapsed   <= '0;
            end else begin
                case (state)
                    // Hold MUTE while the front end settles. The step always ends on its time-out.
                    RESET: begin
                        if (hold) begin
                            elapsed <= '0;
                        end else if (timed_out) begin
                            state   <= CALIBRATE;
                            elapsed <= '0;
                        end
                    end

                    CALIBRATE: begin
                        if (calibrated) begin
                            state   <= ACQUIRE;
                            elapsed <= '0;
                        end else if (timed_out) begin
                            state  <= FAIL;
                            status <= CALIBRATE_TIMEOUT;
                        end
                    end

                    ACQUIRE: begin
                        if (cdr_locked) begin
                            state    <= CHECK;
                            counting <= 1'b0;
                            elapsed  <= '0;
                        end else if (timed_out) begin
                            state  <= FAIL;
                            status <= no_signal ? NO_SIGNAL : ACQUIRE_TIMEOUT;
                        end
                    end

                    // Count a window of words from cleared counters once the checker locks,
                    // and start again after any error
                    CHECK: begin
                        if (timed_out) begin
                            state  <= FAIL;
                            status <= CHECK_TIMEOUT;
                        end else if (!counting) begin
                            if (prbs_locked) begin
                                counting <= 1'b1;
                                window   <= '0;
                            end
                        end else if (!prbs_locked || !error_free) begin
                            counting <= 1'b0;
                        end else if (window >= check_words) begin
                            state  <= READY;
                            status <= DONE;
                        end else begin
                            window <= window + 16'd1;
                        end
                    end

                    // Acquire again when the checker loses lock or sees a run too long for
                    // the pattern
                    READY: begin
                        if (lock_gone) begin
                            state     <= ACQUIRE;
                            status    <= LOST_LOCK;
                            lock_lost <= 1'b1;
                            elapsed   <= '0;
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
