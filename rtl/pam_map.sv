`timescale 1ps/1ps

// Gray-coded PAM4 mapping of a word onto the six driver slice lanes.
// Symbol k takes word bits [31-2k:30-2k], so lane bit k is symbol k and bit 0
// is first in time. With fir set the post slices carry the inverted
// thermometer of the previous symbol, otherwise they copy the main slices.
module pam_map (
    input  logic        clk_word,
    input  logic        rst_n,
    input  logic        fir,
    input  logic [31:0] word,
    output logic [15:0] m1,
    output logic [15:0] m2,
    output logic [15:0] m3,
    output logic [15:0] p1,
    output logic [15:0] p2,
    output logic [15:0] p3
);

    logic [15:0] main1, main2, main3;
    logic [15:0] prev1, prev2, prev3;

    // Gray to thermometer (00 -> 0, 01 -> 1, 11 -> 2, 10 -> 3)
    for (genvar k = 0; k < 16; k++) begin : symbol
        logic first, second;

        assign first    = word[31 - 2 * k];
        assign second   = word[30 - 2 * k];
        assign main1[k] = first | second;
        assign main2[k] = first;
        assign main3[k] = first & ~second;
    end

    // Symbol 0 follows symbol 15 of the word already on the outputs
    assign prev1 = {main1[14:0], m1[15]};
    assign prev2 = {main2[14:0], m2[15]};
    assign prev3 = {main3[14:0], m3[15]};

    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n) begin
            m1 <= '0;
            m2 <= '0;
            m3 <= '0;
            p1 <= '1;
            p2 <= '1;
            p3 <= '1;
        end else begin
            m1 <= main1;
            m2 <= main2;
            m3 <= main3;
            p1 <= fir ? ~prev1 : main1;
            p2 <= fir ? ~prev2 : main2;
            p3 <= fir ? ~prev3 : main3;
        end
    end

endmodule
