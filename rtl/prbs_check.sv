`timescale 1ps/1ps

// Self-synchronising PRBS checker on 32-bit words, bit 31 first in time.
// Each bit is predicted from the received bits before it, and a prediction
// from an all-zero window counts as an error so that a stuck-low lane cannot
// pass. The checker locks at the end of the first word with at least 25
// predicted bits and no error (for PRBS7 the first word, whose first seven
// bits have no history), then counts errors and compared bits from the next
// word until reset. A single wrong bit counts three times, because it also
// feeds two later predictions.
module prbs_check (
    input  logic        clk_word,
    input  logic        rst_n,
    input  logic        valid,
    input  logic [1:0]  mode,       // 0 PRBS7, 1 PRBS15, 2 PRBS31, 3 PRBS7
    input  logic [31:0] word,
    output logic [31:0] errors,
    output logic [31:0] bits,
    output logic        locked
);

    localparam int LOCK_BITS = 25;

    logic [30:0] history;           // bit 0 is the latest received bit
    logic        primed;            // a whole word has been received
    logic [30:0] history_next;
    logic [5:0]  word_errors;
    logic [5:0]  word_predicted;

    // Returns the new history, the errors and the predicted bits of a word
    function automatic logic [42:0] compare(logic [30:0] past, logic full_history,
                                            logic [1:0] select, logic [31:0] received);
        logic [30:0] state;
        logic [30:0] window;
        logic [5:0]  count, predicted_bits;
        int          length;
        logic        predicted, wrong;

        case (select)
            2'd1: begin
                window = 31'h0000_7fff;
                length = 15;
            end
            2'd2: begin
                window = 31'h7fff_ffff;
                length = 31;
            end
            default: begin
                window = 31'h0000_007f;
                length = 7;
            end
        endcase

        state = past;
        count = '0;
        predicted_bits = '0;

        for (int i = 0; i < 32; i++) begin
            case (select)
                2'd1:    predicted = state[14] ^ state[13];
                2'd2:    predicted = state[30] ^ state[27];
                default: predicted = state[6] ^ state[5];
            endcase
            wrong = (predicted != received[31 - i]) || ((state & window) == '0);

            if (full_history || i >= length) begin
                predicted_bits = predicted_bits + 6'd1;
                if (wrong)
                    count = count + 6'd1;
            end

            state = {state[29:0], received[31 - i]};
        end

        return {state, count, predicted_bits};
    endfunction

    assign {history_next, word_errors, word_predicted} = compare(history, primed, mode, word);

    // Saturating counters
    logic [32:0] errors_sum, bits_sum;

    assign errors_sum = {1'b0, errors} + {27'd0, word_errors};
    assign bits_sum   = {1'b0, bits} + 33'd32;

    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n) begin
            history <= '0;
            primed  <= 1'b0;
            locked  <= 1'b0;
            errors  <= '0;
            bits    <= '0;
        end else if (valid) begin
            history <= history_next;
            primed  <= 1'b1;
            if (locked) begin
                errors <= errors_sum[32] ? '1 : errors_sum[31:0];
                bits   <= bits_sum[32] ? '1 : bits_sum[31:0];
            end else if (word_errors == '0 && word_predicted >= 6'(LOCK_BITS)) begin
                locked <= 1'b1;
            end
        end
    end

endmodule
