`timescale 1ps/1ps

// PRBS generator, 32 bits per word, bit 31 first in time.
// The register holds the next bits to be sent, so the sequence starts with
// the all-ones seed. Polynomials: x^7+x^6+1, x^15+x^14+1, x^31+x^28+1.
module prbs_gen (
    input  logic        clk_word,
    input  logic        rst_n,
    input  logic        enable,
    input  logic [1:0]  mode,       // 0 PRBS7, 1 PRBS15, 2 PRBS31, 3 PRBS7
    output logic [31:0] word
);

    localparam logic [30:0] SEED = '1;

    logic [30:0] upcoming;
    logic [30:0] upcoming_next;
    logic [31:0] word_next;

    function automatic logic [62:0] advance(logic [30:0] current, logic [1:0] select);
        logic [30:0] state;
        logic [30:0] window;
        logic [31:0] bits;
        logic        feedback;

        case (select)
            2'd1:    window = 31'h0000_7fff;
            2'd2:    window = 31'h7fff_ffff;
            default: window = 31'h0000_007f;
        endcase

        // An all-zero window would lock up, so restart from the seed
        state = current;
        if ((state & window) == '0)
            state = SEED;

        for (int i = 0; i < 32; i++) begin
            case (select)
                2'd1: begin
                    bits[31 - i] = state[14];
                    feedback = state[14] ^ state[13];
                end
                2'd2: begin
                    bits[31 - i] = state[30];
                    feedback = state[30] ^ state[27];
                end
                default: begin
                    bits[31 - i] = state[6];
                    feedback = state[6] ^ state[5];
                end
            endcase
            state = {state[29:0], feedback};
        end

        return {state, bits};
    endfunction

    assign {upcoming_next, word_next} = advance(upcoming, mode);

    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n) begin
            upcoming <= SEED;
            word     <= '0;
        end else if (enable) begin
            upcoming <= upcoming_next;
            word     <= word_next;
        end
    end

endmodule
