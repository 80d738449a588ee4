// Reset test: every aitq_logic output must be known from reset onwards
`timescale 1ns/1ps

module tb_reset;

    logic        clk = 1'b0, rst_n;
    logic        early = 1'b0, qlag = 1'b0, ahi_i = 1'b0, ahi_q = 1'b0;
    logic [7:0]  ph = 8'h00;
    logic        we = 1'b0;
    logic [7:0]  addr = 8'h00;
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

    wire [43:0] outputs = {rdata, coarse, fine, tail, gear, bias_en, div_rst, lock, lol, track, sat, fail};
    logic [43:0] unknown = '0;

    // flag a bit that is ever x or z
    task automatic sample;
        for (int i = 0; i < 44; i++)
            if ($isunknown(outputs[i]))
                unknown[i] = 1'b1;
    endtask

    int seed = 11;

    initial begin
        // reset asserted from power-up x, no clock edge yet
        #1 rst_n = 1'b0;
        #1 sample();

        // clock runs in reset
        repeat (4) begin
            #4 clk = 1'b1;
            #4 clk = 1'b0;
            sample();
        end

        // release, then stir every input and read every address
        rst_n = 1'b1;
        for (int n = 0; n < 600; n++) begin
            early = $urandom(seed) & 1;
            qlag  = $urandom(seed) & 1;
            ahi_i = $urandom(seed) & 1;
            ahi_q = $urandom(seed) & 1;
            ph    = {ph[6:0], ~ph[7]};
            addr  = 8'(n % 32);
            #2 sample();
            #2 clk = 1'b1;
            #2 sample();
            #2 clk = 1'b0;
        end

        for (int i = 0; i < 44; i++)
            if (unknown[i])
                $display("unknown output bit %0d", i);
        $display("xz_bits %0d", $countones(unknown));
        $finish;
    end

endmodule
