`timescale 1ps/1ps

// Word alignment on the decided symbol stream. While search is high the
// transmitter sends a marker word between all-zero words, and every one of
// the 16 symbol offsets of the last two words is compared with the marker.
// The same offset found on two markers in a row is taken, and word_rx is
// then the window of the stream at that offset.
module word_align (
    input  logic        clk_word,
    input  logic        rst_n,
    input  logic        restart,
    input  logic        search,
    input  logic        valid,
    input  logic [31:0] word,
    output logic [31:0] word_rx,
    output logic        word_rx_valid,
    output logic [3:0]  offset,
    output logic        aligned,
    output logic [31:0] marker_pattern   // transmit words while aligning
);

    // First and last symbols are not level 0, so no offset over the zero
    // words around the marker can match it
    localparam logic [31:0] MARKER = 32'hB1E4_72D6;

    // One marker every four words
    logic [1:0] pattern_count;

    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n) begin
            pattern_count  <= '0;
            marker_pattern <= '0;
        end else begin
            pattern_count  <= pattern_count + 2'd1;
            marker_pattern <= pattern_count == 2'd0 ? MARKER : '0;
        end
    end

    logic [31:0] previous;
    logic [63:0] stream;

    assign stream = {previous, word};

    function automatic logic [31:0] window(logic [63:0] bits, logic [3:0] shift);
        return bits[63 - 2 * shift -: 32];
    endfunction

    logic       found;
    logic [3:0] found_offset;

    always_comb begin
        found = 1'b0;
        found_offset = '0;
        for (int s = 15; s >= 0; s--) begin
            if (window(stream, 4'(s)) == MARKER) begin
                found = 1'b1;
                found_offset = 4'(s);
            end
        end
    end

    logic       candidate_seen;
    logic [3:0] candidate;

    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n) begin
            previous       <= '0;
            word_rx        <= '0;
            word_rx_valid  <= 1'b0;
            offset         <= '0;
            aligned        <= 1'b0;
            candidate_seen <= 1'b0;
            candidate      <= '0;
        end else begin
            word_rx_valid <= valid;
            if (valid) begin
                previous <= word;
                word_rx  <= window(stream, offset);
            end

            if (restart) begin
                aligned        <= 1'b0;
                candidate_seen <= 1'b0;
            end else if (search && valid && found && !aligned) begin
                if (candidate_seen && candidate == found_offset) begin
                    aligned <= 1'b1;
                    offset  <= found_offset;
                end
                candidate_seen <= 1'b1;
                candidate      <= found_offset;
            end
        end
    end

endmodule
