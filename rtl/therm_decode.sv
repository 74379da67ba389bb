`timescale 1ps/1ps

// Thermometer to 3-bit code for the 16 symbols of a word, then Gray demap.
// Each comparator bit is replaced by the majority of itself and its two
// neighbours, which removes a single bubble, and the code is the count of
// ones. The symbol is the code's upper two bits.
module therm_decode (
    input  logic [111:0] symbols,   // symbol k in [7k+6:7k], bit j from T_j
    output logic [47:0]  codes,     // symbol k in [3k+2:3k]
    output logic [31:0]  word       // symbol k in [31-2k:30-2k]
);

    function automatic logic [2:0] decode(logic [6:0] thermometer);
        logic [8:0] padded;
        logic [2:0] code;

        // Below T0 counts as above, above T6 as below
        padded = {1'b0, thermometer, 1'b1};
        code = '0;
        for (int j = 0; j < 7; j++)
            if ((padded[j] & padded[j + 1]) | (padded[j] & padded[j + 2])
                    | (padded[j + 1] & padded[j + 2]))
                code = code + 3'd1;
        return code;
    endfunction

    for (genvar k = 0; k < 16; k++) begin : symbol
        logic [2:0] code;

        assign code = decode(symbols[7 * k +: 7]);
        assign codes[3 * k +: 3] = code;
        assign word[31 - 2 * k] = code[2];
        assign word[30 - 2 * k] = code[2] ^ code[1];
    end

endmodule
