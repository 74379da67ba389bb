`timescale 1ps/1ps

// Sign-sign LMS of the FFE's outer taps. Each word's correlation of the error
// sign with a neighbour's sign is integrated, and a tap steps once its
// integrator passes the threshold, so that a pattern without intersymbol
// interference leaves the taps still. Taps stay within the FFE's bound, and
// their magnitudes together within JOINT: on 3-bit codes the two outer taps at
// +2 each move decisions that no single tap can, and at ff that made the PRBS
// check fail on the model, so a step that would pass JOINT is not taken.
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
    localparam logic [5:0]         JOINT = 6'd2;
    localparam logic signed [11:0] THRESHOLD = 12'sd256;

    logic signed [11:0] pre_total, post_total;
    logic signed [11:0] pre_next, post_next;

    assign pre_next = pre_total + 12'(pre_sum);
    assign post_next = post_total + 12'(post_sum);

    function automatic logic [5:0] magnitude(logic signed [5:0] tap);
        return tap[5] ? 6'(-tap) : 6'(tap);
    endfunction

    // Steps of this word; a step toward zero is always allowed, and the
    // pre-cursor tap steps first when both would move away from zero
    logic signed [5:0] pre_after, post_after;
    logic              pre_down, pre_up, post_down, post_up;

    assign pre_down = pre_next >= THRESHOLD && pre_tap > -BOUND
                      && (pre_tap > 0 || magnitude(pre_tap) + magnitude(post_tap) < JOINT);
    assign pre_up = pre_next <= -THRESHOLD && pre_tap < BOUND
                    && (pre_tap < 0 || magnitude(pre_tap) + magnitude(post_tap) < JOINT);
    assign pre_after = pre_down ? pre_tap - 6'sd1 : pre_up ? pre_tap + 6'sd1 : pre_tap;
    assign post_down = post_next >= THRESHOLD && post_tap > -BOUND
                       && (post_tap > 0 || magnitude(pre_after) + magnitude(post_tap) < JOINT);
    assign post_up = post_next <= -THRESHOLD && post_tap < BOUND
                     && (post_tap < 0 || magnitude(pre_after) + magnitude(post_tap) < JOINT);
    assign post_after = post_down ? post_tap - 6'sd1 : post_up ? post_tap + 6'sd1 : post_tap;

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
            pre_total  <= (pre_next >= THRESHOLD || pre_next <= -THRESHOLD) ? 12'sd0 : pre_next;
            post_total <= (post_next >= THRESHOLD || post_next <= -THRESHOLD) ? 12'sd0 : post_next;
            pre_tap    <= pre_after;
            post_tap   <= post_after;
        end
    end

endmodule
