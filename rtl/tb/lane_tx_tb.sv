`timescale 1ps/1ps

// Transmit stimulus for the transistor lane: idle, then a PRBS7 preamble word
// and data words, written as the serialiser inputs of every ck_tx0 cycle.
module lane_tx_tb;

    localparam int TX_PERIOD = 500;
    localparam int WORD_EDGES = 4;

    // ck_tx0 edges from the clk_word edge that registers a word in pam_map
    // to the launch of its first four symbols
    localparam int LAUNCH_DELAY = 3;

    // Settings
    int    idle_cycles;
    int    words;
    int    fir_setting;
    int    skew;
    string bits_name;
    string symbols_name;

    initial begin
        if (!$value$plusargs("idle=%d", idle_cycles)) idle_cycles = 16;
        if (!$value$plusargs("words=%d", words)) words = 9;
        if (!$value$plusargs("fir=%d", fir_setting)) fir_setting = 2;
        if (!$value$plusargs("skew=%d", skew)) skew = 0;
        if (!$value$plusargs("bits=%s", bits_name)) bits_name = "tx_bits.txt";
        if (!$value$plusargs("symbols=%s", symbols_name)) symbols_name = "tx_symbols.txt";

        if (idle_cycles < 0 || words < 1 || fir_setting < 0 || fir_setting > 2)
            $fatal(1, "ERROR: bad settings idle=%0d words=%0d fir=%0d",
                   idle_cycles, words, fir_setting);
        if (skew <= -200 || skew >= 200)
            $fatal(1, "ERROR: skew %0d ps is outside the gearbox's +-200 ps", skew);
    end

    // Clocks on one timebase, ck_tx0 rising at 250 + 500 k
    logic ck_tx0 = 1'b0;
    logic clk_word = 1'b0;

    always #(TX_PERIOD / 2) ck_tx0 = ~ck_tx0;

    initial begin
        #(TX_PERIOD / 2 + skew);
        forever begin
            clk_word = 1'b1;
            #(2 * TX_PERIOD);
            clk_word = 1'b0;
            #(2 * TX_PERIOD);
        end
    end

    // Design under test
    logic        rst_n = 1'b0;
    logic        send = 1'b0;
    logic        sending = 1'b0;
    logic [1:0]  fir;
    logic [31:0] prbs_word;
    logic [31:0] word_tx;
    logic [15:0] m1, m2, m3, p1, p2, p3, q1, q2, q3;
    logic [35:0] d;

    assign fir = 2'(fir_setting);
    assign word_tx = sending ? prbs_word : 32'd0;

    prbs_gen generator (
        .clk_word (clk_word),
        .rst_n    (rst_n),
        .enable   (send),
        .mode     (2'd0),
        .word     (prbs_word)
    );

    pam_map mapper (
        .clk_word (clk_word),
        .rst_n    (rst_n),
        .fir      (fir),
        .word     (word_tx),
        .m1 (m1), .m2 (m2), .m3 (m3), .p1 (p1), .p2 (p2), .p3 (p3),
        .q1 (q1), .q2 (q2), .q3 (q3)
    );

    tx_gearbox gearbox (
        .clk_word (clk_word),
        .ck_tx0   (ck_tx0),
        .rst_n    (rst_n),
        .m1 (m1), .m2 (m2), .m3 (m3), .p1 (p1), .p2 (p2), .p3 (p3),
        .q1 (q1), .q2 (q2), .q3 (q3),
        .d        (d)
    );

    // Plan, counted in clk_word edges k (ck_tx0 edge 4k) from time zero.
    // Reset is released after edge RESET_EDGES, and the idle lines must all
    // come after the pipeline has settled.
    localparam int RESET_EDGES = 4;
    localparam int SETTLED_EDGE = RESET_EDGES + 4;

    int preamble_edge;     // clk_word edge that registers the preamble in pam_map
    int preamble_line;     // ck_tx0 edge that launches preamble symbol 0
    int first_line, last_line;

    initial begin
        #1;
        preamble_edge = SETTLED_EDGE + (idle_cycles + WORD_EDGES - 1) / WORD_EDGES;
        preamble_line = WORD_EDGES * preamble_edge + LAUNCH_DELAY;
        first_line = preamble_line - idle_cycles;
        last_line = preamble_line + WORD_EDGES * words + 1;
    end

    // Word side: the generator is enabled two edges before pam_map registers
    int word_edge = 0;
    int sent = 0;
    int symbols_fd;

    always @(posedge clk_word) begin
        if (word_edge == RESET_EDGES)
            #100 rst_n = 1'b1;
    end

    always @(posedge clk_word) begin
        word_edge <= word_edge + 1;
        send <= (word_edge >= preamble_edge - 2) && (word_edge < preamble_edge - 2 + words);
        sending <= send;
    end

    always @(negedge clk_word) begin
        if (sending) begin
            for (int k = 0; k < 16; k++)
                $fwrite(symbols_fd, "%0d\n",
                        {word_tx[31 - 2 * k], word_tx[31 - 2 * k] ^ word_tx[30 - 2 * k]});
            sent++;
        end
    end

    // Serialiser inputs as launched by each ck_tx0 edge
    int tx_edge = 0;
    int bits_fd;
    logic [35:0] idle_launch;

    // Idle words are level 0, whose inverted thermometer is all ones
    assign idle_launch = {{24{fir != 2'd0}}, 12'd0};

    always @(negedge ck_tx0) begin
        if (tx_edge >= first_line && tx_edge <= last_line) begin
            if (tx_edge < preamble_line && d !== idle_launch)
                $fatal(1, "ERROR: line %0d is %b, not idle", tx_edge - first_line, d);
            for (int b = 0; b < 36; b++)
                $fwrite(bits_fd, "%b", d[b]);
            $fwrite(bits_fd, "\n");
        end
        tx_edge <= tx_edge + 1;
    end

    initial begin
        bits_fd = $fopen(bits_name, "w");
        symbols_fd = $fopen(symbols_name, "w");
        if (bits_fd == 0 || symbols_fd == 0)
            $fatal(1, "ERROR: cannot open %s or %s", bits_name, symbols_name);

        wait (tx_edge > last_line);
        if (sent != words)
            $fatal(1, "ERROR: %0d words sent, %0d expected", sent, words);
        $fclose(bits_fd);
        $fclose(symbols_fd);

        $display("lines = %0d", last_line - first_line + 1);
        $display("preamble_line = %0d", preamble_line - first_line);
        $display("preamble_input = %0d", gearbox.launch_input(0));
        $display("order = %0d %0d %0d %0d", gearbox.launch_input(0), gearbox.launch_input(1),
                 gearbox.launch_input(2), gearbox.launch_input(3));
        $finish;
    end

endmodule
