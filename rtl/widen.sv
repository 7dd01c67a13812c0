// Word widener
module widen (
    input  logic         clk250,
    input  logic         reset_n,
    input  logic [63:0]  data,
    input  logic [15:0]  votes,
    output logic         clk125,
    output logic         clk125_pin,
    output logic [127:0] data_word,
    output logic [31:0]  vote_word
);

    logic        phase;
    logic [63:0] first_data;
    logic [15:0] first_votes;

    // Divide CLK250 by two
    always_ff @(posedge clk250 or negedge reset_n) begin
        if (!reset_n) phase <= 1'b0;
        else          phase <= ~phase;
    end

    // Drive the divided clock through kit buffers in the flow.
    // The SDC creates the 125 MHz clock on clock_driver's output, because OpenROAD's tree
    // builder crashes on a generated clock at a register's own output. The pin gets a
    // buffer of its own, because the tree builder skips a clock net that already holds
    // the port's buffer.
`ifdef SAWREX_FLOW
    sg13g2_buf_1 clock_driver (.A(phase), .X(clk125));
    sg13g2_buf_1 clock_output (.A(phase), .X(clk125_pin));
`else
    assign clk125 = phase;
    assign clk125_pin = phase;
`endif

    // Pair two frames, the older one in the low half.
    // The pair changes on the edge where clk125 falls, so the 125 MHz domain reads it
    // half a cycle later and never on the edge that writes it.
    always_ff @(posedge clk250 or negedge reset_n) begin
        if (!reset_n) begin
            first_data  <= '0;
            first_votes <= '0;
            data_word   <= '0;
            vote_word   <= '0;
        end else if (!phase) begin
            first_data  <= data;
            first_votes <= votes;
        end else begin
            data_word <= {data, first_data};
            vote_word <= {votes, first_votes};
        end
    end

endmodule
