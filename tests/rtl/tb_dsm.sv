// Delta-sigma mean against fractional inputs over 4096 cycles
`timescale 1ns/1ps

module tb_dsm;

    localparam int F = 14;
    localparam int N = 4096;

    logic          clk = 1'b0, rst_n = 1'b0;
    logic [8+F:0]  y = '0;
    logic [8:0]    code;

    dsm #(.F(F)) u_dsm (.clk, .rst_n, .freeze(1'b0), .manual(1'b0), .manual_code(9'd0), .y, .code);

    always #4 clk = ~clk;

    int errors = 0;
    int seed = 7;

    task automatic check(input real value);
        real sum, mean;
        y = (9+F)'($rtoi(value * (1 << F) + 0.5));
        // settle one cycle, then average N codes
        @(posedge clk);
        #1 sum = 0.0;
        for (int n = 0; n < N; n++) begin
            @(posedge clk);
            #1 sum = sum + code;
        end
        mean = sum / N;
        $display("input %12.6f  mean %12.6f  error %9.2e", y / real'(1 << F), mean, mean - y / real'(1 << F));
        if (mean - y / real'(1 << F) > 1.0 / N || y / real'(1 << F) - mean > 1.0 / N) begin
            $display("FAIL: mean off by more than 1/%0d", N);
            errors++;
        end
    endtask

    initial begin
        #10 rst_n = 1'b1;
        check(100.25);
        check(0.0);
        check(1.0 / (1 << F));
        check(255.5);
        check(37.123);
        check(480.96875);
        check(510.99994);
        check(511.0);
        for (int k = 0; k < 8; k++)
            check(($urandom(seed) % (511 << F)) / real'(1 << F));
        if (errors == 0)
            $display("PASS");
        else
            $display("FAIL: %0d errors", errors);
        $finish;
    end

endmodule
