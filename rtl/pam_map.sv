`timescale 1ps/1ps

// Gray-coded PAM4 mapping of a word onto the nine driver slice lanes.
// Symbol k takes word bits [31-2k:30-2k], so lane bit k is symbol k and bit 0
// is first in time. The post slices p (900 ohm legs) and q (4.5 kohm legs)
// copy the main slices with fir 0. With fir 1 both carry the inverted
// thermometer of the previous symbol, and with fir 2 q carries the one of the
// symbol before it instead.
module pam_map (
    input  logic        clk_word,
    input  logic        rst_n,
    input  logic [1:0]  fir,
    input  logic [31:0] word,
    output logic [15:0] m1,
    output logic [15:0] m2,
    output logic [15:0] m3,
    output logic [15:0] p1,
    output logic [15:0] p2,
    output logic [15:0] p3,
    output logic [15:0] q1,
    output logic [15:0] q2,
    output logic [15:0] q3
);

    logic [15:0] main1, main2, main3;
    logic [15:0] prev1, prev2, prev3;
    logic [15:0] before1, before2, before3;

    // Gray to thermometer (00 -> 0, 01 -> 1, 11 -> 2, 10 -> 3)
    for (genvar k = 0; k < 16; k++) begin : symbol
        logic first, second;

        assign first    = word[31 - 2 * k];
        assign second   = word[30 - 2 * k];
        assign main1[k] = first | second;
        assign main2[k] = first;
        assign main3[k] = first & ~second;
    end

    // Symbols 0 and 1 follow symbols 14 and 15 of the word already on the outputs
    assign prev1 = {main1[14:0], m1[15]};
    assign prev2 = {main2[14:0], m2[15]};
    assign prev3 = {main3[14:0], m3[15]};

    assign before1 = {main1[13:0], m1[15:14]};
    assign before2 = {main2[13:0], m2[15:14]};
    assign before3 = {main3[13:0], m3[15:14]};

    // fir 3 is never written (pam_regs ignores it) and maps as fir 2
    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n) begin
            m1 <= '0;
            m2 <= '0;
            m3 <= '0;
            p1 <= '1;
            p2 <= '1;
            p3 <= '1;
            q1 <= '1;
            q2 <= '1;
            q3 <= '1;
        end else begin
            m1 <= main1;
            m2 <= main2;
            m3 <= main3;
            case (fir)
                2'd0: begin
                    {p1, p2, p3} <= {main1, main2, main3};
                    {q1, q2, q3} <= {main1, main2, main3};
                end
                2'd1: begin
                    {p1, p2, p3} <= {~prev1, ~prev2, ~prev3};
                    {q1, q2, q3} <= {~prev1, ~prev2, ~prev3};
                end
                default: begin
                    {p1, p2, p3} <= {~prev1, ~prev2, ~prev3};
                    {q1, q2, q3} <= {~before1, ~before2, ~before3};
                end
            endcase
        end
    end

endmodule
