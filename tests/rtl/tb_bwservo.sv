// Beta servo against long runs of one sign and against alternating signs
`timescale 1ns/1ps

module tb_bwservo;

    logic              clk = 1'b0, rst_n = 1'b0;
    logic              enable = 1'b0, active = 1'b0, early = 1'b0;
    logic signed [9:0] setpoint = 10'sd0;
    logic [15:0]       beta_init = 16'd4096;
    logic [15:0]       beta;

    bwservo u_servo (.clk, .rst_n, .enable, .active, .freeze(1'b0), .early, .setpoint, .beta_init, .beta);

    always #4 clk = ~clk;

    int errors = 0;
    int cycle = 0;
    int run_length = 1;

    // e flips every run_length cycles
    always @(posedge clk) begin
        cycle <= cycle + 1;
        if ((cycle + 1) % run_length == 0)
            early <= ~early;
    end

    task automatic expect_beta(input string what, input bit ok);
        $display("%-44s beta %5d (%6.4f LSB)", what, beta, beta / 16384.0);
        if (!ok) begin
            $display("FAIL: %s", what);
            errors++;
        end
    endtask

    initial begin
        logic [15:0] earlier;

        #10 rst_n = 1'b1;
        repeat (4) @(posedge clk);
        expect_beta("reset value", beta == 16'd4096);

        // off: follows its register
        run_length = 8;
        active = 1'b1;
        beta_init = 16'd3000;
        repeat (1024) @(posedge clk);
        #1 expect_beta("servo off, runs of 8", beta == 16'd3000);

        // runs of 8 agree 7 times in 8, so beta grows by 1/16 a window
        enable = 1'b1;
        beta_init = 16'd4096;
        repeat (257) @(posedge clk);
        #1 earlier = beta;
        repeat (256) @(posedge clk);
        #1 expect_beta("runs of 8, one window", beta == earlier + (earlier >> 4));
        repeat (256 * 40) @(posedge clk);
        #1 expect_beta("runs of 8, 40 more windows, held at the top", beta == 16'd32768);

        // alternating signs pull it down to the floor
        run_length = 1;
        repeat (256 * 4) @(posedge clk);
        #1 expect_beta("alternating, 4 windows", beta < 16'd32768 && beta > 16'd20000);
        repeat (256 * 80) @(posedge clk);
        #1 expect_beta("alternating, 80 more windows, held at the floor", beta == 16'd512);

        // set value above the correlation of runs of 2 (zero) drives beta down
        setpoint = 10'sd64;
        run_length = 2;
        active = 1'b0;
        repeat (2) @(posedge clk);
        #1 active = 1'b1;
        repeat (256 * 3 + 2) @(posedge clk);
        #1 expect_beta("runs of 2 below a set value of 64", beta < 16'd4096);

        // the same runs above a set value of -64 drive it up
        setpoint = -10'sd64;
        active = 1'b0;
        repeat (2) @(posedge clk);
        #1 active = 1'b1;
        repeat (256 * 3 + 2) @(posedge clk);
        #1 expect_beta("runs of 2 above a set value of -64", beta > 16'd4096);

        // leaving tracking gear restores the register value
        active = 1'b0;
        repeat (2) @(posedge clk);
        #1 expect_beta("out of tracking gear", beta == 16'd4096);

        if (errors == 0)
            $display("PASS");
        else
            $display("FAIL: %0d errors", errors);
        $finish;
    end

endmodule
