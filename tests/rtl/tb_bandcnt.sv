// Johnson-state frequency count with the 2 GHz clock fast and slow against REF
`timescale 1ps/1fs

module tb_bandcnt;

    logic               clk = 1'b0, rst_n = 1'b0;
    logic [7:0]         ph = 8'h00;
    logic               start = 1'b0;
    logic [7:0]         window = 8'd64;
    logic signed [11:0] error;
    logic               done;

    bandcnt u_count (.clk, .rst_n, .ph, .start, .window, .error, .done);

    always #4000 clk = ~clk;

    // divider: Johnson counter on a clock of 16 + offset periods a REF cycle
    real offset = 0.0;
    always #(8000.0 / (16.0 + offset)) ph = {ph[6:0], ~ph[7]};

    int errors = 0;

    task automatic measure(input real clocks, input int length);
        window = 8'(length);
        offset = clocks;
        repeat (3) @(posedge clk);
        #1 start = 1'b1;
        @(posedge clk);
        #1 start = 1'b0;
        @(posedge done);
        #1;
        $display("offset %6.2f clocks a cycle, window %0d: error %0d (expect %0.1f)",
                 clocks, length, error, clocks * length);
        if (error > clocks * length + 1.0 || error < clocks * length - 1.0) begin
            $display("FAIL: count off by more than one clock");
            errors++;
        end
    endtask

    initial begin
        #100 rst_n = 1'b1;
        measure( 1.0, 64);
        measure(-1.0, 64);
        measure( 0.0, 64);
        measure( 1.0, 200);
        measure(-1.0, 200);
        measure( 0.25, 64);
        measure(-2.6, 64);
        measure( 6.0, 32);
        measure(-6.0, 32);
        if (errors == 0)
            $display("PASS");
        else
            $display("FAIL: %0d errors", errors);
        $finish;
    end

endmodule
