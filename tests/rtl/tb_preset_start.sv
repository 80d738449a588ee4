// A preset start in a late gear must use that gear's gains from the first loop cycle
`timescale 1ps/1ps

module tb_preset_start;
    reg  [13:0] din = 14'd0;
    wire [27:0] dout;
    integer     cycle, failures = 0;
    integer     start_fine = 164;

    aitq_cosim dut (.din(din), .dout(dout));

    initial begin
        din[2] = 1'b1;
        din[1] = 1'b1;
        #10 din[1] = 1'b0;
        #290 din[1] = 1'b1;
        #700;
        for (cycle = 0; cycle < 8; cycle = cycle + 1) begin
            din[0] = 1'b1;
            #4000 din[0] = 1'b0;
            #4000;
            // DIV stays early, so the code may only fall by beta plus alpha a cycle, rounded up
            if (dout[13:5] + 9'd2 + cycle < start_fine || dout[13:5] > start_fine) begin
                $display("FAIL: cycle %0d fine %0d after a preset of %0d", cycle, dout[13:5], start_fine);
                failures = failures + 1;
            end
        end
        if (failures == 0)
            $display("PASS");
        $finish;
    end
endmodule
