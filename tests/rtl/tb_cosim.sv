// d_cosim wrapper in Icarus: presets from plusargs, REF-aligned divider release, fine code climbing
`timescale 1ps/1ps

module tb_cosim;

    logic [13:0] din;
    wire  [27:0] dout;

    aitq_cosim dut (.din, .dout);

    wire [4:0] coarse  = dout[4:0];
    wire [8:0] fine    = dout[13:5];
    wire [3:0] tail    = dout[17:14];
    wire       bias_en = dout[18];
    wire       div_rst = dout[19];
    wire [2:0] gear    = dout[27:25];

    // REF 125 MHz, first rising edge at 4 ns
    always #4000 din[0] = ~din[0];

    initial begin
        #2000000;
        $display("FAIL: timeout");
        $finish;
    end

    int errors = 0;
    int ref_edges = 0;
    time release_time = 0;

    task automatic check(input string what, input bit ok);
        $display("%8.3f ns  %-44s %s  (coarse %0d fine %0d tail %0d gear %0d bias %b divrst %b)",
                 $realtime / 1000.0, what, ok ? "ok" : "FAILED", coarse, fine, tail, gear, bias_en, div_rst);
        if (!ok)
            errors++;
    endtask

    always @(posedge din[0])
        if (din[1])
            ref_edges <= ref_edges + 1;

    always @(negedge div_rst)
        release_time = $time;

    int coarse_set = 16, fine_set = 256, tail_set = 8, start_gear = 0, bias_wait = 1;
    int fine_before;

    initial begin

        void'($value$plusargs("coarse=%d", coarse_set));
        void'($value$plusargs("fine=%d", fine_set));
        void'($value$plusargs("tail=%d", tail_set));
        void'($value$plusargs("gear=%d", start_gear));
        void'($value$plusargs("biaswait=%d", bias_wait));

        // ivlng drives every input from x to low at start, which resets the logic
        din = '0;
        #500 din[1] = 1'b1;
        #400 check("presets out 400 ps after reset release",
                   coarse == coarse_set && fine == fine_set && tail == tail_set && bias_en && div_rst);

        wait (!div_rst);
        #1 check($sformatf("divider released on REF edge %0d", ref_edges), ref_edges == bias_wait);
        check("release 0 to 10 ps after the edge", (release_time - 4000) % 8000 <= 10);
        check("start gear", gear == 3'(start_gear));

        fine_before = fine;
        repeat (10) @(posedge din[0]);
        #100 check("fine code climbs with early low", fine > fine_before || fine == 9'd511);

        if (errors == 0)
            $display("PASS");
        else
            $display("FAIL: %0d errors", errors);
        $finish;
    end

endmodule
