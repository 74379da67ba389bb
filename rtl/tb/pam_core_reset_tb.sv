`timescale 1ps/1ps

// Reset test of pam_core: every input at a defined level, reset held for a
// few words and released, then every output bit and every register read back
// is checked for x or z on each word. Prints the number of outputs found
// unknown.
module pam_core_reset_tb;

    localparam int WORD_PERIOD = 2000;
    localparam int RESET_WORDS = 4;
    localparam int RUN_WORDS = 64;

    logic clk_word = 1'b0;

    always #(WORD_PERIOD / 2) clk_word = ~clk_word;

    logic         rst_n;
    logic         psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [7:0]   paddr = '0;
    logic [31:0]  pwdata = '0;
    logic [31:0]  word_tx = 32'h0123_4567;
    logic [111:0] rx_symbols = '0;
    logic         rx_valid = 1'b0;
    logic         zq_up = 1'b0;

    logic [31:0] prdata, word_rx;
    logic [47:0] codes;
    logic [15:0] m1, m2, m3, p1, p2, p3, q1, q2, q3;
    logic [4:0]  zq_pu, zq_pd;
    logic [5:0]  zq_trim;
    logic [1:0]  zq_sel;
    logic [111:0] trim;
    logic        cal, ck_en, rx_reset;
    logic [1:0]  fir;
    logic [6:0]  delay;
    logic [2:0]  skew;
    logic [3:0]  strobe_trim, base, span;
    logic [7:0]  status;

    pam_core dut (.*);

    // Outputs by name, with their values as one vector
    localparam int OUTPUTS = 27;
    string names [OUTPUTS] = '{"prdata", "word_rx", "codes", "m1", "m2", "m3", "p1", "p2",
                               "p3", "q1", "q2", "q3", "zq_pu", "zq_pd", "zq_trim", "zq_sel", "trim", "cal",
                               "delay", "skew", "strobe_trim", "ck_en", "rx_reset", "base",
                               "span", "fir", "status"};
    logic [OUTPUTS - 1:0] unknown = '0;

    task automatic check_outputs();
        logic [111:0] values [OUTPUTS];

        values = '{112'(prdata), 112'(word_rx), 112'(codes), 112'(m1), 112'(m2), 112'(m3), 112'(p1),
                   112'(p2), 112'(p3), 112'(q1), 112'(q2), 112'(q3), 112'(zq_pu), 112'(zq_pd), 112'(zq_trim), 112'(zq_sel), trim,
                   112'(cal), 112'(delay), 112'(skew), 112'(strobe_trim), 112'(ck_en),
                   112'(rx_reset), 112'(base), 112'(span), 112'(fir), 112'(status)};
        for (int i = 0; i < OUTPUTS; i++)
            if ($isunknown(values[i]) && !unknown[i]) begin
                unknown[i] = 1'b1;
                $display("unknown output %s = %b at %0t ps", names[i], values[i], $time);
            end
    endtask

    int count;
    int no_reset;

    // +no_reset=1 never asserts reset, which must leave outputs unknown
    initial begin
        if (!$value$plusargs("no_reset=%d", no_reset)) no_reset = 0;
        rst_n = 1'b1;
        #(WORD_PERIOD / 4) rst_n = no_reset ? 1'b1 : 1'b0;

        // Reset held
        repeat (RESET_WORDS) begin
            @(negedge clk_word);
            check_outputs();
        end
        rst_n = 1'b1;

        // Running with fixed inputs, then every register read back
        repeat (RUN_WORDS) begin
            @(negedge clk_word);
            check_outputs();
        end
        for (int address = 0; address < 8'h60; address += 4) begin
            psel = 1'b1;
            paddr = 8'(address);
            @(negedge clk_word);
            check_outputs();
            penable = 1'b1;
            @(negedge clk_word);
            check_outputs();
            psel = 1'b0;
            penable = 1'b0;
        end

        count = 0;
        for (int i = 0; i < OUTPUTS; i++)
            count += unknown[i];
        $display("unknown_outputs = %0d", count);
        $finish;
    end

endmodule
