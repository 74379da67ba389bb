`timescale 1ps/1ps

// Receive check for the transistor lane: replays the comparator outputs of
// every strobe cycle through rx_gearbox, therm_decode and prbs_check.
module lane_rx_tb;

    localparam int STROBE_PERIOD = 250;
    localparam int WORD_PERIOD = 2000;
    localparam int DECISION = 40;      // comparator output after its edge
    localparam int MAX_LINES = 8 * 64;

    // Settings
    int    words;
    int    phase;
    string lines_name;
    string codes_name;

    // Comparator lines, even symbol then odd symbol
    logic [6:0] even_line [MAX_LINES];
    logic [6:0] odd_line [MAX_LINES];
    int         line_count;

    initial begin
        int    fd, length;
        string text;

        if (!$value$plusargs("words=%d", words)) words = 9;
        if (!$value$plusargs("phase=%d", phase)) phase = 613;
        if (!$value$plusargs("lines=%s", lines_name)) lines_name = "rx_lines.txt";
        if (!$value$plusargs("codes=%s", codes_name)) codes_name = "rx_codes.txt";

        if (words < 2 || words > MAX_LINES / 8)
            $fatal(1, "ERROR: words = %0d, must be 2 to %0d", words, MAX_LINES / 8);
        if (phase < 0 || phase >= WORD_PERIOD)
            $fatal(1, "ERROR: phase = %0d ps, must be 0 to %0d", phase, WORD_PERIOD - 1);

        fd = $fopen(lines_name, "r");
        if (fd == 0)
            $fatal(1, "ERROR: cannot open %s", lines_name);

        line_count = 0;
        while ($fgets(text, fd) != 0) begin
            length = text.len();
            while (length > 0 && (text[length - 1] == "\n" || text[length - 1] == "\r"))
                length--;
            if (length != 14)
                $fatal(1, "ERROR: line %0d has %0d characters, 14 expected",
                       line_count + 1, length);
            if (line_count >= 8 * words)
                $fatal(1, "ERROR: more than %0d lines in %s", 8 * words, lines_name);
            for (int c = 0; c < 14; c++) begin
                if (text[c] != "0" && text[c] != "1")
                    $fatal(1, "ERROR: line %0d character %0d is not 0 or 1",
                           line_count + 1, c + 1);
                if (c < 7)
                    even_line[line_count][c] = text[c] == "1";
                else
                    odd_line[line_count][c - 7] = text[c] == "1";
            end
            line_count++;
        end
        $fclose(fd);

        if (line_count != 8 * words)
            $fatal(1, "ERROR: %0d lines in %s, %0d expected (%0d words)",
                   line_count, lines_name, 8 * words, words);
    end

    // Strobe at 4 GHz, clk_word at 500 MHz with its own phase
    logic ck_even = 1'b0;
    logic ck_odd;
    logic clk_word = 1'b0;

    always #(STROBE_PERIOD / 2) ck_even = ~ck_even;
    assign ck_odd = ~ck_even;

    initial begin
        #1;
        #(phase);
        forever begin
            clk_word = 1'b1;
            #(WORD_PERIOD / 2);
            clk_word = 1'b0;
            #(WORD_PERIOD / 2);
        end
    end

    // Design under test
    logic         rst_n = 1'b0;
    logic [6:0]   even = '0;
    logic [6:0]   odd = '0;
    logic [111:0] symbols;
    logic         valid;
    logic [47:0]  codes;
    logic [31:0]  word_rx;
    logic         check_valid;
    logic [31:0]  errors, bits;
    logic         locked;

    rx_gearbox gearbox (
        .ck_even  (ck_even),
        .ck_odd   (ck_odd),
        .clk_word (clk_word),
        .rst_n    (rst_n),
        .even     (even),
        .odd      (odd),
        .symbols  (symbols),
        .valid    (valid)
    );

    therm_decode decoder (
        .symbols (symbols),
        .codes   (codes),
        .word    (word_rx)
    );

    prbs_check monitor (
        .clk_word (clk_word),
        .rst_n    (rst_n),
        .valid    (check_valid),
        .mode     (2'd0),
        .word     (word_rx),
        .errors   (errors),
        .bits     (bits),
        .locked   (locked)
    );

    // Reset released just after a clk_word edge
    int word_edge = 0;

    always @(posedge clk_word) begin
        word_edge <= word_edge + 1;
        if (word_edge == 3)
            #100 rst_n = 1'b1;
    end

    // Comparators: the pair of line j is decided on the strobe cycle before
    // the gearbox's first capture, so line 0 meets the first capture edge
    int pair = -1;

    always @(posedge ck_even) begin
        #(DECISION);
        if (pair >= 0 || gearbox.write_rst_n)
            pair++;
        if (pair >= 0 && pair < line_count)
            even = even_line[pair];
    end

    always @(posedge ck_odd) begin
        #(DECISION);
        if (pair >= 0 && pair < line_count)
            odd = odd_line[pair];
    end

    // Only the words of the file reach the checker
    int taken = 0;
    int codes_fd;

    assign check_valid = valid && taken < words;

    always @(posedge clk_word) begin
        if (!valid && taken > 0 && taken < words)
            $fatal(1, "ERROR: the FIFO ran empty after %0d words", taken);
        if (check_valid) begin
            for (int k = 0; k < 16; k++)
                $fwrite(codes_fd, "%0d\n", codes[3 * k +: 3]);
            taken <= taken + 1;
        end
    end

    initial begin
        codes_fd = $fopen(codes_name, "w");
        if (codes_fd == 0)
            $fatal(1, "ERROR: cannot open %s", codes_name);

        fork
            wait (taken == words);
            #((words + 16) * WORD_PERIOD);
        join_any
        if (taken != words)
            $fatal(1, "ERROR: %0d of %0d words reached the checker", taken, words);

        @(posedge clk_word);
        @(posedge clk_word);
        $fclose(codes_fd);
        $display("errors = %0d", errors);
        $display("bits = %0d", bits);
        $finish;
    end

endmodule
