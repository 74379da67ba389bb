`timescale 1ps/1ps

// Training sequencer. It calibrates the ZQ comparator and both ZQ codes,
// trims every comparator's offset, sweeps the strobe delay, aligns words and
// then adapts the ladder, the data thresholds and the FFE before a PRBS check.
// The sweep, alignment, ladder and centring run twice, the second time on the
// thresholds that the first pass centred. Every state has its own time-out, and a search that ends on a range end or
// a sweep window under four codes ends in FAIL with the state in status.
//
//   state  name     status   FAIL status  ends in FAIL on
//   0      idle     8'h00    -            -
//   1      zq_trim  8'h21    8'h81        time-out, trim magnitude 31
//   2      zq_pu    8'h22    8'h82        time-out, last weak pull-up code 0 or 31
//   3      zq_pd    8'h23    8'h83        time-out, last weak pull-down code 0 or 31
//   4      offset   8'h24    8'h84        time-out, any comparator trim magnitude 127
//   5      sweep    8'h25    8'h85        time-out, even window or the odd window
//                                         that overlaps it under 4 codes
//   6      skew     8'h26    8'h86        time-out, odd window under 4 codes at the
//                                         second skew, an error at the chosen delay
//                                         (a skew at its end sends training back to
//                                         state 5 with strobe trim 4, then 0 or 12)
//   7      align    8'h27    8'h87        time-out (no marker at one offset twice)
//   8      ladder   8'h28    8'h88        time-out, base or span code 0 or 15
//   9      centre   8'h29    8'h89        time-out, an error at the offset trim, a
//                                         window under 12 codes or reaching -127 or 127
//   10     lms      8'h2A    8'h8A        time-out
//   11     check    8'h2B    8'h8B        time-out (no lock and 64 checked words),
//                                         any error in the checked words
//   12     done     8'h4C    -            -
//   13     fail     -        -            (status shows the state that failed)
//   14, 15 kept for idle and wake
//
// status = {fail, done, busy, state}, and in FAIL the state field holds the
// state that failed.
module pam_train (
    input  logic        clk_word,
    input  logic        rst_n,
    input  logic        start,
    input  logic [1:0]  prbs_mode,        // pattern of the final check

    // Lane inputs and training figures
    input  logic        zq_up,
    input  logic        result_valid,
    input  logic [3:0]  even_errors,
    input  logic [3:0]  odd_errors,
    input  logic [3:0]  ones,
    input  logic [11:0] data_errors,
    input  logic signed [5:0] low_balance,
    input  logic signed [5:0] high_balance,
    input  logic        aligned,
    input  logic        checker_locked,
    input  logic [31:0] checker_errors,
    input  logic [31:0] checker_bits,

    // Trained codes
    output logic [4:0]  zq_pu,
    output logic [4:0]  zq_pd,
    output logic [5:0]  zq_trim,
    output logic [111:0] trim,
    output logic [6:0]  delay,
    output logic [2:0]  skew,
    output logic [3:0]  strobe_trim,
    output logic [3:0]  base,
    output logic [3:0]  span,

    // Lane and datapath control
    output logic [1:0]  zq_sel,
    output logic        cal,
    output logic        ck_en,
    output logic        rx_reset,
    output logic [3:0]  comparator,
    output logic        monitor_restart,
    output logic        send_marker,
    output logic [1:0]  tx_mode,
    output logic        align_restart,
    output logic        align_search,
    output logic        lms_clear,
    output logic        lms_enable,
    output logic        checker_run,
    output logic [7:0]  status
);

    // States
    localparam logic [4:0] IDLE    = 5'd0;
    localparam logic [4:0] ZQ_TRIM = 5'd1;
    localparam logic [4:0] ZQ_PU   = 5'd2;
    localparam logic [4:0] ZQ_PD   = 5'd3;
    localparam logic [4:0] OFFSET  = 5'd4;
    localparam logic [4:0] SWEEP   = 5'd5;
    localparam logic [4:0] SKEW    = 5'd6;
    localparam logic [4:0] ALIGN   = 5'd7;
    localparam logic [4:0] LADDER  = 5'd8;
    localparam logic [4:0] CENTRE  = 5'd9;
    localparam logic [4:0] LMS     = 5'd10;
    localparam logic [4:0] CHECK   = 5'd11;
    localparam logic [4:0] DONE    = 5'd12;
    localparam logic [4:0] FAIL    = 5'd13;

    // Steps within a state
    localparam logic [3:0] BEGIN   = 4'd0;
    localparam logic [3:0] ZQ_WAIT = 4'd1;
    localparam logic [3:0] CLOSE   = 4'd2;
    localparam logic [3:0] CHANGE  = 4'd3;
    localparam logic [3:0] OPEN    = 4'd4;
    localparam logic [3:0] RESET   = 4'd5;
    localparam logic [3:0] SKIP    = 4'd6;
    localparam logic [3:0] MEASURE = 4'd7;
    localparam logic [3:0] DECIDE  = 4'd8;
    localparam logic [3:0] HOLD    = 4'd9;

    // Words skipped after any code change cover the lane's and our own latency
    localparam logic [7:0] SKIP_WORDS   = 8'd8;
    localparam logic [7:0] OFFSET_WORDS = 8'd4;
    localparam logic [7:0] SWEEP_WORDS  = 8'd32;
    localparam logic [7:0] LADDER_WORDS = 8'd8;
    localparam logic [7:0] CENTRE_WORDS = 8'd64;
    localparam logic [5:0] LADDER_STEPS = 6'd32;
    localparam logic [10:0] LMS_WORDS   = 11'd1024;
    localparam logic signed [9:0] DEAD_ZONE = 10'sd8;
    localparam logic [31:0] CHECK_BITS  = 32'd2048;   // 64 words after lock

    // Reset codes
    localparam logic [4:0] ZQ_START     = 5'd16;
    localparam logic [6:0] DELAY_START  = 7'd64;
    localparam logic [2:0] SKEW_START   = 3'd4;
    localparam logic [3:0] STROBE_START = 4'd8;
    localparam logic [3:0] BASE_START   = 4'd9;
    localparam logic [3:0] SPAN_START   = 4'd9;

    function automatic logic [15:0] time_limit(logic [4:0] of_state);
        case (of_state)
            ZQ_TRIM, ZQ_PU, ZQ_PD, ALIGN, CHECK: return 16'd1023;
            OFFSET:                              return 16'd4095;
            LADDER, LMS:                         return 16'd2047;
            SWEEP, SKEW:                         return 16'd16383;
            CENTRE:                              return 16'd32767;
            default:                             return 16'hFFFF;
        endcase
    endfunction

    // Comparator trims are sign and magnitude, and bit 7 set raises the
    // comparator's threshold, so as a signed value a trim with bit 7 set is
    // positive. The ZQ trim keeps the same form on six bits.
    function automatic logic [7:0] to_trim(logic signed [8:0] value);
        return value > 0 ? {1'b1, value[6:0]} : {1'b0, 7'(-value)};
    endfunction

    function automatic logic signed [8:0] from_trim(logic [7:0] code);
        return code[7] ? 9'($signed({2'b00, code[6:0]})) : -9'($signed({2'b00, code[6:0]}));
    endfunction

    logic [4:0]  state, failed_state;
    logic [3:0]  step;
    logic [15:0] elapsed;
    logic [7:0]  wait_left;
    logic [7:0]  skip_left;
    logic [7:0]  words_left;
    logic [7:0]  measure_words;

    // Measurement totals
    logic [8:0]        even_total, odd_total, ones_total;
    logic [11:0]       wrong_total [3];
    logic signed [9:0] low_total, high_total;
    logic [3:0]        zq_ones;

    // Searches
    logic [2:0]  bit_index;
    logic        sign_found;
    logic        reference;
    logic [6:0]  magnitude;
    logic        odd_side;
    logic [6:0]  band_last;
    logic [6:0]  code;
    logic        second_sweep;
    logic        final_point;
    logic [1:0]  trim_attempt;
    logic        second_pass;   // the sweep and centring run again on centred thresholds
    logic        trim_rises;
    logic signed [9:0] first_shift;
    logic [2:0]  second_skew;
    logic [5:0]  ladder_steps;
    logic [3:0]  base_best, span_best;
    logic [9:0]  low_best, high_best;
    logic [10:0] lms_words;

    // Sweep windows
    logic [7:0] even_run_start, even_run_length, even_best_start, even_best_length;
    logic [7:0] odd_run_start, odd_run_length, odd_best_start, odd_best_length;
    logic [7:0] odd_last_start, odd_last_length;
    logic [8:0] even_centre, odd_centre_first;   // twice the centre code

    logic [8:0] odd_centre;
    assign odd_centre = {odd_best_start, 1'b0} + {1'b0, odd_best_length} - 9'd1;

    // Skew that brings the odd centre onto the even centre. The odd centre
    // moved from odd_centre_first by drop over (second_skew - 4) steps, so the
    // best skew s minimises |shift * (second_skew - 4) - (s - 4) * drop|.
    logic [2:0]         best_skew;
    logic signed [12:0] best_miss;
    logic               skew_saturated;

    always_comb begin
        logic signed [12:0] shift, drop, wanted, miss;

        shift = 13'($signed({1'b0, odd_centre_first})) - 13'($signed({1'b0, even_centre}));
        drop = 13'($signed({1'b0, odd_centre_first})) - 13'($signed({1'b0, odd_centre}));
        wanted = shift * (13'($signed({1'b0, second_skew})) - 13'sd4);
        best_skew = SKEW_START;
        best_miss = 13'sd4095;
        for (int s = 0; s < 8; s++) begin
            miss = wanted - 13'(s - 4) * drop;
            if (miss < 0)
                miss = -miss;
            if (miss < best_miss) begin
                best_miss = miss;
                best_skew = 3'(s);
            end
        end
    end

    // A skew at its end that still misses by more than a code needs another strobe trim
    assign skew_saturated = second_sweep && (best_skew == 3'd0 || best_skew == 3'd7)
                            && best_miss > (second_skew == 3'd7 ? 13'sd6 : 13'sd8);

    // Strobe trims tried in turn: 8, then 4, then 0 if 4 brought the odd
    // centre closer and 12 if it did not
    function automatic logic [3:0] trial_trim(logic [1:0] attempt, logic rises);
        case (attempt)
            2'd1:    return 4'd4;
            2'd2:    return rises ? 4'd12 : 4'd0;
            default: return STROBE_START;
        endcase
    endfunction

    function automatic logic [9:0] magnitude_of(logic signed [9:0] value);
        return value < 0 ? -value : value;
    endfunction

    // Decisions of a measurement
    logic zq_decision, comparator_decision;

    assign zq_decision = zq_ones > 4'd4;
    assign comparator_decision = ones_total > {1'b0, measure_words, 2'b00};   // more than half of 8 a word

    logic pu_keep, pd_keep, trim_keep;

    assign pu_keep = !zq_decision;
    assign pd_keep = zq_decision;

    always_comb begin
        trim_keep = 1'b0;
        case (state)
            ZQ_TRIM: trim_keep = zq_decision == reference;
            OFFSET:  trim_keep = comparator_decision == reference;
            default: trim_keep = 1'b0;
        endcase
    end

    // The ZQ searches use the low five bits of magnitude and candidate
    logic [6:0] candidate, trim_result;
    logic [4:0] zq_result, zq_code;
    logic       zq_at_end;

    assign candidate = magnitude | (7'd1 << bit_index);
    assign zq_result = ((state == ZQ_PU) ? pu_keep : pd_keep) ? candidate[4:0] : magnitude[4:0];
    assign trim_result = trim_keep ? candidate : magnitude;

    // The search finds the last code judged weak, and we keep the next one, the
    // first judged strong. The legs' slope impedance at the pad reads above the
    // replica's V/I ratio at half the supply, so the stronger of the two codes
    // around the trip centres the driver states in 45 to 55 ohm. A last weak
    // code of 0 (code 0 never tried) or 31 (no strong code) is kept as it is
    // and ends in FAIL, so a trained code runs from 2 to 31.
    assign zq_at_end = zq_result == 5'd0 || zq_result == 5'd31;
    assign zq_code = zq_at_end ? zq_result : zq_result + 5'd1;

    // Even centre less odd centre, both doubled
    logic [8:0]        even_centre_now;
    logic signed [9:0] centre_shift;

    assign even_centre_now = {even_best_start, 1'b0} + {1'b0, even_best_length} - 9'd1;
    assign centre_shift = $signed({1'b0, even_centre_now}) - $signed({1'b0, odd_centre});

    // Runs of a sweep: clean is the measurement that just ended
    logic       even_clean, odd_clean;
    logic [7:0] even_length_next, odd_length_next;

    assign even_clean = even_total == '0;
    assign odd_clean = odd_total == '0;
    assign even_length_next = even_clean ? even_run_length + 8'd1 : 8'd0;
    assign odd_length_next = odd_clean ? odd_run_length + 8'd1 : 8'd0;

    logic [7:0] even_start_next, odd_start_next;

    assign even_start_next = even_run_length == 0 ? {1'b0, code} : even_run_start;
    assign odd_start_next = odd_run_length == 0 ? {1'b0, code} : odd_run_start;

    // The first sweep keeps the odd window that overlaps the even window. Each ADC sees
    // an eye every unit interval, so the longest odd window alone can lie one interval
    // away from the even one, and no skew brings the two together.
    logic       even_new;
    logic [7:0] even_window_start, even_window_end;
    logic [7:0] odd_prior_start, odd_prior_length, odd_pick_start, odd_pick_length;
    logic       odd_now_near, odd_prior_near, odd_best_near;

    function automatic logic overlaps(logic [7:0] start, logic [7:0] length,
                                      logic [7:0] from, logic [7:0] to);
        return length != 0 && start <= to && start + length - 8'd1 >= from;
    endfunction

    assign even_new = even_clean && even_length_next > even_best_length;
    assign even_window_start = even_new ? even_start_next : even_best_start;
    assign even_window_end = even_new ? {1'b0, code} : even_best_start + even_best_length - 8'd1;
    assign odd_prior_start = !odd_clean && odd_run_length != 0 ? odd_run_start : odd_last_start;
    assign odd_prior_length = !odd_clean && odd_run_length != 0 ? odd_run_length : odd_last_length;

    always_comb begin
        odd_now_near = odd_clean && (even_new || even_best_length != 0)
                       && overlaps(odd_start_next, odd_length_next, even_window_start, even_window_end);
        odd_prior_near = (even_new || even_best_length != 0)
                         && overlaps(odd_prior_start, odd_prior_length, even_window_start, even_window_end);
        odd_best_near = (even_new || even_best_length != 0)
                        && overlaps(odd_best_start, odd_best_length, even_window_start, even_window_end);
        odd_pick_start = odd_best_near ? odd_best_start : '0;
        odd_pick_length = odd_best_near ? odd_best_length : '0;
        if (odd_prior_near && odd_prior_length > odd_pick_length) begin
            odd_pick_start = odd_prior_start;
            odd_pick_length = odd_prior_length;
        end
        if (odd_now_near && odd_length_next > odd_pick_length) begin
            odd_pick_start = odd_start_next;
            odd_pick_length = odd_length_next;
        end
    end

    // Trim scans of the three data comparators of one ADC, side by side. Each
    // steps up from its offset trim four codes at a time to its first error,
    // finds that edge to one code in two halvings, does the same downwards, and
    // settles midway between the edges. Four codes a step keep the scan as long
    // as with the coarse trim, and the halvings give the fine bits their use.
    localparam logic [2:0] UP = 3'd0, UP_FINE = 3'd1, DOWN = 3'd2, DOWN_FINE = 3'd3, SETTLED = 3'd4;
    localparam logic signed [8:0] TRIM_TOP    = 9'sd127;
    localparam logic signed [8:0] COARSE_STEP = 9'sd4;
    localparam logic signed [8:0] NARROWEST   = 9'sd12;

    // Threshold shift of a trim code in sixteenths of the least step at small
    // positive codes. The capacitive trim is stronger below zero and compresses
    // past 24 codes (own trim curves at ss and tt, codes -48 to 48), so the
    // midpoint of two edge codes is not the midpoint of their thresholds. A
    // pair of edges at -4 and 52 would leave the threshold 1.5 mV high at ss.
    function automatic logic signed [13:0] shift_of(logic signed [8:0] value);
        logic [13:0] size, low, mid, high, total;

        size  = value < 0 ? 14'(-value) : 14'(value);
        low   = size > 14'd24 ? 14'd24 : size;
        mid   = size > 14'd48 ? 14'd24 : size > 14'd24 ? size - 14'd24 : 14'd0;
        high  = size > 14'd48 ? size - 14'd48 : 14'd0;
        total = value < 0 ? 14'd19 * low + 14'd16 * mid + 14'd14 * high
                         : 14'd16 * low + 14'd14 * mid + 14'd14 * high;
        return value < 0 ? -$signed(total) : $signed(total);
    endfunction

    // Code whose shift lies nearest the middle of the two edges' shifts, searched
    // within eight codes of their middle code
    function automatic logic signed [8:0] middle(logic signed [8:0] upper, logic signed [8:0] lower);
        logic signed [14:0] target, miss, closest;
        logic signed [8:0]  halfway, trial, best;

        target    = 15'(shift_of(upper)) + 15'(shift_of(lower));
        halfway   = (upper + lower) >>> 1;
        best      = halfway;
        closest = 15'sd16383;
        for (int k = -8; k <= 8; k++) begin
            trial = halfway + 9'(k);
            miss = 15'(shift_of(trial)) * 15'sd2 - target;
            if (miss < 0)
                miss = -miss;
            if (trial >= lower && trial <= upper && miss < closest) begin
                closest = miss;
                best = trial;
            end
        end
        return best;
    endfunction

    logic [2:0]        scan_phase [3];
    logic signed [8:0] scan_now [3], scan_start [3], scan_upper [3], scan_lower [3];
    logic              scan_half [3];
    logic [2:0]        phase_next [3];
    logic signed [8:0] now_next [3], upper_next [3], lower_next [3], trim_next [3];
    logic              half_next [3];
    logic              scan_failed, scan_settled;

    always_comb begin
        logic clean;

        scan_failed = 1'b0;
        scan_settled = 1'b1;
        for (int d = 0; d < 3; d++) begin
            clean = wrong_total[d] == '0;
            phase_next[d] = scan_phase[d];
            now_next[d] = scan_now[d];
            upper_next[d] = scan_upper[d];
            lower_next[d] = scan_lower[d];
            half_next[d] = scan_half[d];
            case (scan_phase[d])
                UP: begin
                    if (clean) begin
                        upper_next[d] = scan_now[d];
                        if (scan_now[d] > TRIM_TOP - COARSE_STEP)
                            scan_failed = 1'b1;
                        now_next[d] = scan_now[d] + COARSE_STEP;
                    end else if (scan_now[d] == scan_start[d] || scan_start[d] < COARSE_STEP - TRIM_TOP) begin
                        scan_failed = 1'b1;
                    end else begin
                        phase_next[d] = UP_FINE;
                        half_next[d] = 1'b1;
                        now_next[d] = scan_upper[d] + 9'sd2;
                    end
                end
                UP_FINE: begin
                    if (clean)
                        upper_next[d] = scan_now[d];
                    if (scan_half[d]) begin
                        half_next[d] = 1'b0;
                        now_next[d] = upper_next[d] + 9'sd1;
                    end else begin
                        phase_next[d] = DOWN;
                        now_next[d] = scan_start[d] - COARSE_STEP;
                    end
                end
                DOWN: begin
                    if (clean) begin
                        lower_next[d] = scan_now[d];
                        if (scan_now[d] < COARSE_STEP - TRIM_TOP)
                            scan_failed = 1'b1;
                        now_next[d] = scan_now[d] - COARSE_STEP;
                    end else begin
                        phase_next[d] = DOWN_FINE;
                        half_next[d] = 1'b1;
                        now_next[d] = scan_lower[d] - 9'sd2;
                    end
                end
                DOWN_FINE: begin
                    if (clean)
                        lower_next[d] = scan_now[d];
                    if (scan_half[d]) begin
                        half_next[d] = 1'b0;
                        now_next[d] = lower_next[d] - 9'sd1;
                    end else begin
                        phase_next[d] = SETTLED;
                        if (scan_upper[d] - lower_next[d] < NARROWEST)
                            scan_failed = 1'b1;
                    end
                end
                default: ;
            endcase
            if (phase_next[d] != SETTLED)
                scan_settled = 1'b0;
            trim_next[d] = phase_next[d] == SETTLED ? middle(upper_next[d], lower_next[d]) : now_next[d];
        end
    end

    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n) begin
            state            <= IDLE;
            failed_state     <= IDLE;
            step             <= BEGIN;
            elapsed          <= '0;
            wait_left        <= '0;
            skip_left        <= '0;
            words_left       <= '0;
            measure_words    <= '0;
            even_total       <= '0;
            odd_total        <= '0;
            ones_total       <= '0;
            low_total        <= '0;
            high_total       <= '0;
            zq_ones          <= '0;
            bit_index        <= '0;
            sign_found       <= 1'b0;
            reference        <= 1'b0;
            magnitude        <= '0;
            odd_side         <= 1'b0;
            band_last        <= 7'd127;
            for (int d = 0; d < 3; d++) begin
                wrong_total[d] <= '0;
                scan_phase[d]  <= UP;
                scan_now[d]    <= '0;
                scan_half[d]   <= 1'b0;
                scan_start[d]  <= '0;
                scan_upper[d]  <= '0;
                scan_lower[d]  <= '0;
            end
            code             <= '0;
            second_sweep     <= 1'b0;
            final_point      <= 1'b0;
            trim_attempt     <= '0;
            second_pass      <= 1'b0;
            trim_rises       <= 1'b0;
            first_shift      <= '0;
            second_skew      <= SKEW_START;
            ladder_steps     <= '0;
            base_best        <= BASE_START;
            span_best        <= SPAN_START;
            low_best         <= '0;
            high_best        <= '0;
            lms_words        <= '0;
            even_run_start   <= '0;
            even_run_length  <= '0;
            even_best_start  <= '0;
            even_best_length <= '0;
            odd_run_start    <= '0;
            odd_run_length   <= '0;
            odd_best_start   <= '0;
            odd_best_length  <= '0;
            odd_last_start   <= '0;
            odd_last_length  <= '0;
            even_centre      <= '0;
            odd_centre_first <= '0;
            zq_pu            <= ZQ_START;
            zq_pd            <= ZQ_START;
            zq_trim          <= '0;
            trim             <= '0;
            delay            <= DELAY_START;
            skew             <= SKEW_START;
            strobe_trim      <= STROBE_START;
            base             <= BASE_START;
            span             <= SPAN_START;
            zq_sel           <= 2'd0;
            cal              <= 1'b0;
            ck_en            <= 1'b1;
            rx_reset         <= 1'b0;
            comparator       <= '0;
            monitor_restart  <= 1'b0;
            send_marker      <= 1'b0;
            tx_mode          <= 2'd0;
            align_restart    <= 1'b0;
            align_search     <= 1'b0;
            lms_clear        <= 1'b0;
            lms_enable       <= 1'b0;
            checker_run      <= 1'b0;
        end else begin
            monitor_restart <= 1'b0;
            align_restart   <= 1'b0;
            lms_clear       <= 1'b0;
            elapsed         <= elapsed + 16'd1;

            // Shared steps: waits, the delay change and the measurement
            case (step)
                ZQ_WAIT: begin
                    wait_left <= wait_left - 8'd1;
                    if (wait_left <= 8'd8 && zq_up)
                        zq_ones <= zq_ones + 4'd1;
                    if (wait_left == 8'd1)
                        step <= DECIDE;
                end
                // The clock buffers stay closed around every delay or skew change
                CLOSE: begin
                    ck_en <= 1'b0;
                    wait_left <= wait_left - 8'd1;
                    if (wait_left == 8'd1) begin
                        step <= CHANGE;
                        wait_left <= 8'd2;
                    end
                end
                CHANGE: begin
                    delay <= code;
                    strobe_trim <= trial_trim(trim_attempt, trim_rises);
                    skew <= final_point ? (second_sweep ? best_skew : SKEW_START)
                                        : (state == SKEW ? second_skew : SKEW_START);
                    if (final_point)
                        delay <= 7'((even_centre + 9'd1) >> 1);
                    wait_left <= wait_left - 8'd1;
                    if (wait_left == 8'd1) begin
                        step <= OPEN;
                        wait_left <= 8'd2;
                    end
                end
                OPEN: begin
                    ck_en <= 1'b1;
                    wait_left <= wait_left - 8'd1;
                    if (wait_left == 8'd1) begin
                        step <= RESET;
                        wait_left <= 8'd2;
                    end
                end
                RESET: begin
                    rx_reset <= 1'b1;
                    monitor_restart <= 1'b1;
                    wait_left <= wait_left - 8'd1;
                    if (wait_left == 8'd1) begin
                        rx_reset <= 1'b0;
                        step <= SKIP;
                        skip_left <= SKIP_WORDS;
                    end
                end
                SKIP: begin
                    if (result_valid) begin
                        skip_left <= skip_left - 8'd1;
                        if (skip_left == 8'd1) begin
                            step        <= MEASURE;
                            words_left  <= measure_words;
                            even_total  <= '0;
                            odd_total   <= '0;
                            ones_total  <= '0;
                            for (int d = 0; d < 3; d++)
                                wrong_total[d] <= '0;
                            low_total   <= '0;
                            high_total  <= '0;
                        end
                    end
                end
                MEASURE: begin
                    if (result_valid) begin
                        even_total  <= even_total + 9'(even_errors);
                        odd_total   <= odd_total + 9'(odd_errors);
                        ones_total  <= ones_total + 9'(ones);
                        for (int d = 0; d < 3; d++)
                            wrong_total[d] <= wrong_total[d] + 12'(data_errors[4 * d +: 4]);
                        low_total   <= low_total + 10'(low_balance);
                        high_total  <= high_total + 10'(high_balance);
                        words_left  <= words_left - 8'd1;
                        if (words_left == 8'd1)
                            step <= DECIDE;
                    end
                end
                default: ;
            endcase

            // Per-state work at BEGIN and DECIDE
            case (state)
                IDLE, DONE, FAIL: begin
                    elapsed <= '0;
                    step <= BEGIN;
                end

                ZQ_TRIM: begin
                    if (step == BEGIN) begin
                        zq_sel     <= 2'd0;
                        zq_trim    <= '0;
                        sign_found <= 1'b0;
                        magnitude  <= '0;
                        bit_index  <= 3'd4;
                        zq_ones    <= '0;
                        wait_left  <= 8'd24;
                        step       <= ZQ_WAIT;
                    end else if (step == DECIDE) begin
                        zq_ones   <= '0;
                        wait_left <= 8'd24;
                        step      <= ZQ_WAIT;
                        if (!sign_found) begin
                            // A comparator at 1 needs a higher threshold, so bit 5
                            sign_found <= 1'b1;
                            reference  <= zq_decision;
                            zq_trim    <= {zq_decision, 5'd0} | 6'(5'd1 << 4);
                        end else begin
                            if (trim_keep)
                                magnitude <= candidate;
                            if (bit_index == 3'd0) begin
                                zq_trim <= {reference, trim_result[4:0]};
                                if (trim_result[4:0] == 5'd31)
                                    fail_in(ZQ_TRIM);
                                else
                                    enter(ZQ_PU);
                            end else begin
                                bit_index <= bit_index - 3'd1;
                                zq_trim <= {reference, trim_result[4:0] | (5'd1 << (bit_index - 3'd1))};
                            end
                        end
                    end
                end

                ZQ_PU, ZQ_PD: begin
                    if (step == BEGIN) begin
                        zq_sel    <= state == ZQ_PU ? 2'd1 : 2'd2;
                        magnitude <= '0;
                        bit_index <= 3'd4;
                        if (state == ZQ_PU)
                            zq_pu <= 5'd16;
                        else
                            zq_pd <= 5'd16;
                        zq_ones   <= '0;
                        wait_left <= 8'd24;
                        step      <= ZQ_WAIT;
                    end else if (step == DECIDE) begin
                        magnitude <= 7'(zq_result);
                        zq_ones   <= '0;
                        wait_left <= 8'd24;
                        step      <= ZQ_WAIT;
                        if (bit_index == 3'd0) begin
                            if (state == ZQ_PU)
                                zq_pu <= zq_code;
                            else
                                zq_pd <= zq_code;
                            if (zq_at_end)
                                fail_in(state);
                            else
                                enter(state == ZQ_PU ? ZQ_PD : OFFSET);
                        end else begin
                            bit_index <= bit_index - 3'd1;
                            if (state == ZQ_PU)
                                zq_pu <= zq_result | (5'd1 << (bit_index - 3'd1));
                            else
                                zq_pd <= zq_result | (5'd1 << (bit_index - 3'd1));
                        end
                    end
                end

                OFFSET: begin
                    if (step == BEGIN) begin
                        zq_sel        <= 2'd0;
                        cal           <= 1'b1;
                        comparator    <= '0;
                        trim          <= '0;
                        sign_found    <= 1'b0;
                        magnitude     <= '0;
                        bit_index     <= 3'd6;
                        measure_words <= OFFSET_WORDS;
                        skip_left     <= SKIP_WORDS;
                        step          <= SKIP;
                    end else if (step == DECIDE) begin
                        skip_left <= SKIP_WORDS;
                        step      <= SKIP;
                        if (!sign_found) begin
                            sign_found <= 1'b1;
                            reference  <= comparator_decision;
                            trim[8 * comparator +: 8] <= {comparator_decision, 7'b1000000};
                        end else begin
                            magnitude <= trim_result;
                            if (bit_index == 3'd0) begin
                                trim[8 * comparator +: 8] <= {reference, trim_result};
                                if (trim_result == 7'd127) begin
                                    fail_in(OFFSET);
                                end else if (comparator == 4'd13) begin
                                    cal <= 1'b0;
                                    enter(SWEEP);
                                end else begin
                                    comparator <= comparator + 4'd1;
                                    sign_found <= 1'b0;
                                    magnitude  <= '0;
                                    bit_index  <= 3'd6;
                                end
                            end else begin
                                bit_index <= bit_index - 3'd1;
                                trim[8 * comparator +: 8] <= {reference,
                                    trim_result | (7'd1 << (bit_index - 3'd1))};
                            end
                        end
                    end
                end

                SWEEP, SKEW: begin
                    if (step == BEGIN) begin
                        // The second sweep covers the first odd window and 24 codes each side
                        code             <= state == SKEW && odd_best_start > 8'd24
                                            ? 7'(odd_best_start - 8'd24) : 7'd0;
                        band_last        <= state == SKEW && odd_best_start + odd_best_length < 8'd104
                                            ? 7'(odd_best_start + odd_best_length + 8'd23) : 7'd127;
                        final_point      <= 1'b0;
                        measure_words    <= SWEEP_WORDS;
                        odd_run_length   <= '0;
                        odd_best_length  <= '0;
                        odd_best_start   <= '0;
                        odd_last_length  <= '0;
                        odd_last_start   <= '0;
                        if (state == SWEEP) begin
                            even_run_length  <= '0;
                            even_best_length <= '0;
                            even_best_start  <= '0;
                        end
                        // A small offset between the windows needs no second sweep
                        if (state == SKEW && !second_sweep)
                            final_point <= 1'b1;
                        wait_left <= 8'd2;
                        step <= CLOSE;
                    end else if (step == DECIDE) begin
                        if (final_point) begin
                            if (even_clean && odd_clean)
                                enter(ALIGN);
                            else
                                fail_in(SKEW);
                        end else begin
                            if (state == SWEEP) begin
                                even_run_length <= even_length_next;
                                even_run_start  <= even_start_next;
                                if (even_clean && even_length_next > even_best_length) begin
                                    even_best_length <= even_length_next;
                                    even_best_start  <= even_start_next;
                                end
                            end
                            odd_run_length <= odd_length_next;
                            odd_run_start  <= odd_start_next;
                            if (!odd_clean && odd_run_length != 0) begin
                                odd_last_length <= odd_run_length;
                                odd_last_start  <= odd_run_start;
                            end
                            if (state == SWEEP) begin
                                odd_best_length <= odd_pick_length;
                                odd_best_start  <= odd_pick_start;
                            end else if (odd_clean && odd_length_next > odd_best_length) begin
                                odd_best_length <= odd_length_next;
                                odd_best_start  <= odd_start_next;
                            end

                            if (code != band_last) begin
                                code <= code + 7'd1;
                                wait_left <= 8'd2;
                                step <= CLOSE;
                            end else begin
                                step <= HOLD;
                            end
                        end
                    end else if (step == HOLD) begin
                        // The windows of the last code are in place
                        if (state == SWEEP) begin
                            if (even_best_length < 8'd4 || odd_best_length < 8'd4) begin
                                fail_in(SWEEP);
                            end else begin
                                even_centre <= even_centre_now;
                                odd_centre_first <= odd_centre;
                                if (trim_attempt == 2'd0)
                                    first_shift <= centre_shift;
                                if (trim_attempt == 2'd1)
                                    trim_rises <= magnitude_of(centre_shift) >= magnitude_of(first_shift);
                                second_sweep <= centre_shift > 10'sd2 || centre_shift < -10'sd2;
                                // A later odd window needs a later ck_odd
                                second_skew <= centre_shift < 0 ? 3'd7 : 3'd0;
                                enter(SKEW);
                            end
                        end else begin
                            if (odd_best_length < 8'd4) begin
                                fail_in(SKEW);
                            end else if (skew_saturated && trim_attempt != 2'd2) begin
                                trim_attempt <= trim_attempt + 2'd1;
                                enter(SWEEP);
                            end else begin
                                final_point <= 1'b1;
                                wait_left <= 8'd2;
                                step <= CLOSE;
                            end
                        end
                    end
                end

                ALIGN: begin
                    if (step == BEGIN) begin
                        send_marker   <= 1'b1;
                        align_restart <= 1'b1;
                        align_search  <= 1'b1;
                        step          <= HOLD;
                    end else if (step == HOLD && aligned && !align_restart) begin
                        send_marker  <= 1'b0;
                        align_search <= 1'b0;
                        enter(LADDER);
                    end
                end

                LADDER: begin
                    if (step == BEGIN) begin
                        ladder_steps  <= '0;
                        measure_words <= LADDER_WORDS;
                        skip_left     <= SKIP_WORDS;
                        step          <= SKIP;
                    end else if (step == DECIDE) begin
                        // A level comparator mostly at 1 sits below its level
                        if (low_total > DEAD_ZONE && base != 4'd15)
                            base <= base + 4'd1;
                        if (low_total < -DEAD_ZONE && base != 4'd0)
                            base <= base - 4'd1;
                        if (high_total > DEAD_ZONE && span != 4'd0)
                            span <= span - 4'd1;
                        if (high_total < -DEAD_ZONE && span != 4'd15)
                            span <= span + 4'd1;
                        // The loop ends in a cycle between neighbouring codes, so over its
                        // second half we keep the codes whose balance came nearest zero
                        if (ladder_steps[4] && (ladder_steps[3:0] == 4'd0
                                                || magnitude_of(low_total) < low_best)) begin
                            low_best  <= magnitude_of(low_total);
                            base_best <= base;
                        end
                        if (ladder_steps[4] && (ladder_steps[3:0] == 4'd0
                                                || magnitude_of(high_total) < high_best)) begin
                            high_best <= magnitude_of(high_total);
                            span_best <= span;
                        end
                        ladder_steps <= ladder_steps + 6'd1;
                        skip_left <= SKIP_WORDS;
                        step <= SKIP;
                        if (ladder_steps == LADDER_STEPS - 6'd1)
                            step <= HOLD;
                    end else if (step == HOLD) begin
                        odd_side <= 1'b0;
                        base     <= base_best;
                        span     <= span_best;
                        if (base_best == 4'd0 || base_best == 4'd15 || span_best == 4'd0 || span_best == 4'd15)
                            fail_in(LADDER);
                        else
                            enter(CENTRE);
                    end
                end

                CENTRE: begin
                    if (step == BEGIN || step == HOLD) begin
                        // Start the scans of one ADC from the trims that offset calibration left
                        comparator    <= odd_side ? 4'd7 : 4'd0;
                        measure_words <= CENTRE_WORDS;
                        for (int d = 0; d < 3; d++) begin
                            scan_phase[d] <= UP;
                            scan_half[d]  <= 1'b0;
                            scan_now[d]   <= from_trim(trim[8 * (2 * d + 1 + (odd_side ? 7 : 0)) +: 8]);
                            scan_start[d] <= from_trim(trim[8 * (2 * d + 1 + (odd_side ? 7 : 0)) +: 8]);
                            scan_upper[d] <= from_trim(trim[8 * (2 * d + 1 + (odd_side ? 7 : 0)) +: 8]);
                            scan_lower[d] <= from_trim(trim[8 * (2 * d + 1 + (odd_side ? 7 : 0)) +: 8]);
                        end
                        skip_left <= SKIP_WORDS;
                        step      <= SKIP;
                    end else if (step == DECIDE) begin
                        for (int d = 0; d < 3; d++) begin
                            scan_phase[d] <= phase_next[d];
                            scan_now[d]   <= now_next[d];
                            scan_upper[d] <= upper_next[d];
                            scan_lower[d] <= lower_next[d];
                            scan_half[d]  <= half_next[d];
                            trim[8 * (2 * d + 1 + (odd_side ? 7 : 0)) +: 8] <= to_trim(trim_next[d]);
                        end
                        skip_left <= SKIP_WORDS;
                        step      <= SKIP;
                        if (scan_failed) begin
                            fail_in(CENTRE);
                        end else if (scan_settled) begin
                            if (odd_side && second_pass) begin
                                enter(LMS);
                            end else if (odd_side) begin
                                // The first sweep judged its windows on thresholds that were
                                // not yet centred, which moved the even window's centre by a
                                // few picoseconds (two delay codes at ss). The sweep, skew,
                                // alignment, ladder and centring therefore run once more.
                                second_pass  <= 1'b1;
                                trim_attempt <= '0;
                                enter(SWEEP);
                            end else begin
                                odd_side <= 1'b1;
                                step     <= HOLD;
                            end
                        end
                    end
                end

                LMS: begin
                    if (step == BEGIN) begin
                        lms_clear  <= 1'b1;
                        lms_words  <= '0;
                        step       <= HOLD;
                    end else if (step == HOLD) begin
                        lms_enable <= 1'b1;
                        lms_words  <= lms_words + 11'd1;
                        if (lms_words == LMS_WORDS) begin
                            lms_enable <= 1'b0;
                            enter(CHECK);
                        end
                    end
                end

                CHECK: begin
                    if (step == BEGIN) begin
                        tx_mode     <= prbs_mode;
                        checker_run <= 1'b0;
                        wait_left   <= 8'd16;
                        step        <= HOLD;
                    end else if (step == HOLD) begin
                        // The checker waits out the words still in the lane on the old pattern
                        if (wait_left != 8'd0)
                            wait_left <= wait_left - 8'd1;
                        else
                            checker_run <= 1'b1;
                        if (checker_run && checker_locked && checker_bits >= CHECK_BITS) begin
                            if (checker_errors == '0)
                                enter(DONE);
                            else
                                fail_in(CHECK);
                        end
                    end
                end

                default: ;
            endcase

            // Time-out of the state
            if (state != IDLE && state != DONE && state != FAIL && elapsed >= time_limit(state))
                fail_in(state);

            // A start restarts training from the reset codes
            if (start) begin
                zq_pu        <= ZQ_START;
                zq_pd        <= ZQ_START;
                zq_trim      <= '0;
                trim         <= '0;
                delay        <= DELAY_START;
                skew         <= SKEW_START;
                strobe_trim  <= STROBE_START;
                trim_attempt <= '0;
                second_pass  <= 1'b0;
                base         <= BASE_START;
                span         <= SPAN_START;
                cal          <= 1'b0;
                ck_en        <= 1'b1;
                rx_reset     <= 1'b0;
                send_marker  <= 1'b0;
                align_search <= 1'b0;
                lms_enable   <= 1'b0;
                checker_run  <= 1'b0;
                tx_mode      <= 2'd0;
                enter(ZQ_TRIM);
            end
        end
    end

    task automatic enter(logic [4:0] next);
        state   <= next;
        step    <= BEGIN;
        elapsed <= '0;
    endtask

    task automatic fail_in(logic [4:0] where);
        state        <= FAIL;
        failed_state <= where;
        step         <= BEGIN;
        cal          <= 1'b0;
        ck_en        <= 1'b1;
        rx_reset     <= 1'b0;
        zq_sel       <= 2'd0;
        send_marker  <= 1'b0;
        align_search <= 1'b0;
        lms_enable   <= 1'b0;
    endtask

    logic busy;

    assign busy = state != IDLE && state != DONE && state != FAIL;
    assign status = {state == FAIL, state == DONE, busy, state == FAIL ? failed_state : state};

endmodule
