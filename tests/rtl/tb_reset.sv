// Reset test: every aitq_logic output must stay known from reset on, through a preset lock, HOLD,
// MANUAL, a cold start around a small phase model and a gap in REF. Runs on the RTL and on the gate
// netlist, so it looks at ports only.
`timescale 1ns/1ps

module tb_reset;

    logic        clk = 1'b0, rst_n;
    logic        early = 1'b0, qlag = 1'b0, ahi_i = 1'b0, ahi_q = 1'b0;
    logic [7:0]  ph = 8'h00, ph_next = 8'h00;
    logic        we = 1'b0;
    logic [7:0]  addr = 8'h10;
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

    task automatic sample;
        for (int i = 0; i < 44; i++)
            if ($isunknown(outputs[i]))
                unknown[i] = 1'b1;
    endtask

    // phase model: 230 fine LSB a coarse step, a DIV period of 38096 LSB cycles
    localparam real COARSE_STEP = 230.0;
    localparam real PERIOD      = 38096.0;
    real target = 14 * COARSE_STEP + 300.4;
    real phase  = 0.0;
    real clocks = 0.0;
    bit  model  = 1'b1;
    int  seed   = 11;

    function automatic real frequency();
        if ($isunknown({coarse, fine}))
            return target;
        return fine + COARSE_STEP * coarse;
    endfunction

    // States come from STATUS, read every other cycle; the other cycles sweep every address.
    bit [15:0] visited = '0;
    bit        lock_seen = 1'b0;
    int        cycle = 0;

    always @(posedge clk) begin
        #1;
        if (!model)
            early = $urandom(seed) & 1;
        else if (div_rst === 1'b1)
            phase = 0.0;
        else begin
            phase = phase + frequency() - target;
            if (phase >= PERIOD / 2)
                phase = phase - PERIOD;
            if (phase < -PERIOD / 2)
                phase = phase + PERIOD;
            early = phase > 0.0;
        end
        if (div_rst === 1'b1)
            clocks = 0.0;
        else
            clocks = clocks + 16.0 + 4.2e-4 * (frequency() - target);
        // half a DIV period after the edge the Johnson state is inverted, so ph0 runs as DIV
        if (div_rst === 1'b0)
            ph = ~ph;
        for (int i = 0; i < 8; i++)
            ph_next[i] = $rtoi($floor(clocks)) % 16 > i && $rtoi($floor(clocks)) % 16 <= i + 8;
        ahi_i = bias_en === 1'b1 && tail >= 4'd11;
        ahi_q = ahi_i;
        qlag  = bias_en === 1'b1;
        if (lock === 1'b1)
            lock_seen = 1'b1;
    end

    always @(negedge clk) begin
        ph = ph_next;
        sample();
        if (addr == 8'h10 && !we && !$isunknown(rdata[3:0]))
            visited[rdata[3:0]] = 1'b1;
        if (!we)
            addr = (cycle % 2 == 0) ? 8'h10 : 8'((cycle / 2) % 32);
        cycle++;
    end

    // REF stopped low, with DIV running on
    bit ref_on = 1'b1;
    bit gap_flagged = 1'b0;

    task automatic ref_gap(input int div_periods);
        bit locked;
        @(negedge clk);
        locked = lock === 1'b1;
        ref_on = 1'b0;
        repeat (div_periods) begin
            #4 ph = ~ph;
            sample();
            #4 ph = ~ph;
            sample();
        end
        if (locked && lock === 1'b0 && lol === 1'b1)
            gap_flagged = 1'b1;
        ref_on = 1'b1;
    endtask

    task automatic cycles(input int n);
        repeat (n) @(posedge clk);
    endtask

    task automatic write(input logic [7:0] a, input logic [15:0] d);
        @(negedge clk);
        #1;
        we    = 1'b1;
        addr  = a;
        wdata = d;
        @(negedge clk);
        #1 we = 1'b0;
    endtask

    initial begin
        // reset asserted from power-up x, no clock edge yet
        #1 rst_n = 1'b0;
        #1 sample();

        // clock runs in reset
        repeat (4) begin
            #4 clk = 1'b1;
            #4 clk = 1'b0;
        end
        fork
            forever #4 clk = ref_on ? ~clk : 1'b0;
        join_none

        // preset start into lock
        @(negedge clk) rst_n = 1'b1;
        cycles(3);
        write(8'h00, 16'h000c);
        write(8'h01, 16'd14);
        write(8'h02, 16'd296);
        write(8'h03, 16'd9);
        write(8'h05, 16'd32);
        write(8'h1b, 16'd2);
        write(8'h0d, 16'd8);
        write(8'h07, 16'd2);
        cycles(1600);

        // HOLD with e stirred, then AUTO again
        write(8'h00, 16'h000d);
        model = 1'b0;
        cycles(300);
        model = 1'b1;
        write(8'h00, 16'h000c);
        cycles(300);

        // MANUAL, then a cold start through trim, sequence check and band search
        write(8'h01, 16'd7);
        write(8'h02, 16'd123);
        write(8'h00, 16'h000e);
        cycles(200);
        write(8'h00, 16'h0008);
        cycles(2500);

        // REF missing for 40 DIV periods, then back
        ref_gap(40);
        cycles(100);

        for (int i = 0; i < 44; i++)
            if (unknown[i])
                $display("unknown output bit %0d", i);
        for (int s = 0; s < 16; s++)
            if (visited[s])
                $display("state %0d visited", s);
        $display("lock_seen %0d", lock_seen);
        $display("ref_gap_flagged %0d", gap_flagged);
        $display("xz_bits %0d", $countones(unknown));
        $finish;
    end

endmodule
