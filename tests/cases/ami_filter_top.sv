// Word widener and CDR filter alone, for the AMI library's loop test
module ami_filter_top (
    input  logic               CLK250,
    input  logic               reset_n,
    input  logic               enable,
    input  logic [15:0]        VOTE,
    input  logic [3:0]         kp_shift,
    input  logic [3:0]         ki_shift,
    output logic [7:0]         ROT,
    output logic signed [19:0] frequency
);

    logic        clk125;
    logic [31:0] vote_word;

    widen widener (
        .clk250    (CLK250),
        .reset_n   (reset_n),
        .data      (64'd0),
        .votes     (VOTE),
        .clk125    (clk125),
        .data_word (),
        .vote_word (vote_word)
    );

    cdr_filter filter (
        .clk             (clk125),
        .reset_n         (reset_n),
        .enable          (enable),
        .clear_frequency (1'b0),
        .restart         (1'b0),
        .calls           (vote_word),
        .predicted       (1'b0),
        .kp_shift        (kp_shift),
        .ki_shift        (ki_shift),
        .load            (1'b0),
        .load_code       (8'd0),
        .code            (ROT),
        .frequency       (frequency),
        .locked          (),
        .no_signal       ()
    );

endmodule
