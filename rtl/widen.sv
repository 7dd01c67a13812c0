// Word widener
module widen (
    input  logic         clk250,
    input  logic         reset_n,
    input  logic [63:0]  data,
    input  logic [15:0]  votes,
    output logic         clk125,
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

    assign clk125 = phase;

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
