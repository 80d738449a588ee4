// Filter and delta-sigma against a bang-bang phase model with targets at and beyond the code ends,
// with the calibration's dither on in tracking gear
`timescale 1ns/1ps

module tb_dlf_ends;

    localparam int F = 14;

    logic          clk = 1'b0, rst_n = 1'b0;
    logic          run = 1'b0, load = 1'b0, early = 1'b0;
    logic          dither_on = 1'b0, dither_up = 1'b0;
    logic [8:0]    load_code = 9'd256;
    logic [2:0]    gear = 3'd0;
    logic [15:0]   beta_track = 16'd4096;
    logic [8+F:0]  y;
    logic          sat, int_high, int_low;
    logic [8:0]    code;

    dlf #(.F(F)) u_dlf (
        .clk, .rst_n, .run, .freeze(1'b0), .load, .load_code, .early, .gear, .beta_track,
        .dither_on, .dither_up, .y, .sat, .int_high, .int_low
    );

    dsm #(.F(F)) u_dsm (.clk, .rst_n, .freeze(1'b0), .manual(1'b0), .manual_code(9'd0), .y, .code);

    always #4 clk = ~clk;

    int errors = 0;
    int seed = 3;

    always @(posedge clk)
        dither_up <= $urandom(seed) & 1;

    // One case: preset, close the loop for the given cycles, then check the last half.
    task automatic run_case(input int g, input real target, input int start, input int cycles,
                            input bit expect_sat, input bit reachable);
        real    phase, sum, mean, beta_lsb, alpha_lsb, bound;
        int     previous, step, max_step, sat_count;
        bit     wrapped;

        gear      = 3'(g);
        dither_on = g == 7;
        load_code = 9'(start);
        load      = 1'b1;
        run       = 1'b0;
        @(posedge clk);
        #1 load = 1'b0;

        // y and then the code follow the load one edge apart
        @(posedge clk);
        @(posedge clk);
        #1 run = 1'b1;

        beta_lsb  = (g == 7) ? beta_track / 16384.0 : 32.0 / (1 << g);
        alpha_lsb = (g == 7) ? (beta_track >> 8) / 16384.0 : (g == 0) ? 2.0 : beta_lsb / 32.0;
        // The kick reverses with e, the dither swings by beta/2, and the delta-sigma residue adds
        // less than 2 LSB either way.
        bound     = $ceil(2.0 * beta_lsb + (dither_on ? beta_lsb / 2.0 : 0.0) + alpha_lsb + 2.0) - 1.0;

        phase     = 0.0;
        previous  = code;
        max_step  = 0;
        sat_count = 0;
        sum       = 0.0;
        wrapped   = 1'b0;
        for (int n = 0; n < cycles; n++) begin
            early = phase > 0.0;
            @(posedge clk);
            #1;
            phase = phase + (code - target);
            step  = code - previous;
            if (step < 0)
                step = -step;
            if (step > max_step)
                max_step = step;
            if (step > 256)
                wrapped = 1'b1;
            previous = code;
            if (sat)
                sat_count++;
            if (n >= cycles / 2)
                sum = sum + code;
        end
        mean = sum / (cycles - cycles / 2);
        run  = 1'b0;

        $display("gear %0d target %7.2f: mean %8.3f, largest step %0d (bound %0.0f), sat cycles %0d",
                 g, target, mean, max_step, bound, sat_count);
        if (wrapped) begin
            $display("FAIL: code wrapped");
            errors++;
        end
        if (max_step > bound) begin
            $display("FAIL: step %0d above %0.0f", max_step, bound);
            errors++;
        end
        if (expect_sat != (sat_count > 0)) begin
            $display("FAIL: saturation flag %0s", expect_sat ? "never set" : "set");
            errors++;
        end
        if (reachable && (mean - target > 0.25 || target - mean > 0.25)) begin
            $display("FAIL: mean code off target");
            errors++;
        end
        if (!reachable && target < 0 && mean != 0.0) begin
            $display("FAIL: code not held at 0");
            errors++;
        end
        if (!reachable && target > 511 && mean != 511.0) begin
            $display("FAIL: code not held at 511");
            errors++;
        end
    endtask

    initial begin
        #10 rst_n = 1'b1;

        // Presets sit a few LSB from the target because the phase model never slips a cycle and
        // would wind up over a long pull-in.

        // acquisition gear
        run_case(0,   2.0,   10,  4096, 1, 1);
        run_case(0, 480.0,  472,  4096, 1, 1);
        run_case(0, 510.95, 503,  4096, 1, 1);
        run_case(0,  -1.0,    8,  4096, 1, 0);
        run_case(0, 513.0,  505,  4096, 1, 0);

        // tracking gear
        run_case(7,   2.0,    2, 16384, 0, 1);
        run_case(7, 480.0,  480, 16384, 0, 1);
        run_case(7, 510.95, 511, 16384, 0, 1);
        run_case(7,  -1.0,    1, 16384, 1, 0);
        run_case(7, 513.0,  510, 16384, 1, 0);

        if (errors == 0)
            $display("PASS");
        else
            $display("FAIL: %0d errors", errors);
        $finish;
    end

endmodule
