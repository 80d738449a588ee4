// Gain calibration against signs that follow or oppose its own dither at a chosen lag
`timescale 1ns/1ps

module tb_bwservo;

    logic               clk = 1'b0, rst_n = 1'b0;
    logic               enable = 1'b1, active = 1'b0, freeze = 1'b0, pause = 1'b0, early = 1'b0;
    logic [3:0]         lag = 4'd3;
    logic signed [15:0] target = 16'sd129;
    logic [7:0]         fast_windows = 8'd4;
    logic [15:0]        beta_min = 16'd1024, beta_max = 16'd16384, beta_init = 16'd4096;
    logic [15:0]        beta;
    logic               dither_on, dither_up;
    logic signed [13:0] last_count;

    bwservo u_cal (
        .clk, .rst_n, .enable, .active, .freeze, .pause, .early, .lag, .target, .fast_windows, .beta_min,
        .beta_max, .beta_init, .beta, .dither_on, .dither_up, .last_count
    );

    always #4 clk = ~clk;

    // The filter registers each sign one edge before it reaches y, so applied[k] is the sign in y
    // k edges ago.
    logic [31:0] applied = '0;
    logic        pending = 1'b0;
    int          delay = 3;
    int          mode = 0;    // 0 follow, 1 oppose, 2 agree 5 in 8
    int          cycle = 0;
    always @(posedge clk) begin
        applied <= {applied[30:0], pending};
        pending <= dither_up;
        cycle   <= cycle + 1;
    end

    always @(negedge clk) begin
        case (mode)
            0: early = applied[delay - 1];
            1: early = !applied[delay - 1];
            default: early = (cycle % 8 < 5) ? applied[delay - 1] : !applied[delay - 1];
        endcase
    end

    int errors = 0;

    task automatic expect_beta(input string what, input bit ok, input int want = -1);
        if (want >= 0)
            $display("%-52s beta %5d (want %5d), count %0d", what, beta, want, last_count);
        else
            $display("%-52s beta %5d, count %0d", what, beta, last_count);
        if (!ok) begin
            $display("FAIL: %s", what);
            errors++;
        end
    endtask

    task automatic restart;
        @(negedge clk) active = 1'b0;
        @(negedge clk) active = 1'b1;
    endtask

    // Windows count from the first edge whose lag-old sign was applied, lag + 1 edges after start,
    // and beta takes its step two edges after a window ends.
    task automatic after_windows(input int fast, input int slow);
        repeat (lag + 1 + 512 * fast + 4096 * slow + 2) @(posedge clk);
        #1;
    endtask

    initial begin
        int b;

        #10 rst_n = 1'b1;
        repeat (4) @(posedge clk);
        expect_beta("reset value", beta == 16'd4096 && !dither_on);

        // off or out of tracking gear: the register value and no dither
        beta_init = 16'd3000;
        enable = 1'b0;
        active = 1'b1;
        repeat (2000) @(posedge clk);
        #1 expect_beta("off, following its register", beta == 16'd3000 && !dither_on);
        enable = 1'b1;
        active = 1'b0;
        repeat (4) @(posedge clk);
        #1 expect_beta("on, out of tracking gear", beta == 16'd3000 && !dither_on);

        // signs that follow the dither at the lag read +512 a short window, far above the target,
        // so beta loses a quarter each window
        beta_init = 16'd8192;
        mode = 0;
        restart();
        after_windows(1, 0);
        expect_beta("follows at the lag, one short window", beta == 16'd6144 && last_count == 512, 6144);
        after_windows(1, 0);
        expect_beta("two short windows", beta == 16'd4608, 4608);

        // then long windows with steps of a sixteenth
        after_windows(2, 1);
        b = 4608 - 1152;
        b = b - (b >> 2);
        b = b - (b >> 4);
        expect_beta("two more short windows and one long", beta == 16'(b) && last_count == 4096, b);

        // opposite signs read -512 and beta gains a quarter a window, up to its clamp
        mode = 1;
        beta_init = 16'd4096;
        restart();
        after_windows(1, 0);
        expect_beta("opposes at the lag, one short window", beta == 16'd5120 && last_count == -512, 5120);
        beta_init = 16'd12000;
        restart();
        after_windows(2, 0);
        expect_beta("clamped at the top", beta == 16'd16384, 16384);

        // agreement 5 in 8 reads 128 a short window, 1024 scaled: beta falls to its floor
        mode = 2;
        beta_init = 16'd1300;
        restart();
        after_windows(2, 0);
        expect_beta("agreement 5 in 8, clamped at the floor", beta == 16'd1024 && last_count == 128, 1024);

        // The same signs one cycle later than the lag read about zero, because the dither is
        // nearly white. The closed loop turns that into a beta that grows to its clamp.
        mode = 0;
        delay = 4;
        beta_init = 16'd4096;
        restart();
        after_windows(1, 0);
        expect_beta("signs a cycle past the lag read near zero", last_count < 48 && last_count > -48);
        delay = 3;

        // a count equal to the target leaves beta alone
        target = 16'sd4096;
        beta_init = 16'd5000;
        restart();
        after_windows(4, 1);
        expect_beta("reading equal to the target", beta == 16'd5000 && last_count == 4096);
        target = 16'sd129;

        // HOLD keeps beta and the window count
        mode = 1;
        beta_init = 16'd4096;
        restart();
        repeat (300) @(posedge clk);
        #1 freeze = 1'b1;
        repeat (3000) @(posedge clk);
        #1 expect_beta("frozen through 3000 cycles", beta == 16'd4096);
        freeze = 1'b0;
        repeat (512 + lag + 1 - 300 + 1) @(posedge clk);
        #1 expect_beta("no step one edge after the window's end", beta == 16'd4096);
        @(posedge clk);
        #1 expect_beta("step two edges after the window's end", beta == 16'd5120, 5120);

        // windows that end in a pause are counted but not judged, and the dither goes on
        restart();
        pause = 1'b1;
        after_windows(2, 0);
        expect_beta("two windows in a pause", beta == 16'd4096 && last_count == -512 && dither_on);
        pause = 1'b0;
        after_windows(1, 0);
        expect_beta("the next window after it", beta == 16'd5120, 5120);

        // leaving tracking gear restores the register value
        active = 1'b0;
        repeat (2) @(posedge clk);
        #1 expect_beta("out of tracking gear again", beta == 16'd4096 && !dither_on);

        if (errors == 0)
            $display("PASS");
        else
            $display("FAIL: %0d errors", errors);
        $finish;
    end

endmodule
