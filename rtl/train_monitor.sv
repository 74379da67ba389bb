`timescale 1ps/1ps

// Per-word figures for training, taken from the raw comparator decisions.
// The PRBS7 bits of a word are linear in any seven earlier bits, so the bits
// of one ADC's symbols in one word predict the whole next word. Even and odd
// symbol errors are each judged from their own ADC's previous word, and the
// data comparators of one ADC from the other ADC, so that their own trims
// cannot spoil their reference. An all-zero or repeated word counts as all
// wrong.
module train_monitor (
    input  logic         clk_word,
    input  logic         rst_n,
    input  logic         restart,
    input  logic         valid,
    input  logic [111:0] symbols,      // raw decisions, symbol k in [7k+6:7k]
    input  logic [47:0]  codes,        // decoded codes of the same word
    input  logic [31:0]  word,         // decoded word, Gray
    input  logic [3:0]   comparator,   // 0..6 even ADC T0..T6, 7..13 odd ADC
    output logic         result_valid,
    output logic [3:0]   even_errors,  // wrong even symbols of the word, 0..8
    output logic [3:0]   odd_errors,
    output logic [3:0]   ones,         // decisions of the selected comparator at 1
    output logic [11:0]  data_errors,  // T1, T3, T5 of the selected comparator's ADC, 4 bits each
    output logic signed [5:0] low_balance,   // T0 and T2 on their levels, above minus below
    output logic signed [5:0] high_balance   // T4 and T6 on their levels
);

    // Next-word bit 31-i is the parity of the word under mask i, bits [32i+31:32i]
    localparam logic [1023:0] FROM_EVEN = {
        32'hc0c00000, 32'hc4880000, 32'hc0080000, 32'h08080000, 32'h4cc00000, 32'h08400000,
        32'h40400000, 32'h80800000, 32'h44080000, 32'h84000000, 32'h8c080000, 32'hc0c80000,
        32'hc8880000, 32'h88c80000, 32'h08480000, 32'h4c400000, 32'hc8400000, 32'h44480000,
        32'h84800000, 32'h4c080000, 32'hc4c00000, 32'hcc880000, 32'h80c80000, 32'h48880000,
        32'h0cc00000, 32'h88400000, 32'hc4480000, 32'h00880000, 32'hcc000000, 32'h4cc80000,
        32'h04400000, 32'h08800000};
    localparam logic [1023:0] FROM_ODD = {
        32'h30020000, 32'h02020000, 32'h13300000, 32'h02100000, 32'h10100000, 32'h20200000,
        32'h11020000, 32'h21000000, 32'h23020000, 32'h30320000, 32'h32220000, 32'h22320000,
        32'h02120000, 32'h13100000, 32'h32100000, 32'h11120000, 32'h21200000, 32'h13020000,
        32'h31300000, 32'h33220000, 32'h20320000, 32'h12220000, 32'h03300000, 32'h22100000,
        32'h31120000, 32'h00220000, 32'h33000000, 32'h13320000, 32'h01100000, 32'h02200000,
        32'h20300000, 32'h11220000};
    localparam logic [31:0] EVEN_BITS = 32'hCCCC_CCCC;
    localparam logic [31:0] ODD_BITS = 32'h3333_3333;

    logic [31:0] previous;
    logic        primed;
    logic [31:0] from_even, from_odd;

    function automatic logic [31:0] predict(logic [31:0] earlier, logic [1023:0] masks);
        logic [31:0] bits;
        for (int i = 0; i < 32; i++)
            bits[31 - i] = ^(earlier & masks[32 * i +: 32]);
        return bits;
    endfunction

    assign from_even = predict(previous, FROM_EVEN);
    assign from_odd = predict(previous, FROM_ODD);

    // A stuck lane must never look clean
    logic even_usable, odd_usable;

    assign even_usable = primed && (previous & EVEN_BITS) != '0
                         && (previous & EVEN_BITS) != (word & EVEN_BITS);
    assign odd_usable = primed && (previous & ODD_BITS) != '0
                        && (previous & ODD_BITS) != (word & ODD_BITS);

    // Returns even, odd, ones and data comparator counts and the low and high balances
    function automatic logic [35:0] figures(logic [111:0] decisions, logic [47:0] word_codes,
                                           logic [31:0] received, logic [31:0] even_prediction,
                                           logic [31:0] odd_prediction, logic even_ok, logic odd_ok,
                                           logic odd_side, logic [2:0] tap);
        logic [3:0]        even_count, odd_count, ones_count;
        logic [11:0]       wrong_count;
        logic signed [5:0] low_sum, high_sum;
        logic [1:0]        bits, level;
        logic              usable;
        logic [2:0]        code;

        even_count  = '0;
        odd_count   = '0;
        ones_count  = '0;
        wrong_count = '0;
        low_sum     = '0;
        high_sum    = '0;
        usable      = odd_side ? even_ok : odd_ok;

        for (int k = 0; k < 16; k++) begin
            if (k % 2 == 0) begin
                if (!even_ok || even_prediction[31 - 2 * k -: 2] != received[31 - 2 * k -: 2])
                    even_count = even_count + 4'd1;
            end else begin
                if (!odd_ok || odd_prediction[31 - 2 * k -: 2] != received[31 - 2 * k -: 2])
                    odd_count = odd_count + 4'd1;
            end

            // Data comparators against the level that the other ADC predicts
            if ((k % 2 == 1) == odd_side) begin
                if (decisions[7 * k + tap])
                    ones_count = ones_count + 4'd1;
                bits = odd_side ? even_prediction[31 - 2 * k -: 2] : odd_prediction[31 - 2 * k -: 2];
                level = {bits[1], bits[1] ^ bits[0]};
                for (int d = 0; d < 3; d++)
                    if (!usable || decisions[7 * k + 2 * d + 1] != (level > 2'(d)))
                        wrong_count[4 * d +: 4] = wrong_count[4 * d +: 4] + 4'd1;
            end

            // Level comparators on the decided level
            code = word_codes[3 * k +: 3];
            if (!code[2])
                low_sum = low_sum + (code[0] ? 6'sd1 : -6'sd1);
            else
                high_sum = high_sum + (code[0] ? 6'sd1 : -6'sd1);
        end
        return {even_count, odd_count, ones_count, wrong_count, low_sum, high_sum};
    endfunction

    logic [3:0]        even_count, odd_count, ones_count;
    logic [11:0]       wrong_count;
    logic signed [5:0] low_sum, high_sum;
    logic [2:0]        index;
    logic              on_odd;

    assign on_odd = comparator >= 4'd7;
    assign index = on_odd ? 3'(comparator - 4'd7) : comparator[2:0];
    assign {even_count, odd_count, ones_count, wrong_count, low_sum, high_sum}
        = figures(symbols, codes, word, from_even, from_odd, even_usable, odd_usable, on_odd, index);

    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n) begin
            previous          <= '0;
            primed            <= 1'b0;
            result_valid      <= 1'b0;
            even_errors       <= '0;
            odd_errors        <= '0;
            ones              <= '0;
            data_errors       <= '0;
            low_balance       <= '0;
            high_balance      <= '0;
        end else if (restart) begin
            primed       <= 1'b0;
            result_valid <= 1'b0;
        end else begin
            result_valid <= valid;
            if (valid) begin
                previous          <= word;
                primed            <= 1'b1;
                even_errors       <= even_count;
                odd_errors        <= odd_count;
                ones              <= ones_count;
                data_errors       <= wrong_count;
                low_balance       <= low_sum;
                high_balance      <= high_sum;
            end
        end
    end

endmodule
