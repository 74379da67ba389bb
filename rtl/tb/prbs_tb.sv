`timescale 1ps/1ps

// prbs_gen into prbs_check on one clock, with an optional flipped bit or a
// stream of zeros in between. Writes every generated word as 32 characters.
module prbs_tb;

    int    mode_setting;
    int    words;
    int    flip;
    int    zeros;
    string bits_name;

    initial begin
        if (!$value$plusargs("mode=%d", mode_setting)) mode_setting = 0;
        if (!$value$plusargs("words=%d", words)) words = 12;
        if (!$value$plusargs("flip=%d", flip)) flip = -1;
        if (!$value$plusargs("zeros=%d", zeros)) zeros = 0;
        if (!$value$plusargs("bits=%s", bits_name)) bits_name = "prbs_bits.txt";
        if (mode_setting < 0 || mode_setting > 3 || words < 1)
            $fatal(1, "ERROR: bad settings mode=%0d words=%0d", mode_setting, words);
    end

    logic clk_word = 1'b0;

    always #1000 clk_word = ~clk_word;

    logic        rst_n = 1'b0;
    logic        enable = 1'b0;
    logic        valid = 1'b0;
    logic [1:0]  mode;
    logic [31:0] word, received;
    logic [31:0] errors, bits;
    logic        locked;
    int          word_index = 0;

    assign mode = mode_setting[1:0];

    prbs_gen generator (
        .clk_word (clk_word),
        .rst_n    (rst_n),
        .enable   (enable),
        .mode     (mode),
        .word     (word)
    );

    // Bit n of the stream is word n / 32, bit 31 - n % 32
    always_comb begin
        received = zeros ? 32'd0 : word;
        if (flip >= 0 && flip / 32 == word_index)
            received[31 - flip % 32] = ~received[31 - flip % 32];
    end

    prbs_check monitor (
        .clk_word (clk_word),
        .rst_n    (rst_n),
        .valid    (valid),
        .mode     (mode),
        .word     (received),
        .errors   (errors),
        .bits     (bits),
        .locked   (locked)
    );

    int bits_fd;
    int lock_word = -1;

    initial begin
        bits_fd = $fopen(bits_name, "w");
        if (bits_fd == 0)
            $fatal(1, "ERROR: cannot open %s", bits_name);

        repeat (3) @(posedge clk_word);
        rst_n <= 1'b1;
        @(posedge clk_word);
        enable <= 1'b1;
        @(posedge clk_word);
        valid <= 1'b1;

        repeat (words) begin
            @(negedge clk_word);
            for (int b = 31; b >= 0; b--)
                $fwrite(bits_fd, "%b", word[b]);
            $fwrite(bits_fd, "\n");
            @(posedge clk_word);
            word_index <= word_index + 1;
            if (locked && lock_word < 0)
                lock_word = word_index - 1;
        end
        valid <= 1'b0;
        enable <= 1'b0;
        @(posedge clk_word);
        if (locked && lock_word < 0)
            lock_word = word_index - 1;
        @(negedge clk_word);

        $fclose(bits_fd);
        $display("errors = %0d", errors);
        $display("bits = %0d", bits);
        $display("locked = %0d", locked);
        $display("lock_word = %0d", lock_word);
        $finish;
    end

endmodule
