// Sawrex receiver logic
module sawrex_logic (
    input  logic        CLK250,
    input  logic        RESET,
    input  logic [63:0] DATA,
    input  logic [15:0] VOTE,

    input  logic [4:0]  REG_ADDR,
    input  logic [15:0] REG_WDATA,
    input  logic        REG_WRITE,
    output logic [15:0] REG_RDATA,
    output logic        REG_ERROR,
    output logic        CLK125,

    output logic [7:0]  ROT,
    output logic [4:0]  TRIM0,
    output logic [4:0]  TRIM1,
    output logic [4:0]  TRIM2,
    output logic [4:0]  TRIM3,
    output logic [2:0]  BOOST,
    output logic        MUTE,
    output logic [2:0]  STATE,
    output logic [2:0]  STATUS
);

    logic [1:0]         reset250_sync;
    logic [1:0]         reset125_sync;
    logic               reset250_n;
    logic               reset125_n;
    logic               clk125;

    logic [127:0]       data_word;
    logic [127:0]       held_word;
    logic [31:0]        vote_word;

    logic               start, hold, select31, loopback, software_clear;
    logic [3:0][4:0]    trims;
    logic [3:0]         kp_shift, ki_shift;
    logic               load_code;
    logic [7:0]         new_code;
    logic [15:0]        reset_time, calibrate_time, acquire_time, check_time, check_words;

    logic               calibrate, load_trims, track, clear_frequency, check, sequencer_clear;
    logic               cal_active, calibrated, refused;
    logic [3:0][4:0]    trial, calibrated_trims;
    logic [3:0]         range_flags;
    logic signed [19:0] frequency;
    logic               cdr_locked, no_signal, restart_lock, lock_lost;
    logic               prbs_locked, long_run, predicted;
    logic [127:0]       pattern;
    logic [31:0]        errors, bits;

    // Release the reset of each clock domain on its own clock
    always_ff @(posedge CLK250 or posedge RESET) begin
        if (RESET) reset250_sync <= '0;
        else       reset250_sync <= {reset250_sync[0], 1'b1};
    end

    assign reset250_n = reset250_sync[1];

    always_ff @(posedge clk125 or posedge RESET) begin
        if (RESET) reset125_sync <= '0;
        else       reset125_sync <= {reset125_sync[0], 1'b1};
    end

    assign reset125_n = reset125_sync[1];

    widen widener (
        .clk250    (CLK250),
        .reset_n   (reset250_n),
        .data      (DATA),
        .votes     (VOTE),
        .clk125    (clk125),
        .clk125_pin(CLK125),
        .data_word (data_word),
        .vote_word (vote_word)
    );

    // Hold each data word for a whole 125 MHz cycle.
    // widen changes data_word on the CLK250 edge where clk125 falls, which leaves half a
    // cycle to the calibration's counts, too little at the slow corner.
    always_ff @(posedge clk125 or negedge reset125_n) begin
        if (!reset125_n) held_word <= '0;
        else             held_word <= data_word;
    end

    cdr_filter filter (
        .clk             (clk125),
        .reset_n         (reset125_n),
        .enable          (track),
        .clear_frequency (clear_frequency),
        .restart         (restart_lock),
        .calls           (vote_word),
        .predicted       (predicted),
        .kp_shift        (kp_shift),
        .ki_shift        (ki_shift),
        .load            (load_code),
        .load_code       (new_code),
        .code            (ROT),
        .frequency       (frequency),
        .locked          (cdr_locked),
        .no_signal       (no_signal)
    );

    offset_cal calibration (
        .clk         (clk125),
        .reset_n     (reset125_n),
        .enable      (calibrate),
        .data_word   (held_word),
        .active      (cal_active),
        .trial       (trial),
        .done        (calibrated),
        .result      (calibrated_trims),
        .range_flags (range_flags),
        .refused     (refused)
    );

    prbs pattern_checker (
        .clk       (clk125),
        .reset_n   (reset125_n),
        .enable    (check),
        .clear     (sequencer_clear || software_clear),
        .select31  (select31),
        .loopback  (loopback),
        .data_word (data_word),
        .pattern   (pattern),
        .locked    (prbs_locked),
        .long_run  (long_run),
        .predicted (predicted),
        .errors    (errors),
        .bits      (bits)
    );

    sequencer bring_up (
        .clk             (clk125),
        .reset_n         (reset125_n),
        .start           (start),
        .hold            (hold),
        .reset_time      (reset_time),
        .calibrate_time  (calibrate_time),
        .acquire_time    (acquire_time),
        .check_time      (check_time),
        .check_words     (check_words),
        .calibrated      (calibrated),
        .cdr_locked      (cdr_locked),
        .no_signal       (no_signal),
        .prbs_locked     (prbs_locked),
        .long_run        (long_run),
        .error_free      (errors == 32'd0),
        .state           (STATE),
        .status          (STATUS),
        .lock_lost       (lock_lost),
        .restart_lock    (restart_lock),
        .mute            (MUTE),
        .calibrate       (calibrate),
        .load_trims      (load_trims),
        .track           (track),
        .clear_frequency (clear_frequency),
        .check           (check),
        .clear_counters  (sequencer_clear)
    );

    regs registers (
        .clk              (clk125),
        .reset_n          (reset125_n),
        .address          (REG_ADDR),
        .write_data       (REG_WDATA),
        .write            (REG_WRITE),
        .read_data        (REG_RDATA),
        .write_error      (REG_ERROR),
        .state            (STATE),
        .status           (STATUS),
        .cdr_locked       (cdr_locked),
        .no_signal        (no_signal),
        .prbs_locked      (prbs_locked),
        .lock_lost        (lock_lost),
        .range_flags      (range_flags),
        .refused          (refused),
        .code             (ROT),
        .frequency        (frequency),
        .errors           (errors),
        .bits             (bits),
        .load_trims       (load_trims),
        .calibrated_trims (calibrated_trims),
        .start            (start),
        .hold             (hold),
        .select31         (select31),
        .loopback         (loopback),
        .clear_counters   (software_clear),
        .boost            (BOOST),
        .trims            (trims),
        .kp_shift         (kp_shift),
        .ki_shift         (ki_shift),
        .load_code        (load_code),
        .new_code         (new_code),
        .reset_time       (reset_time),
        .calibrate_time   (calibrate_time),
        .acquire_time     (acquire_time),
        .check_time       (check_time),
        .check_words      (check_words)
    );

    // Drive the trial codes while a search runs, the trim registers otherwise
    assign TRIM0 = cal_active ? trial[0] : trims[0];
    assign TRIM1 = cal_active ? trial[1] : trims[1];
    assign TRIM2 = cal_active ? trial[2] : trims[2];
    assign TRIM3 = cal_active ? trial[3] : trims[3];

endmodule
