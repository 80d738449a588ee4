// Lock detector hysteresis: a window of |sum e| = 20 keeps lock but does not take it
`timescale 1ns/1ps

module tb_lockdet;
    logic       clk = 1'b0, rst_n = 1'b0, early = 1'b0;
    logic       lock, lol;
    integer     failures = 0;

    lockdet dut (.clk, .rst_n, .active(1'b1), .freeze(1'b0), .early, .sat(1'b0),
                 .window(10'd32), .threshold(10'd16), .lock, .lol);

    always #4 clk = ~clk;

    // one window whose sum of e is (early count) - (late count)
    task automatic window_of(input integer early_count);
        integer k;
        for (k = 0; k < 32; k = k + 1) begin
            early = k < early_count;
            @(posedge clk);
        end
        #1;
    endtask

    task automatic expect_lock(input logic want, input string what);
        if (lock !== want) begin
            $display("FAIL: %s: lock is %b", what, lock);
            failures = failures + 1;
        end
    endtask

    initial begin
        repeat (2) @(posedge clk);
        rst_n = 1'b1;
        window_of(26);
        window_of(26);
        expect_lock(1'b0, "sum 20 from unlocked");
        window_of(16);
        window_of(16);
        expect_lock(1'b1, "sum 0");
        window_of(26);
        window_of(26);
        expect_lock(1'b1, "sum 20 while locked");
        window_of(32);
        window_of(32);
        expect_lock(1'b0, "sum 32 while locked");
        if (lol !== 1'b1) begin
            $display("FAIL: no loss of lock after a window of 32");
            failures = failures + 1;
        end
        if (failures == 0)
            $display("PASS");
        $finish;
    end
endmodule
