`timescale 1ps/1ps

// Logic of the DQ slice on clk_word: transmit mapping, receive decoding, FFE
// and word alignment, PRBS generator and checker, registers and training.
// The lane side is one word of slice lanes out and one word of comparator
// decisions in a cycle, as tx_gearbox and rx_gearbox carry them.
module pam_core (
    input  logic         clk_word,
    input  logic         rst_n,

    input  logic         psel,
    input  logic         penable,
    input  logic         pwrite,
    input  logic [7:0]   paddr,
    input  logic [31:0]  pwdata,
    output logic [31:0]  prdata,

    input  logic [31:0]  word_tx,
    output logic [31:0]  word_rx,
    output logic [47:0]  codes,

    output logic [15:0]  m1,
    output logic [15:0]  m2,
    output logic [15:0]  m3,
    output logic [15:0]  p1,
    output logic [15:0]  p2,
    output logic [15:0]  p3,
    output logic [15:0]  q1,
    output logic [15:0]  q2,
    output logic [15:0]  q3,
    input  logic [111:0] rx_symbols,
    input  logic         rx_valid,

    input  logic         zq_up,
    output logic [4:0]   zq_pu,
    output logic [4:0]   zq_pd,
    output logic [5:0]   zq_trim,
    output logic [1:0]   zq_sel,
    output logic [111:0] trim,
    output logic         cal,
    output logic [6:0]   delay,
    output logic [2:0]   skew,
    output logic [3:0]   strobe_trim,
    output logic         ck_en,
    output logic         rx_reset,
    output logic [3:0]   base,
    output logic [3:0]   span,
    output logic [1:0]   fir,
    output logic [7:0]   status
);

    logic reset_n;

    reset_sync word_reset (
        .clk        (clk_word),
        .rst_n      (rst_n),
        .rst_sync_n (reset_n)
    );

    // Registers
    logic        start, idle, force_codes, prbs_tx;
    logic [1:0]  prbs_mode;
    logic [15:0] trained_zq, zq_codes;
    logic [111:0] trained_trim;
    logic [13:0] trained_delay, delay_codes;
    logic [7:0]  trained_ladder, ladder_codes;
    logic [17:0] trained_ffe, ffe_taps;
    logic [31:0] checker_errors, checker_bits;

    pam_regs registers (
        .clk_word       (clk_word),
        .rst_n          (reset_n),
        .psel           (psel),
        .penable        (penable),
        .pwrite         (pwrite),
        .paddr          (paddr),
        .pwdata         (pwdata),
        .prdata         (prdata),
        .start          (start),
        .idle           (idle),
        .prbs_mode      (prbs_mode),
        .force_codes    (force_codes),
        .prbs_tx        (prbs_tx),
        .fir            (fir),
        .trained_zq     (trained_zq),
        .trained_trim   (trained_trim),
        .trained_delay  (trained_delay),
        .trained_ladder (trained_ladder),
        .trained_ffe    (trained_ffe),
        .status         (status),
        .errors         (checker_errors),
        .zq             (zq_codes),
        .trim           (trim),
        .delay          (delay_codes),
        .ladder         (ladder_codes),
        .ffe            (ffe_taps)
    );

    assign {zq_trim, zq_pd, zq_pu} = zq_codes;
    assign {strobe_trim, skew, delay} = delay_codes;
    assign {span, base} = ladder_codes;

    // Receive input and decoding
    logic [111:0] symbols_in, symbols_held;
    logic         valid_in, valid_held;
    logic [47:0]  decoded_codes;
    logic [31:0]  decoded_word, raw_word;

    always_ff @(posedge clk_word or negedge reset_n) begin
        if (!reset_n) begin
            symbols_in   <= '0;
            valid_in     <= 1'b0;
            symbols_held <= '0;
            valid_held   <= 1'b0;
            codes        <= '0;
            raw_word     <= '0;
        end else begin
            symbols_in <= rx_symbols;
            valid_in   <= rx_valid;
            valid_held <= valid_in;
            if (valid_in) begin
                symbols_held <= symbols_in;
                codes        <= decoded_codes;
                raw_word     <= decoded_word;
            end
        end
    end

    therm_decode decoder (
        .symbols (symbols_in),
        .codes   (decoded_codes),
        .word    (decoded_word)
    );

    // Training figures
    logic [4:0]  trained_pu, trained_pd;
    logic [5:0]  trained_zq_trim;
    logic [6:0]  trained_delay_code;
    logic [2:0]  trained_skew;
    logic [3:0]  trained_strobe_trim, trained_base, trained_span;
    logic [3:0]  comparator;
    logic        monitor_restart, result_valid;
    logic [3:0]  even_errors, odd_errors, ones;
    logic [11:0] data_errors;
    logic signed [5:0] low_balance, high_balance;

    train_monitor monitor (
        .clk_word          (clk_word),
        .rst_n             (reset_n),
        .restart           (monitor_restart),
        .valid             (valid_held),
        .symbols           (symbols_held),
        .codes             (codes),
        .word              (raw_word),
        .comparator        (comparator),
        .result_valid      (result_valid),
        .even_errors       (even_errors),
        .odd_errors        (odd_errors),
        .ones              (ones),
        .data_errors       (data_errors),
        .low_balance       (low_balance),
        .high_balance      (high_balance)
    );

    // FFE, LMS and alignment
    logic [31:0]       decided_word, marker_pattern;
    logic              decided_valid, aligned, align_restart, align_search;
    logic signed [5:0] pre_sum, post_sum, pre_tap, post_tap;
    logic              lms_clear, lms_enable, word_rx_valid;
    logic [3:0]        offset;

    pam_ffe equaliser (
        .clk_word   (clk_word),
        .rst_n      (reset_n),
        .valid      (valid_held),
        .codes      (codes),
        .taps       (ffe_taps),
        .word       (decided_word),
        .word_valid (decided_valid),
        .pre_sum    (pre_sum),
        .post_sum   (post_sum)
    );

    pam_lms adaptation (
        .clk_word (clk_word),
        .rst_n    (reset_n),
        .clear    (lms_clear),
        .enable   (lms_enable),
        .valid    (decided_valid),
        .pre_sum  (pre_sum),
        .post_sum (post_sum),
        .pre_tap  (pre_tap),
        .post_tap (post_tap)
    );

    assign trained_ffe = {post_tap, 6'sd16, pre_tap};

    word_align aligner (
        .clk_word       (clk_word),
        .rst_n          (reset_n),
        .restart        (align_restart),
        .search         (align_search),
        .valid          (decided_valid),
        .word           (decided_word),
        .word_rx        (word_rx),
        .word_rx_valid  (word_rx_valid),
        .offset         (offset),
        .aligned        (aligned),
        .marker_pattern (marker_pattern)
    );

    // PRBS checker, held in reset until training runs it
    logic checker_run, checker_reset_n, checker_locked;

    assign checker_reset_n = reset_n & checker_run;

    prbs_check pattern_check (
        .clk_word (clk_word),
        .rst_n    (checker_reset_n),
        .valid    (word_rx_valid),
        .mode     (prbs_mode),
        .word     (word_rx),
        .errors   (checker_errors),
        .bits     (checker_bits),
        .locked   (checker_locked)
    );

    // Sequencer
    logic       send_marker, busy;
    logic [1:0] tx_mode;

    pam_train sequencer (
        .clk_word          (clk_word),
        .rst_n             (reset_n),
        .start             (start),
        .prbs_mode         (prbs_mode),
        .zq_up             (zq_up),
        .result_valid      (result_valid),
        .even_errors       (even_errors),
        .odd_errors        (odd_errors),
        .ones              (ones),
        .data_errors       (data_errors),
        .low_balance       (low_balance),
        .high_balance      (high_balance),
        .aligned           (aligned),
        .checker_locked    (checker_locked),
        .checker_errors    (checker_errors),
        .checker_bits      (checker_bits),
        .zq_pu             (trained_pu),
        .zq_pd             (trained_pd),
        .zq_trim           (trained_zq_trim),
        .trim              (trained_trim),
        .delay             (trained_delay_code),
        .skew              (trained_skew),
        .strobe_trim       (trained_strobe_trim),
        .base              (trained_base),
        .span              (trained_span),
        .zq_sel            (zq_sel),
        .cal               (cal),
        .ck_en             (ck_en),
        .rx_reset          (rx_reset),
        .comparator        (comparator),
        .monitor_restart   (monitor_restart),
        .send_marker       (send_marker),
        .tx_mode           (tx_mode),
        .align_restart     (align_restart),
        .align_search      (align_search),
        .lms_clear         (lms_clear),
        .lms_enable        (lms_enable),
        .checker_run       (checker_run),
        .status            (status)
    );

    assign trained_zq = {trained_zq_trim, trained_pd, trained_pu};
    assign trained_delay = {trained_strobe_trim, trained_skew, trained_delay_code};
    assign trained_ladder = {trained_span, trained_base};
    assign busy = status[5];

    // Transmit
    logic [31:0] prbs_word, tx_word;

    prbs_gen generator (
        .clk_word (clk_word),
        .rst_n    (reset_n),
        .enable   (1'b1),
        .mode     (busy ? tx_mode : prbs_mode),
        .word     (prbs_word)
    );

    always_comb begin
        if (busy)
            tx_word = send_marker ? marker_pattern : prbs_word;
        else
            tx_word = prbs_tx ? prbs_word : word_tx;
    end

    pam_map mapper (
        .clk_word (clk_word),
        .rst_n    (reset_n),
        .fir      (fir),
        .word     (tx_word),
        .m1       (m1),
        .m2       (m2),
        .m3       (m3),
        .p1       (p1),
        .p2       (p2),
        .p3       (p3),
        .q1       (q1),
        .q2       (q2),
        .q3       (q3)
    );

endmodule
