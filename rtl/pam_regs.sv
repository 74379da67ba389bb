`timescale 1ps/1ps

// Register block on the free-running clk_word. The code registers follow the
// trained codes until force is set, and from then on hold what is written,
// so that forcing starts from the trained values and every code can be
// changed by itself. Reads return the codes that drive the lane.
module pam_regs (
    input  logic        clk_word,
    input  logic        rst_n,

    // Register access
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,

    // Control
    output logic        start,
    output logic        idle,
    output logic [1:0]  prbs_mode,
    output logic        force_codes,
    output logic        prbs_tx,
    output logic [1:0]  fir,

    // Trained codes and state
    input  logic [15:0] trained_zq,
    input  logic [111:0] trained_trim,
    input  logic [13:0] trained_delay,
    input  logic [7:0]  trained_ladder,
    input  logic [17:0] trained_ffe,
    input  logic [7:0]  status,
    input  logic [31:0] errors,

    // Codes that drive the lane
    output logic [15:0] zq,
    output logic [111:0] trim,
    output logic [13:0] delay,
    output logic [7:0]  ladder,
    output logic [17:0] ffe
);

    // Addresses
    localparam logic [7:0] CONTROL = 8'h00;
    localparam logic [7:0] FIR     = 8'h04;
    localparam logic [7:0] STATUS  = 8'h08;
    localparam logic [7:0] ZQ      = 8'h0C;
    localparam logic [7:0] TRIM0   = 8'h10;   // trim c at 8'h10 + 4c
    localparam logic [7:0] DELAY   = 8'h48;
    localparam logic [7:0] LADDER  = 8'h4C;
    localparam logic [7:0] FFE     = 8'h50;
    localparam logic [7:0] ERRORS  = 8'h54;

    logic write;

    assign write = psel && penable && pwrite;

    // Control and fir
    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n) begin
            start       <= 1'b0;
            idle        <= 1'b0;
            prbs_mode   <= 2'd0;
            force_codes <= 1'b0;
            prbs_tx     <= 1'b0;
            fir         <= 2'd2;
        end else begin
            start <= write && paddr == CONTROL && pwdata[0];
            if (write && paddr == CONTROL) begin
                idle        <= pwdata[1];
                prbs_mode   <= pwdata[3:2];
                force_codes <= pwdata[4];
                prbs_tx     <= pwdata[5];
            end
            // fir: 0 off, 1 every post leg on the previous symbol (3/15), 2 split.
            // Code 3 has no driver setting, so a write of 3 is ignored and fir
            // keeps its setting.
            if (write && paddr == FIR && pwdata[1:0] != 2'd3)
                fir <= pwdata[1:0];
        end
    end

    // Code registers
    logic [15:0] forced_zq;
    logic [111:0] forced_trim;
    logic [13:0] forced_delay;
    logic [7:0]  forced_ladder;
    logic [17:0] forced_ffe;

    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n) begin
            forced_zq     <= '0;
            forced_trim   <= '0;
            forced_delay  <= '0;
            forced_ladder <= '0;
            forced_ffe    <= '0;
        end else if (!force_codes) begin
            forced_zq     <= trained_zq;
            forced_trim   <= trained_trim;
            forced_delay  <= trained_delay;
            forced_ladder <= trained_ladder;
            forced_ffe    <= trained_ffe;
        end else if (write) begin
            if (paddr == ZQ)
                forced_zq <= pwdata[15:0];
            for (int c = 0; c < 14; c++)
                if (paddr == TRIM0 + 8'(4 * c))
                    forced_trim[8 * c +: 8] <= pwdata[7:0];
            if (paddr == DELAY)
                forced_delay <= pwdata[13:0];
            if (paddr == LADDER)
                forced_ladder <= pwdata[7:0];
            if (paddr == FFE)
                forced_ffe <= pwdata[17:0];
        end
    end

    assign zq     = force_codes ? forced_zq : trained_zq;
    assign trim   = force_codes ? forced_trim : trained_trim;
    assign delay  = force_codes ? forced_delay : trained_delay;
    assign ladder = force_codes ? forced_ladder : trained_ladder;
    assign ffe    = force_codes ? forced_ffe : trained_ffe;

    // Read back
    always_comb begin
        prdata = '0;
        if (psel) begin
            case (paddr)
                CONTROL: prdata = {26'd0, prbs_tx, force_codes, prbs_mode, idle, 1'b0};
                FIR:     prdata = {30'd0, fir};
                STATUS:  prdata = {24'd0, status};
                ZQ:      prdata = {16'd0, zq};
                DELAY:   prdata = {18'd0, delay};
                LADDER:  prdata = {24'd0, ladder};
                FFE:     prdata = {14'd0, ffe};
                ERRORS:  prdata = errors;
                default: begin
                    for (int c = 0; c < 14; c++)
                        if (paddr == TRIM0 + 8'(4 * c))
                            prdata = {24'd0, trim[8 * c +: 8]};
                end
            endcase
        end
    end

endmodule
