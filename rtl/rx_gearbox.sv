`timescale 1ps/1ps

// Collects the comparator outputs of both ADCs into words of 16 symbols and
// hands them to clk_word through a 4-entry FIFO with Gray-coded pointers.
// Each ADC output is sampled on its own clock one period after its decision,
// then the pair is retimed to ck_even. Eight pairs make a word, and the first
// pair after reset is symbols 0 and 1 (word alignment is not done here yet).
module rx_gearbox (
    input  logic         ck_even,     // strobe, rising edge
    input  logic         ck_odd,      // strobe, falling edge (inverted)
    input  logic         clk_word,
    input  logic         rst_n,       // released synchronously to clk_word
    input  logic [6:0]   even,        // adc_even, bit k from threshold T_k
    input  logic [6:0]   odd,         // adc_odd
    output logic [111:0] symbols,     // symbol k in [7k+6:7k], 0 first in time
    output logic         valid
);

    // Write side reset
    logic write_rst_n;

    reset_sync write_reset (
        .clk        (ck_even),
        .rst_n      (rst_n),
        .rst_sync_n (write_rst_n)
    );

    // Comparator sampling
    logic [6:0] even_sample, odd_sample;
    logic [6:0] even_pair, odd_pair;
    logic       sample_valid, pair_valid;

    always_ff @(posedge ck_odd or negedge write_rst_n) begin
        if (!write_rst_n)
            odd_sample <= '0;
        else
            odd_sample <= odd;
    end

    always_ff @(posedge ck_even or negedge write_rst_n) begin
        if (!write_rst_n) begin
            even_sample  <= '0;
            sample_valid <= 1'b0;
            even_pair    <= '0;
            odd_pair     <= '0;
            pair_valid   <= 1'b0;
        end else begin
            even_sample  <= even;
            sample_valid <= 1'b1;
            even_pair    <= even_sample;
            odd_pair     <= odd_sample;
            pair_valid   <= sample_valid;
        end
    end

    // Word assembly
    logic [2:0]   pair_count;
    logic [97:0]  partial;
    logic [111:0] complete;

    assign complete = {odd_pair, even_pair, partial};

    // FIFO pointers (one wrap bit above the two address bits)
    logic [111:0] entry [4];
    logic [2:0]   write_binary, write_gray;
    logic [2:0]   read_gray_meta, read_gray_sync;
    logic [2:0]   read_binary, read_gray;
    logic [2:0]   write_gray_meta, write_gray_sync;
    logic         full;

    assign full = write_gray == {~read_gray_sync[2:1], read_gray_sync[0]};

    always_ff @(posedge ck_even or negedge write_rst_n) begin
        if (!write_rst_n) begin
            pair_count   <= '0;
            partial      <= '0;
            write_binary <= '0;
            write_gray   <= '0;
        end else if (pair_valid) begin
            pair_count <= pair_count + 3'd1;
            partial    <= complete[111:14];
            if (pair_count == 3'd7 && !full) begin
                write_binary <= write_binary + 3'd1;
                write_gray   <= binary_to_gray(write_binary + 3'd1);
            end
        end
    end

    always_ff @(posedge ck_even or negedge write_rst_n) begin
        if (!write_rst_n) begin
            for (int i = 0; i < 4; i++)
                entry[i] <= '0;
        end else if (pair_valid && pair_count == 3'd7 && !full) begin
            entry[write_binary[1:0]] <= complete;
        end
    end

    always_ff @(posedge ck_even or negedge write_rst_n) begin
        if (!write_rst_n) begin
            read_gray_meta <= '0;
            read_gray_sync <= '0;
        end else begin
            read_gray_meta <= read_gray;
            read_gray_sync <= read_gray_meta;
        end
    end

    // Read side
    logic [2:0] write_binary_sync;
    logic [2:0] filled;
    logic       started;

    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n) begin
            write_gray_meta <= '0;
            write_gray_sync <= '0;
        end else begin
            write_gray_meta <= write_gray;
            write_gray_sync <= write_gray_meta;
        end
    end

    assign write_binary_sync = gray_to_binary(write_gray_sync);
    assign filled = write_binary_sync - read_binary;

    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n) begin
            read_binary <= '0;
            read_gray   <= '0;
            started     <= 1'b0;
            symbols     <= '0;
            valid       <= 1'b0;
        end else begin
            if (filled >= 3'd2)
                started <= 1'b1;
            if (started ? filled != 3'd0 : filled >= 3'd2) begin
                symbols     <= entry[read_binary[1:0]];
                valid       <= 1'b1;
                read_binary <= read_binary + 3'd1;
                read_gray   <= binary_to_gray(read_binary + 3'd1);
            end else begin
                valid <= 1'b0;
            end
        end
    end

    function automatic logic [2:0] binary_to_gray(logic [2:0] value);
        return value ^ (value >> 1);
    endfunction

    function automatic logic [2:0] gray_to_binary(logic [2:0] value);
        return {value[2], value[2] ^ value[1], value[2] ^ value[1] ^ value[0]};
    endfunction

endmodule
