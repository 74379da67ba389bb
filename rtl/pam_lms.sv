`timescale 1ps/1ps

// Sign-sign LMS of the FFE's outer taps. Each word's correlation of the error
// sign with a neighbour's sign is integrated, and a tap steps once its
// integrator passes the threshold, so that a pattern without intersymbol
// interference leaves the taps still. Taps stay within the FFE's bound.
module pam_lms (
    input  logic              clk_word,
    input  logic              rst_n,
    input  logic              clear,
    input  logic              enable,
    input  logic              valid,
    input  logic signed [5:0] pre_sum,
    input  logic signed [5:0] post_sum,
    output logic signed [5:0] pre_tap,
    output logic signed [5:0] post_tap
);

    localparam logic signed [5:0]  BOUND = 6'sd2;
    localparam logic signed [11:0] THRESHOLD = 12'sd256;

    logic signed [11:0] pre_total, post_total;
    logic signed [11:0] pre_next, post_next;

    assign pre_next = pre_total + 12'(pre_sum);
    assign post_next = post_total + 12'(post_sum);

    // A positive correlation means the output holds too much of the neighbour
    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n) begin
            pre_total  <= '0;
            post_total <= '0;
            pre_tap    <= '0;
            post_tap   <= '0;
        end else if (clear) begin
            pre_total  <= '0;
            post_total <= '0;
            pre_tap    <= '0;
            post_tap   <= '0;
        end else if (enable && valid) begin
            if (pre_next >= THRESHOLD) begin
                pre_total <= '0;
                if (pre_tap > -BOUND)
                    pre_tap <= pre_tap - 6'sd1;
            end else if (pre_next <= -THRESHOLD) begin
                pre_total <= '0;
                if (pre_tap < BOUND)
                    pre_tap <= pre_tap + 6'sd1;
            end else begin
                pre_total <= pre_next;
            end

            if (post_next >= THRESHOLD) begin
                post_total <= '0;
                if (post_tap > -BOUND)
                    post_tap <= post_tap - 6'sd1;
            end else if (post_next <= -THRESHOLD) begin
                post_total <= '0;
                if (post_tap < BOUND)
                    post_tap <= post_tap + 6'sd1;
            end else begin
                post_total <= post_next;
            end
        end
    end

endmodule
