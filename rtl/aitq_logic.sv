// AITQ loop logic on the 125 MHz reference, with a REF-activity check on DIV.
// The sequencer brings the oscillator up and steps the filter's gears, the filter and delta-sigma
// turn the bang-bang sign into the fine code, and the lock detector and the gain calibration watch
// the same sign. In MANUAL the code outputs come straight from the registers. A missing REF clears
// `lock` and sets `lol` from the DIV side, since no REF edge is there to do it.

module aitq_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        early,
    input  logic        qlag,
    input  logic        ahi_i,
    input  logic        ahi_q,
    input  logic [7:0]  ph,

    input  logic        we,
    input  logic [7:0]  addr,
    input  logic [15:0] wdata,
    output logic [15:0] rdata,

    output logic [4:0]  coarse,
    output logic [8:0]  fine,
    output logic [3:0]  tail,
    output logic        bias_en,
    output logic        div_rst,
    output logic        lock,
    output logic        lol,
    output logic        track,
    output logic        sat,
    output logic        fail,
    output logic [2:0]  gear
);

    localparam int F = 14;

    logic               rst_core_n;
    logic [1:0]         rst_pipe;
    logic [1:0]         qlag_pipe, ahi_pipe;

    logic [1:0]         mode;
    logic               preset, cal_en, relock_en;
    logic [4:0]         coarse_set;
    logic [8:0]         fine_set;
    logic [3:0]         tail_set;
    logic [2:0]         start_gear;
    logic [15:0]        acq_dwell, gear_dwell, bias_wait, trim_wait;
    logic [11:0]        band_limit;
    logic [9:0]         lock_window, lock_threshold;
    logic signed [15:0] cal_target;
    logic [15:0]        beta_track, beta, beta_min, beta_max, track_timeout;
    logic [7:0]         band_window, cal_fast;
    logic [3:0]         cal_lag, lock_run;
    logic signed [13:0] cal_count;
    logic               dither_on, dither_up;
    logic signed [3:0]  band_step;

    logic [3:0]         state;
    logic [4:0]         coarse_loop;
    logic [3:0]         tail_loop;
    logic               run, freeze, load, band_start, band_done, cal_pause;
    logic [8:0]         load_code;
    logic [8+F:0]       y;
    logic               sat_now, int_high, int_low;
    logic signed [11:0] band_error;
    logic               manual;
    logic               lock_core, lol_core, ref_missing, ref_gap;
    logic               early_late, int_high_late, int_low_late, sat_late;

    // reset: asynchronous assert, release on REF
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            rst_pipe <= '0;
        else
            rst_pipe <= {rst_pipe[0], 1'b1};
    end
    assign rst_core_n = rst_pipe[1];

    // comparator and sequence inputs are asynchronous to REF
    always_ff @(posedge clk or negedge rst_core_n) begin
        if (!rst_core_n) begin
            qlag_pipe <= '0;
            ahi_pipe  <= '0;
        end else begin
            qlag_pipe <= {qlag_pipe[0], qlag};
            ahi_pipe  <= {ahi_pipe[0], ahi_i | ahi_q};
        end
    end

    // The detector retimes early on the falling edge of REF, so only the filter's final select can
    // take it within the cycle. The sequencer and the lock detector see e and the clamp flags one
    // REF cycle late.
    always_ff @(posedge clk or negedge rst_core_n) begin
        if (!rst_core_n) begin
            early_late    <= 1'b0;
            int_high_late <= 1'b0;
            int_low_late  <= 1'b0;
            sat_late      <= 1'b0;
        end else begin
            early_late    <= early;
            int_high_late <= int_high;
            int_low_late  <= int_low;
            sat_late      <= sat_now;
        end
    end

    regs u_regs (
        .clk, .rst_n(rst_core_n), .we, .addr, .wdata, .rdata,
        .mode, .preset, .cal_en, .relock_en, .coarse_set, .fine_set, .tail_set, .start_gear,
        .acq_dwell, .gear_dwell, .bias_wait, .lock_window, .lock_threshold, .cal_target,
        .beta_track, .band_window, .trim_wait, .band_limit, .cal_lag, .beta_min, .beta_max,
        .cal_fast, .lock_run, .track_timeout,
        .state, .lock, .lol, .fail, .sat, .track, .gear, .bias_en, .div_rst,
        .coarse, .fine, .tail, .beta, .band_error, .cal_count
    );

    seq u_seq (
        .clk, .rst_n(rst_core_n),
        .mode, .preset, .relock_en, .coarse_set, .fine_set, .tail_set, .start_gear,
        .acq_dwell, .gear_dwell, .bias_wait, .trim_wait, .band_limit, .lock_window, .lock_threshold,
        .track_timeout,
        .early(early_late), .band_step, .int_high(int_high_late), .int_low(int_low_late),
        .lock(lock_core), .lol(lol_core), .ref_gap,
        .qlag(qlag_pipe[1]), .ahi(ahi_pipe[1]), .band_error, .band_done,
        .state, .coarse(coarse_loop), .tail(tail_loop), .gear, .bias_en, .div_rst, .track, .fail,
        .run, .freeze, .load, .load_code, .band_start, .cal_pause
    );

    bwservo u_bwservo (
        .clk, .rst_n(rst_core_n), .enable(cal_en), .active(track && run), .freeze, .pause(cal_pause),
        .early, .lag(cal_lag), .target(cal_target), .fast_windows(cal_fast), .beta_min, .beta_max,
        .beta_init(beta_track), .beta, .dither_on, .dither_up, .last_count(cal_count)
    );

    dlf #(.F(F)) u_dlf (
        .clk, .rst_n(rst_core_n), .run, .freeze, .load, .load_code, .early, .gear,
        .beta_track(beta), .dither_on, .dither_up, .y, .sat(sat_now), .int_high, .int_low
    );

    dsm #(.F(F)) u_dsm (
        .clk, .rst_n(rst_core_n), .freeze, .manual, .manual_code(fine_set), .y, .code(fine)
    );

    lockdet u_lockdet (
        .clk, .rst_n(rst_core_n), .active(track && run), .freeze, .gap(ref_gap), .early(early_late), .sat(sat_late),
        .step(band_step), .window(lock_window), .threshold(lock_threshold), .run_length(lock_run),
        .lock(lock_core), .lol(lol_core)
    );

    refcheck u_refcheck (
        .clk, .div(ph[0]), .rst_n(rst_core_n), .missing(ref_missing), .gap(ref_gap)
    );

    // the DIV-side flag acts on the outputs without a REF edge
    assign lock = lock_core && !ref_missing;
    assign lol  = lol_core || ref_missing;

    bandcnt u_bandcnt (
        .clk, .rst_n(rst_core_n), .ph, .start(band_start), .window(band_window),
        .error(band_error), .done(band_done), .step(band_step)
    );

    always_ff @(posedge clk or negedge rst_core_n) begin
        if (!rst_core_n)
            sat <= 1'b0;
        else if (!freeze)
            sat <= sat_now;
    end

    // Codes in use. The fine code comes straight from the delta-sigma's register, which takes the FINE
    // register in MANUAL; the coarse and tail codes move only between the loop's gears.
    assign manual = state == 4'd10;
    assign coarse = manual ? coarse_set : coarse_loop;
    assign tail   = manual ? tail_set   : tail_loop;

endmodule
