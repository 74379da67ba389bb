`timescale 1ps/1ps

// ZQ calibration of pam_core against tables of the transistor replica at one
// corner. Each word clock zq_up is answered from the comparator's decision per
// trim code (inputs at half supply) or from the selected node's voltage per
// code against the comparator's trip voltage at the trained trim. The bench
// stops when the sequencer leaves the ZQ states, fails, or selects a node
// whose table was not given, and prints the codes read back over APB.
//
//   stop_reason  1 pull-up table needed, 2 pull-down table needed,
//                3 ZQ states done, 4 FAIL, 5 word limit
module zq_tb;

    localparam int WORD_PS = 2000;
    localparam int WORD_LIMIT = 6000;
    localparam logic [7:0] CONTROL = 8'h00;
    localparam logic [7:0] ZQ = 8'h0C;
    localparam logic [7:0] STATUS = 8'h08;
    localparam logic [4:0] ZQ_PD = 5'd3;

    logic         clk_word = 1'b0;
    logic         rst_n = 1'b0;
    logic         psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [7:0]   paddr = '0;
    logic [31:0]  pwdata = '0;
    logic [31:0]  prdata;
    logic [31:0]  word_rx;
    logic [47:0]  codes;
    logic [15:0]  m1, m2, m3, p1, p2, p3, q1, q2, q3;
    logic         zq_up = 1'b0;
    logic [4:0]   zq_pu, zq_pd;
    logic [5:0]   zq_trim;
    logic [1:0]   zq_sel;
    logic [83:0]  trim;
    logic         cal, ck_en, rx_reset;
    logic [1:0]   fir;
    logic [6:0]   delay;
    logic [2:0]   skew;
    logic [3:0]   strobe_trim, base, span;
    logic [7:0]   status;

    pam_core dut (
        .clk_word    (clk_word),
        .rst_n       (rst_n),
        .psel        (psel),
        .penable     (penable),
        .pwrite      (pwrite),
        .paddr       (paddr),
        .pwdata      (pwdata),
        .prdata      (prdata),
        .word_tx     (32'd0),
        .word_rx     (word_rx),
        .codes       (codes),
        .m1          (m1),
        .m2          (m2),
        .m3          (m3),
        .p1          (p1),
        .p2          (p2),
        .p3          (p3),
        .q1          (q1),
        .q2          (q2),
        .q3          (q3),
        .rx_symbols  (112'd0),
        .rx_valid    (1'b0),
        .zq_up       (zq_up),
        .zq_pu       (zq_pu),
        .zq_pd       (zq_pd),
        .zq_trim     (zq_trim),
        .zq_sel      (zq_sel),
        .trim        (trim),
        .cal         (cal),
        .delay       (delay),
        .skew        (skew),
        .strobe_trim (strobe_trim),
        .ck_en       (ck_en),
        .rx_reset    (rx_reset),
        .base        (base),
        .span        (span),
        .fir         (fir),
        .status      (status)
    );

    always #(WORD_PS / 2) clk_word = ~clk_word;

    // Replica tables
    logic        trim_decision [64];
    int          pu_uv [32];
    int          pd_uv [32];
    bit          have_trim, have_pu, have_pd;
    int          trip_uv, trip_trim, pd_pu;

    // Node voltage per code in microvolts, one decimal integer a line
    task automatic read_table(input string name, input bit pull_down, output bit found);
        string path;
        int    handle, got, value;
        found = 0;
        if (!$value$plusargs({name, "=%s"}, path))
            return;
        handle = $fopen(path, "r");
        if (handle == 0) begin
            $display("ERROR: cannot open %s table %s", name, path);
            $finish;
        end
        for (int k = 0; k < 32; k++) begin
            got = $fscanf(handle, "%d\n", value);
            if (got != 1) begin
                $display("ERROR: %s table %s has no entry %0d", name, path, k);
                $finish;
            end
            if (pull_down)
                pd_uv[k] = value;
            else
                pu_uv[k] = value;
        end
        $fclose(handle);
        found = 1;
    endtask

    initial begin
        string path;
        int    handle, got, value;
        have_trim = 0;
        if ($value$plusargs("trim_table=%s", path)) begin
            handle = $fopen(path, "r");
            if (handle == 0) begin
                $display("ERROR: cannot open trim table %s", path);
                $finish;
            end
            for (int k = 0; k < 64; k++) begin
                got = $fscanf(handle, "%d\n", value);
                if (got != 1 || (value != 0 && value != 1)) begin
                    $display("ERROR: trim table %s entry %0d is not 0 or 1", path, k);
                    $finish;
                end
                trim_decision[k] = value[0];
            end
            $fclose(handle);
            have_trim = 1;
        end
        read_table("pu_table", 1'b0, have_pu);
        read_table("pd_table", 1'b1, have_pd);
        if (have_pu || have_pd) begin
            if (!$value$plusargs("trip_uv=%d", trip_uv) || !$value$plusargs("trip_trim=%d", trip_trim)) begin
                $display("ERROR: a node table needs trip_uv and trip_trim");
                $finish;
            end
        end
        if (have_pd && !$value$plusargs("pd_pu=%d", pd_pu)) begin
            $display("ERROR: the pull-down table needs pd_pu");
            $finish;
        end
        if (!have_trim) begin
            $display("ERROR: no trim table");
            $finish;
        end
    end

    // Model of the replica, answered each word clock
    int stop_reason = 0;

    always @(negedge clk_word) begin
        if (rst_n && stop_reason == 0) begin
            case (zq_sel)
                2'd0: zq_up <= trim_decision[zq_trim];
                2'd1: begin
                    if (!have_pu) begin
                        stop_reason = 1;
                    end else begin
                        if (zq_trim != trip_trim[5:0]) begin
                            $display("ERROR: trip voltage given for trim %0d, sequencer at %0d", trip_trim, zq_trim);
                            $finish;
                        end
                        zq_up <= pu_uv[zq_pu] > trip_uv;
                    end
                end
                2'd2: begin
                    if (!have_pd) begin
                        stop_reason = 2;
                    end else begin
                        if (zq_trim != trip_trim[5:0] || zq_pu != pd_pu[4:0]) begin
                            $display("ERROR: pull-down table for trim %0d and pull-up %0d, sequencer at %0d and %0d",
                                     trip_trim, pd_pu, zq_trim, zq_pu);
                            $finish;
                        end
                        zq_up <= pd_uv[zq_pd] > trip_uv;
                    end
                end
                default: begin
                    $display("ERROR: zq_sel %0d", zq_sel);
                    $finish;
                end
            endcase
        end
    end

    task automatic apb_write(input logic [7:0] address, input logic [31:0] data);
        @(negedge clk_word);
        psel = 1'b1; pwrite = 1'b1; paddr = address; pwdata = data;
        @(negedge clk_word);
        penable = 1'b1;
        @(negedge clk_word);
        psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
    endtask

    task automatic apb_read(input logic [7:0] address, output logic [31:0] data);
        @(negedge clk_word);
        psel = 1'b1; pwrite = 1'b0; paddr = address;
        @(negedge clk_word);
        penable = 1'b1;
        data = prdata;
        @(negedge clk_word);
        psel = 1'b0; penable = 1'b0;
    endtask

    initial begin
        logic [31:0] zq_register, status_register;
        logic [15:0] direct;
        int words;

        repeat (3) @(posedge clk_word);
        rst_n = 1'b1;
        repeat (3) @(posedge clk_word);
        apb_write(CONTROL, 32'h1);

        words = 0;
        while (stop_reason == 0 && words < WORD_LIMIT) begin
            @(posedge clk_word);
            #1;
            words++;
            if (status[7])
                stop_reason = 4;
            else if (status[4:0] > ZQ_PD)
                stop_reason = 3;
        end
        if (stop_reason == 0)
            stop_reason = 5;

        direct = {zq_trim, zq_pd, zq_pu};
        apb_read(ZQ, zq_register);
        apb_read(STATUS, status_register);
        if (zq_register[15:0] !== direct) begin
            $display("ERROR: ZQ register %h, code outputs %h", zq_register[15:0], direct);
            $finish;
        end
        $display("stop_reason = %0d", stop_reason);
        $display("words = %0d", words);
        $display("status = %0d", status_register[7:0]);
        $display("zq_pu = %0d", zq_register[4:0]);
        $display("zq_pd = %0d", zq_register[9:5]);
        $display("zq_trim = %0d", zq_register[15:10]);
        $finish;
    end

endmodule
