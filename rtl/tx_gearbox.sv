`timescale 1ps/1ps

// Sends the nine 16-bit slice lanes of a word over four ck_tx0 cycles, four
// symbols a cycle, into the d0..d3 inputs of the nine serialisers
// (m1 m2 m3 p1 p2 p3 q1 q2 q3).
// clk_word must be ck_tx0 divided by four from the same source, with its
// rising edge within 200 ps of a ck_tx0 rising edge. A toggle from clk_word,
// sampled on the falling edge of ck_tx0, then marks the word boundary at a
// fixed ck_tx0 edge, and the lanes are captured two ck_tx0 cycles after their
// launch, which leaves about 1 ns of setup and of hold.
module tx_gearbox (
    input  logic        clk_word,
    input  logic        ck_tx0,
    input  logic        rst_n,       // released synchronously to clk_word
    input  logic [15:0] m1,
    input  logic [15:0] m2,
    input  logic [15:0] m3,
    input  logic [15:0] p1,
    input  logic [15:0] p2,
    input  logic [15:0] p3,
    input  logic [15:0] q1,
    input  logic [15:0] q2,
    input  logic [15:0] q3,
    output logic [35:0] d            // d[4*s+i] is input d_i of serialiser s
);

    // Serialiser input of the symbols of a group in time order. ser4to1 sends
    // d2, d3, d0, d1 of one launch, because it relaunches d0 and d1 on ck_tx[2].
    function automatic int launch_input(int position);
        case (position)
            0:       return 2;
            1:       return 3;
            2:       return 0;
            default: return 1;
        endcase
    endfunction

    localparam int LANES = 9;
    localparam logic [16 * LANES - 1:0] IDLE_LANES = {{96{1'b1}}, {48{1'b0}}};
    localparam logic [4 * LANES - 1:0] IDLE_LAUNCH = {{24{1'b1}}, {12{1'b0}}};

    // Word boundary marker
    logic word_toggle;

    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n)
            word_toggle <= 1'b0;
        else
            word_toggle <= ~word_toggle;
    end

    // ck_tx0 side
    logic tx_rst_n;

    reset_sync tx_reset (
        .clk        (ck_tx0),
        .rst_n      (rst_n),
        .rst_sync_n (tx_rst_n)
    );

    // Falling-edge capture keeps the toggle a quarter period away from both
    // ck_tx0 edges, so the boundary lands on the same edge for either sign of skew
    logic toggle_fall;

    always_ff @(negedge ck_tx0 or negedge tx_rst_n) begin
        if (!tx_rst_n)
            toggle_fall <= 1'b0;
        else
            toggle_fall <= word_toggle;
    end

    logic toggle_now, toggle_last;
    logic load;

    always_ff @(posedge ck_tx0 or negedge tx_rst_n) begin
        if (!tx_rst_n) begin
            toggle_now  <= 1'b0;
            toggle_last <= 1'b0;
        end else begin
            toggle_now  <= toggle_fall;
            toggle_last <= toggle_now;
        end
    end

    assign load = toggle_now ^ toggle_last;

    // Hold the word and launch one group of four symbols a cycle
    logic [16 * LANES - 1:0] hold;
    logic [1:0]              group;
    logic [4 * LANES - 1:0]  launch;

    always_comb begin
        for (int s = 0; s < LANES; s++)
            for (int j = 0; j < 4; j++)
                launch[4 * s + launch_input(j)] = hold[16 * s + 4 * group + j];
    end

    // Lanes from clk_word are captured two ck_tx0 cycles after launch (multicycle path)
    always_ff @(posedge ck_tx0 or negedge tx_rst_n) begin
        if (!tx_rst_n) begin
            hold  <= IDLE_LANES;
            group <= 2'd0;
            d     <= IDLE_LAUNCH;
        end else begin
            if (load) begin
                hold  <= {q3, q2, q1, p3, p2, p1, m3, m2, m1};
                group <= 2'd0;
            end else begin
                group <= group + 2'd1;
            end
            d <= launch;
        end
    end

endmodule
