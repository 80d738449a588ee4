// Register block on a synchronous write bus with a combinational read

module regs (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               we,
    input  logic [7:0]         addr,
    input  logic [15:0]        wdata,
    output logic [15:0]        rdata,

    output logic [1:0]         mode,
    output logic               preset,
    output logic               cal_en,
    output logic               relock_en,
    output logic [4:0]         coarse_set,
    output logic [8:0]         fine_set,
    output logic [3:0]         tail_set,
    output logic [2:0]         start_gear,
    output logic [15:0]        acq_dwell,
    output logic [15:0]        gear_dwell,
    output logic [15:0]        bias_wait,
    output logic [9:0]         lock_window,
    output logic [9:0]         lock_threshold,
    output logic signed [15:0] cal_target,
    output logic [15:0]        beta_track,
    output logic [7:0]         band_window,
    output logic [15:0]        trim_wait,
    output logic [11:0]        band_limit,
    output logic [3:0]         cal_lag,
    output logic [15:0]        beta_min,
    output logic [15:0]        beta_max,
    output logic [7:0]         cal_fast,
    output logic [3:0]         lock_run,
    output logic [15:0]        track_timeout,

    input  logic [3:0]         state,
    input  logic               lock,
    input  logic               lol,
    input  logic               fail,
    input  logic               sat,
    input  logic               track,
    input  logic [2:0]         gear,
    input  logic               bias_en,
    input  logic               div_rst,
    input  logic [4:0]         coarse,
    input  logic [8:0]         fine,
    input  logic [3:0]         tail,
    input  logic [15:0]        beta,
    input  logic signed [11:0] band_error,
    input  logic signed [13:0] cal_count
);

    localparam logic [7:0] CTRL           = 8'h00;
    localparam logic [7:0] COARSE         = 8'h01;
    localparam logic [7:0] FINE           = 8'h02;
    localparam logic [7:0] TAIL           = 8'h03;
    localparam logic [7:0] START_GEAR     = 8'h04;
    localparam logic [7:0] ACQ_DWELL      = 8'h05;
    localparam logic [7:0] GEAR_DWELL     = 8'h06;
    localparam logic [7:0] BIAS_WAIT      = 8'h07;
    localparam logic [7:0] LOCK_WINDOW    = 8'h08;
    localparam logic [7:0] LOCK_THRESHOLD = 8'h09;
    localparam logic [7:0] CAL_TARGET     = 8'h0a;
    localparam logic [7:0] BETA_TRACK     = 8'h0b;
    localparam logic [7:0] BAND_WINDOW    = 8'h0c;
    localparam logic [7:0] TRIM_WAIT      = 8'h0d;
    localparam logic [7:0] BAND_LIMIT     = 8'h0e;
    localparam logic [7:0] CAL_LAG        = 8'h0f;
    localparam logic [7:0] STATUS         = 8'h10;
    localparam logic [7:0] COARSE_USED    = 8'h11;
    localparam logic [7:0] FINE_USED      = 8'h12;
    localparam logic [7:0] TAIL_USED      = 8'h13;
    localparam logic [7:0] BETA_USED      = 8'h14;
    localparam logic [7:0] BAND_ERROR     = 8'h15;
    localparam logic [7:0] CAL_COUNT      = 8'h16;
    localparam logic [7:0] BETA_MIN       = 8'h18;
    localparam logic [7:0] BETA_MAX       = 8'h19;
    localparam logic [7:0] CAL_FAST       = 8'h1a;
    localparam logic [7:0] LOCK_RUN       = 8'h1b;
    localparam logic [7:0] TRACK_TIMEOUT  = 8'h1c;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mode           <= 2'd0;
            preset         <= 1'b0;
            cal_en         <= 1'b1;
            relock_en      <= 1'b0;
            coarse_set     <= 5'd16;
            fine_set       <= 9'd256;
            tail_set       <= 4'd8;
            start_gear     <= 3'd0;
            acq_dwell      <= 16'd192;
            gear_dwell     <= 16'd64;
            bias_wait      <= 16'd125;
            lock_window    <= 10'd32;
            lock_threshold <= 10'd16;
            cal_target     <= 16'sd90;
            beta_track     <= 16'd4096;
            band_window    <= 8'd64;
            trim_wait      <= 16'd40;
            band_limit     <= 12'd6;
            cal_lag        <= 4'd4;
            beta_min       <= 16'd1638;
            beta_max       <= 16'd9830;
            cal_fast       <= 8'd0;
            lock_run       <= 4'd4;
            track_timeout  <= 16'd2048;
        end else if (we) begin
            case (addr)
                CTRL: begin
                    mode      <= wdata[1:0];
                    preset    <= wdata[2];
                    cal_en    <= wdata[3];
                    relock_en <= wdata[4];
                end
                COARSE:         coarse_set     <= wdata[4:0];
                FINE:           fine_set       <= wdata[8:0];
                TAIL:           tail_set       <= wdata[3:0];
                START_GEAR:     start_gear     <= wdata[2:0];
                ACQ_DWELL:      acq_dwell      <= wdata;
                GEAR_DWELL:     gear_dwell     <= wdata;
                BIAS_WAIT:      bias_wait      <= wdata;
                LOCK_WINDOW:    lock_window    <= wdata[9:0];
                LOCK_THRESHOLD: lock_threshold <= wdata[9:0];
                CAL_TARGET:     cal_target     <= wdata;
                BETA_TRACK:     beta_track     <= wdata;
                BAND_WINDOW:    band_window    <= wdata[7:0];
                TRIM_WAIT:      trim_wait      <= wdata;
                BAND_LIMIT:     band_limit     <= wdata[11:0];
                CAL_LAG:        cal_lag        <= wdata[3:0];
                BETA_MIN:       beta_min       <= wdata;
                BETA_MAX:       beta_max       <= wdata;
                CAL_FAST:       cal_fast       <= wdata[7:0];
                LOCK_RUN:       lock_run       <= wdata[3:0];
                TRACK_TIMEOUT:  track_timeout  <= wdata;
                default: ;
            endcase
        end
    end

    always_comb begin
        case (addr)
            CTRL:           rdata = {11'd0, relock_en, cal_en, preset, mode};
            COARSE:         rdata = {11'd0, coarse_set};
            FINE:           rdata = {7'd0, fine_set};
            TAIL:           rdata = {12'd0, tail_set};
            START_GEAR:     rdata = {13'd0, start_gear};
            ACQ_DWELL:      rdata = acq_dwell;
            GEAR_DWELL:     rdata = gear_dwell;
            BIAS_WAIT:      rdata = bias_wait;
            LOCK_WINDOW:    rdata = {6'd0, lock_window};
            LOCK_THRESHOLD: rdata = {6'd0, lock_threshold};
            CAL_TARGET:     rdata = cal_target;
            BETA_TRACK:     rdata = beta_track;
            BAND_WINDOW:    rdata = {8'd0, band_window};
            TRIM_WAIT:      rdata = trim_wait;
            BAND_LIMIT:     rdata = {4'd0, band_limit};
            CAL_LAG:        rdata = {12'd0, cal_lag};
            STATUS:         rdata = {2'd0, div_rst, bias_en, gear, track, sat, fail, lol, lock, state};
            COARSE_USED:    rdata = {11'd0, coarse};
            FINE_USED:      rdata = {7'd0, fine};
            TAIL_USED:      rdata = {12'd0, tail};
            BETA_USED:      rdata = beta;
            BAND_ERROR:     rdata = {{4{band_error[11]}}, band_error};
            CAL_COUNT:      rdata = {{2{cal_count[13]}}, cal_count};
            BETA_MIN:       rdata = beta_min;
            BETA_MAX:       rdata = beta_max;
            CAL_FAST:       rdata = {8'd0, cal_fast};
            LOCK_RUN:       rdata = {12'd0, lock_run};
            TRACK_TIMEOUT:  rdata = track_timeout;
            default:        rdata = 16'd0;
        endcase
    end

endmodule
