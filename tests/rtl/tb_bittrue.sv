// aitq_logic from a preset start, fed a recorded sign sequence, printing its codes every loop cycle
`timescale 1ns/1ps

module tb_bittrue;

    logic        clk = 1'b0, rst_n = 1'b0;
    logic        early = 1'b0, qlag = 1'b1, ahi_i = 1'b0, ahi_q = 1'b0;
    // a divider exactly on frequency shows the same Johnson state at every REF edge
    logic [7:0]  ph = 8'h0f;
    logic        we = 1'b0;
    logic [7:0]  addr = 8'h14;
    logic [15:0] wdata = 16'h0000;
    logic [15:0] rdata;
    logic [4:0]  coarse;
    logic [8:0]  fine;
    logic [3:0]  tail;
    logic [2:0]  gear;
    logic        bias_en, div_rst, lock, lol, track, sat, fail;

    aitq_logic dut (
        .clk, .rst_n, .early, .qlag, .ahi_i, .ahi_q, .ph, .we, .addr, .wdata, .rdata,
        .coarse, .fine, .tail, .bias_en, .div_rst, .lock, .lol, .track, .sat, .fail, .gear
    );

    always #4 clk = ~clk;

    localparam int MAX_CYCLES = 65536;
    logic signs [0:MAX_CYCLES-1];

    task automatic write(input logic [7:0] a, input int d);
        @(negedge clk);
        we    = 1'b1;
        addr  = a;
        wdata = d[15:0];
        @(negedge clk);
        we   = 1'b0;
        addr = 8'h14;
    endtask

    function automatic int setting(input string name, input int fallback);
        int value;
        if ($value$plusargs({name, "=%d"}, value))
            return value;
        return fallback;
    endfunction

    function automatic bit running();
        return dut.state == 4'd5 || dut.state == 4'd7 || dut.state == 4'd8;
    endfunction

    string sign_file;
    int cycles, k;
    bit consumed;

    initial begin
        if (!$value$plusargs("signs=%s", sign_file) || !$value$plusargs("cycles=%d", cycles)
                || cycles > MAX_CYCLES) begin
            $display("FAIL: +signs=FILE and +cycles=N (at most %0d) are needed", MAX_CYCLES);
            $finish;
        end
        $readmemb(sign_file, signs, 0, cycles - 1);

        #21 rst_n = 1'b1;
        repeat (3) @(posedge clk);
        write(8'h00, 16'h0004 | (setting("cal", 1) << 3));
        write(8'h01, 16);
        write(8'h02, setting("fine", 256));
        write(8'h04, setting("gear", 0));
        write(8'h05, setting("acqdwell", 192));
        write(8'h06, setting("geardwell", 64));
        write(8'h08, setting("window", 32));
        write(8'h09, setting("threshold", 16));
        write(8'h0a, setting("caltarget", 90));
        write(8'h0b, setting("beta", 4096));
        write(8'h0f, setting("lag", 3));
        write(8'h18, setting("betamin", 1638));
        write(8'h19, setting("betamax", 9830));
        write(8'h1a, setting("calfast", 0));
        write(8'h1c, 16'hffff);
        write(8'h07, 2);

        // each loop edge takes the next sign
        k = 0;
        while (k < cycles) begin
            @(negedge clk);
            consumed = running();
            if (consumed)
                early = signs[k];
            else if (k > 0)
                break;
            @(posedge clk);
            #1;
            if (consumed) begin
                $display("cycle %0d fine %0d beta %0d gear %0d sat %0d", k, fine, rdata, gear, sat);
                k++;
            end
        end
        $display("cycles %0d", k);
        $finish;
    end

endmodule
