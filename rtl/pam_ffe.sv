`timescale 1ps/1ps

// 3-tap FFE on the ADC codes of every symbol, with the decision on its output.
// A code c stands for x = 2c - 7, so the four levels sit at x = -6, -2, 2, 6
// and the code's lowest bit says on which side of its level the input was.
// The word is decided one word late, because symbol 15 needs symbol 0 of the
// next word. Per word it also gives the sign-sign LMS correlations of the
// error with the previous and the next symbol.
module pam_ffe (
    input  logic        clk_word,
    input  logic        rst_n,
    input  logic        valid,
    input  logic [47:0] codes,          // symbol k in [3k+2:3k]
    input  logic [17:0] taps,           // c1 [17:12], c0 [11:6], c-1 [5:0], signed
    output logic [31:0] word,           // decided symbols, Gray, symbol k in [31-2k:30-2k]
    output logic        word_valid,
    output logic signed [5:0] pre_sum,  // sum of sign(e_k) sign(x_k+1)
    output logic signed [5:0] post_sum  // sum of sign(e_k) sign(x_k-1)
);

    // Tap bound
    // A code lies one unit of x inside the data threshold next to it, so a
    // decision moves only when the outer taps add more than c0 to the output.
    // With |c-1| + |c1| held to 2 they add at most 7 * 2 = 14 and c0 is held
    // to 15 or more, so the FFE never moves a decision, and every figure after
    // it equals the comparators' own decisions. A pair past the joint bound is
    // clipped to +-1 each.
    localparam int OUTER_BOUND = 2;
    localparam int JOINT_BOUND = 2;
    localparam int MAIN_LEAST = 15;

    logic signed [5:0] pre, main, post;
    logic signed [5:0] pre_clipped, post_clipped;
    logic              joint_over;

    function automatic logic signed [5:0] bounded(logic signed [5:0] tap, logic signed [5:0] least,
                                                  logic signed [5:0] most);
        return tap < least ? least : tap > most ? most : tap;
    endfunction

    function automatic logic [2:0] magnitude(logic signed [5:0] tap);
        return tap < 0 ? 3'(-tap) : 3'(tap);
    endfunction

    assign pre_clipped = bounded($signed(taps[5:0]), -6'sd2, 6'sd2);
    assign post_clipped = bounded($signed(taps[17:12]), -6'sd2, 6'sd2);
    assign joint_over = magnitude(pre_clipped) + magnitude(post_clipped) > 3'(JOINT_BOUND);

    assign pre = joint_over ? bounded(pre_clipped, -6'sd1, 6'sd1) : pre_clipped;
    assign main = bounded($signed(taps[11:6]), 6'sd15, 6'sd31);
    assign post = joint_over ? bounded(post_clipped, -6'sd1, 6'sd1) : post_clipped;

    // Held word, its neighbours and the decision
    logic [47:0] held;
    logic [2:0]  last_code;
    logic        primed;

    function automatic logic signed [4:0] centred(logic [2:0] code);
        return $signed({1'b0, code, 1'b0}) - 5'sd7;
    endfunction

    // Returns the decided word and the two LMS sums
    function automatic logic [43:0] decide(logic [47:0] word_codes, logic [2:0] first_earlier,
                                           logic [2:0] last_later, logic signed [5:0] tap_pre,
                                           logic signed [5:0] tap_main, logic signed [5:0] tap_post);
        logic [31:0]        bits;
        logic signed [5:0]  pre_total, post_total;
        logic [2:0]         code, earlier, later;
        logic signed [11:0] y, target, error;
        logic [1:0]         level, decision;
        logic signed [1:0]  error_sign;

        pre_total  = '0;
        post_total = '0;
        for (int k = 0; k < 16; k++) begin
            code    = word_codes[3 * k +: 3];
            earlier = (k == 0) ? first_earlier : word_codes[3 * k - 3 +: 3];
            later   = (k == 15) ? last_later : word_codes[3 * k + 3 +: 3];

            y = tap_main * centred(code) + tap_pre * centred(later) + tap_post * centred(earlier);

            // Only a strict crossing of the data threshold next to the code moves it
            level = code[2:1];
            decision = level;
            if (code[0] && level != 2'd3
                    && y > tap_main * (12'sd4 * $signed({10'd0, level}) - 12'sd4))
                decision = level + 2'd1;
            if (!code[0] && level != 2'd0
                    && y < tap_main * (12'sd4 * $signed({10'd0, level}) - 12'sd8))
                decision = level - 2'd1;

            bits[31 - 2 * k] = decision[1];
            bits[30 - 2 * k] = decision[1] ^ decision[0];

            // Sign-sign LMS terms, neighbours signed by their own codes
            target = tap_main * (12'sd4 * $signed({10'd0, decision}) - 12'sd6);
            error = y - target;
            error_sign = (error > 0) ? 2'sd1 : (error < 0) ? -2'sd1 : 2'sd0;
            post_total = post_total + (earlier[2] ? error_sign : -error_sign);
            pre_total = pre_total + (later[2] ? error_sign : -error_sign);
        end
        return {bits, pre_total, post_total};
    endfunction

    logic [31:0]       decided;
    logic signed [5:0] pre_next, post_next;

    assign {decided, pre_next, post_next} = decide(held, last_code, codes[2:0], pre, main, post);

    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n) begin
            held       <= '0;
            last_code  <= '0;
            primed     <= 1'b0;
            word       <= '0;
            word_valid <= 1'b0;
            pre_sum    <= '0;
            post_sum   <= '0;
        end else if (valid) begin
            held       <= codes;
            last_code  <= held[47:45];
            primed     <= 1'b1;
            word       <= decided;
            word_valid <= primed;
            pre_sum    <= primed ? pre_next : 6'sd0;
            post_sum   <= primed ? post_next : 6'sd0;
        end else begin
            word_valid <= 1'b0;
        end
    end

endmodule
