// Simulation-only wrapper that runs aitq_logic inside ngspice through d_cosim
`timescale 1ps/1ps

module aitq_cosim (
    input  wire [13:0] din,
    output wire [27:0] dout
);

    wire        ref_clk = din[0];
    wire        rst_n   = din[1];

    reg         loading  = 1'b0;
    reg         load_clk = 1'b0;
    wire        clk      = loading ? load_clk : ref_clk;

    reg         we    = 1'b0;
    reg  [7:0]  addr  = 8'd0;
    reg  [15:0] wdata = 16'd0;
    wire [15:0] rdata;

    wire [4:0]  coarse;
    wire [8:0]  fine;
    wire [3:0]  tail;
    wire [2:0]  gear;
    wire        bias_en, div_rst, lock, lol, track, sat, fail;

    aitq_logic u_logic (
        .clk, .rst_n, .early(din[2]), .qlag(din[3]), .ahi_i(din[4]), .ahi_q(din[5]), .ph(din[13:6]),
        .we, .addr, .wdata, .rdata,
        .coarse, .fine, .tail, .bias_en, .div_rst, .lock, .lol, .track, .sat, .fail, .gear
    );


    // run presets, product reset values unless a plusarg says otherwise
    integer mode = 0, preset = 1, cal = 1, relock = 0;
    integer coarse_set = 16, fine_set = 256, tail_set = 8, start_gear = 0;
    integer acq_dwell = 192, gear_dwell = 64, bias_wait = 1;
    integer lock_window = 32, lock_threshold = 16, cal_target = 90, beta = 4096, band_window = 64;
    integer trim_wait = 40, band_limit = 6, hold = 0;
    integer lag = 4, beta_min = 1638, beta_max = 9830, cal_fast = 0, lock_run = 4;
    integer track_timeout = 2048;

    initial begin
        void'($value$plusargs("mode=%d", mode));
        void'($value$plusargs("preset=%d", preset));
        void'($value$plusargs("cal=%d", cal));
        void'($value$plusargs("relock=%d", relock));
        void'($value$plusargs("coarse=%d", coarse_set));
        void'($value$plusargs("fine=%d", fine_set));
        void'($value$plusargs("tail=%d", tail_set));
        void'($value$plusargs("gear=%d", start_gear));
        void'($value$plusargs("acqdwell=%d", acq_dwell));
        void'($value$plusargs("geardwell=%d", gear_dwell));
        void'($value$plusargs("biaswait=%d", bias_wait));
        void'($value$plusargs("window=%d", lock_window));
        void'($value$plusargs("threshold=%d", lock_threshold));
        void'($value$plusargs("caltarget=%d", cal_target));
        void'($value$plusargs("beta=%d", beta));
        void'($value$plusargs("bandwindow=%d", band_window));
        void'($value$plusargs("hold=%d", hold));
        void'($value$plusargs("trimwait=%d", trim_wait));
        void'($value$plusargs("bandlimit=%d", band_limit));
        void'($value$plusargs("lag=%d", lag));
        void'($value$plusargs("betamin=%d", beta_min));
        void'($value$plusargs("betamax=%d", beta_max));
        void'($value$plusargs("calfast=%d", cal_fast));
        void'($value$plusargs("lockrun=%d", lock_run));
        void'($value$plusargs("tracktimeout=%d", track_timeout));
    end

    // With +hold=1 the outputs show the presets, bias on and the divider held, until the presets are
    // loaded. A deck that starts from its operating point then has no glitch on the bias enable.
    reg     loaded = 1'b0;
    wire [27:0] held = {start_gear[2:0], 5'b00000, 1'b1, 1'b1, tail_set[3:0], fine_set[8:0], coarse_set[4:0]};

    assign dout = (hold != 0 && !loaded) ? held
                                         : {gear, fail, sat, track, lol, lock, div_rst, bias_en, tail, fine, coarse};

    // The registers are loaded on a private 100 GHz clock right after rst_n rises, so the codes show
    // the presets within 250 ps instead of after 15 REF cycles. REF takes the clock back
    // only while low to avoid a false edge.
    localparam integer BURST = 24;

    task automatic pulse;
        begin
            #5 load_clk = 1'b1;
            #5 load_clk = 1'b0;
        end
    endtask

    task automatic write(input [7:0] a, input integer d);
        begin
            we    = 1'b1;
            addr  = a;
            wdata = d[15:0];
            pulse();
            we    = 1'b0;
        end
    endtask

    // Sequencer leaves reset at pulse 3 and counts every later pulse in BIAS, so BIAS_WAIT is padded
    // by those pulses and the divider reset is released on REF edge number bias_wait.
    always @(posedge rst_n) begin
        loading = 1'b1;
        pulse();
        pulse();
        write(8'h00, (relock << 4) | (cal << 3) | (preset << 2) | mode);
        write(8'h01, coarse_set);
        write(8'h02, fine_set);
        write(8'h03, tail_set);
        write(8'h04, start_gear);
        write(8'h05, acq_dwell);
        write(8'h06, gear_dwell);
        write(8'h08, lock_window);
        write(8'h09, lock_threshold);
        write(8'h0a, cal_target);
        write(8'h0b, beta);
        write(8'h0c, band_window);
        write(8'h0d, trim_wait);
        write(8'h0e, band_limit);
        write(8'h0f, lag);
        write(8'h18, beta_min);
        write(8'h19, beta_max);
        write(8'h1a, cal_fast);
        write(8'h1b, lock_run);
        write(8'h1c, track_timeout);
        write(8'h07, bias_wait + BURST - 3);
        pulse();
        wait (!ref_clk);
        loading = 1'b0;
        loaded  = 1'b1;
    end

endmodule
