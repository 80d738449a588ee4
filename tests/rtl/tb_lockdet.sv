// Lock detector: runs of passing windows that start balanced, e ignored once locked, and a slow
// slip that balanced windows hide
`timescale 1ns/1ps

module tb_lockdet;
    logic              clk = 1'b0, rst_n = 1'b0, early = 1'b0, sat = 1'b0;
    logic signed [3:0] step = 4'sd0;
    logic              lock, lol;
    integer            failures = 0;

    lockdet dut (.clk, .rst_n, .active(1'b1), .freeze(1'b0), .early, .sat, .step,
                 .window(10'd32), .threshold(10'd16), .run_length(4'd3), .lock, .lol);

    always #4 clk = ~clk;

    // one window whose sum of e is (late count) - (early count), with the Johnson phase moving by
    // the given number of clocks in its middle
    task automatic window_of(input integer early_count, input integer clocks = 0);
        integer k;
        for (k = 0; k < 32; k = k + 1) begin
            @(negedge clk);
            early = k < early_count;
            step  = (k == 16) ? 4'(clocks) : 4'sd0;
            sat   = 1'b0;
            @(posedge clk);
        end
        #1;
    endtask

    task automatic expect_lock(input logic want, input string what);
        if (lock !== want) begin
            $display("FAIL: %s: lock is %b", what, lock);
            failures = failures + 1;
        end else begin
            $display("%-44s lock %b lol %b", what, lock, lol);
        end
    endtask

    initial begin
        repeat (2) @(posedge clk);
        rst_n = 1'b1;

        // three balanced windows in a row
        window_of(16);
        window_of(16);
        expect_lock(1'b0, "two balanced windows");
        window_of(16);
        expect_lock(1'b1, "three balanced windows");

        // once locked, windows of one sign keep lock, and a slip of two clocks ends it
        window_of(26);
        window_of(32);
        window_of(0);
        expect_lock(1'b1, "windows of 26, 32 and 0 early signs while locked");
        window_of(16, 2);
        expect_lock(1'b0, "two clocks of phase while locked");
        if (lol !== 1'b1) begin
            $display("FAIL: no loss of lock after a slip");
            failures = failures + 1;
        end

        // sum 20 does not take lock
        window_of(26);
        window_of(26);
        window_of(26);
        expect_lock(1'b0, "three windows of sum 20 from unlocked");

        // only the first window of a run must balance
        window_of(16);
        window_of(26);
        expect_lock(1'b0, "balanced window, then sum 20");
        window_of(32);
        expect_lock(1'b1, "balanced window, then sums 20 and 32");
        window_of(16, 2);
        expect_lock(1'b0, "two clocks of phase while locked, again");

        // a failed window ends the run, and the next run must start balanced again
        window_of(16);
        window_of(16, 2);
        window_of(26);
        window_of(26);
        window_of(26);
        expect_lock(1'b0, "run broken by a slip, then sums of 20");

        // Johnson phase toggling by one clock is lock, drifting by one clock a window is not
        window_of(16, 1);
        window_of(16, -1);
        window_of(16, 1);
        expect_lock(1'b1, "phase toggling by one clock");
        if (lol !== 1'b0) begin
            $display("FAIL: loss of lock not cleared by lock");
            failures = failures + 1;
        end
        window_of(16, 1);
        expect_lock(1'b0, "phase two clocks on since the run began");
        window_of(16, 1);
        window_of(16, 1);
        window_of(16, 1);
        window_of(16, 1);
        expect_lock(1'b0, "one clock a window, balanced e");

        // a saturated cycle fails its window
        window_of(16);
        window_of(16);
        window_of(16);
        expect_lock(1'b1, "locked again");
        @(negedge clk);
        sat = 1'b1;
        @(posedge clk);
        window_of(16);
        expect_lock(1'b0, "a saturated cycle");

        if (failures == 0)
            $display("PASS");
        else
            $display("FAIL: %0d errors", failures);
        $finish;
    end
endmodule
