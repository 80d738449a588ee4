// Start-up sequencer and gear stepping.
// After reset we turn the bias on, release the divider and either take the preset codes or run the
// tail trim, the I/Q sequence check and the band search. The loop then steps down from its start
// gear to tracking, leaving a gear after its dwell and two quiet windows. A pinned integrator hops
// a band or returns the loop to acquisition, and restarts that never reach lock end in FAIL.

module seq (
    input  logic               clk,
    input  logic               rst_n,

    input  logic [1:0]         mode,
    input  logic               preset,
    input  logic               relock_en,
    input  logic [4:0]         coarse_set,
    input  logic [8:0]         fine_set,
    input  logic [3:0]         tail_set,
    input  logic [2:0]         start_gear,
    input  logic [15:0]        acq_dwell,
    input  logic [15:0]        gear_dwell,
    input  logic [15:0]        bias_wait,
    input  logic [15:0]        trim_wait,
    input  logic [11:0]        band_limit,
    input  logic [9:0]         lock_window,
    input  logic [9:0]         lock_threshold,
    input  logic [15:0]        track_timeout,

    input  logic               early,
    input  logic signed [3:0]  band_step,
    input  logic               int_high,
    input  logic               int_low,
    input  logic               lock,
    input  logic               lol,
    input  logic               ref_gap,
    input  logic               qlag,
    input  logic               ahi,
    input  logic signed [11:0] band_error,
    input  logic               band_done,

    output logic [3:0]         state,
    output logic [4:0]         coarse,
    output logic [3:0]         tail,
    output logic [2:0]         gear,
    output logic               bias_en,
    output logic               div_rst,
    output logic               track,
    output logic               fail,
    output logic               run,
    output logic               freeze,
    output logic               load,
    output logic [8:0]         load_code,
    output logic               band_start,
    output logic               cal_pause
);

    localparam logic [3:0] IDLE    = 4'd0;
    localparam logic [3:0] BIAS    = 4'd1;
    localparam logic [3:0] TRIM    = 4'd2;
    localparam logic [3:0] SEQCHK  = 4'd3;
    localparam logic [3:0] BAND    = 4'd4;
    localparam logic [3:0] ACQ     = 4'd5;
    localparam logic [3:0] HOP     = 4'd6;
    localparam logic [3:0] GEAR    = 4'd7;
    localparam logic [3:0] TRACK   = 4'd8;
    localparam logic [3:0] HOLD    = 4'd9;
    localparam logic [3:0] MANUAL  = 4'd10;
    localparam logic [3:0] RESTART = 4'd11;
    localparam logic [3:0] SYNC    = 4'd12;
    localparam logic [3:0] FAIL    = 4'd15;

    localparam logic [1:0] MODE_HOLD   = 2'd1;
    localparam logic [1:0] MODE_MANUAL = 2'd2;

    // consecutive integrator clips before a band hop or a return to acquisition
    localparam logic [4:0]  PINNED_LIMIT = 5'd16;

    // 2 beta/alpha, the shortest dwell in acquisition and in gears 1 to 6
    localparam logic [15:0] ACQ_DWELL_MIN  = 16'd32;
    localparam logic [15:0] GEAR_DWELL_MIN = 16'd64;

    // hops, refused hops, returns to acquisition and timeouts allowed without reaching lock
    localparam logic [2:0]  RESTART_LIMIT = 3'd4;

    // sequence check: qlag votes, agreement needed, bias-off time, tries
    localparam logic [15:0] CHECK_CYCLES = 16'd16;
    localparam logic [4:0]  CHECK_AGREE  = 5'd12;
    localparam logic [15:0] RESTART_OFF  = 16'd16;
    localparam logic [1:0]  CHECK_TRIES  = 2'd3;

    logic [3:0]         resume, state_next, resume_next;
    logic [4:0]         coarse_next;
    logic [3:0]         tail_next;
    logic [2:0]         gear_next;
    logic [15:0]        count, count_next;
    logic [4:0]         pinned, pinned_next;
    logic               hop_up, hop_up_next;
    logic               bias_en_next, div_rst_next;
    logic               lol_last;

    // gear windows of e
    logic [9:0]         window_count, window_count_next;
    logic signed [10:0] window_sum, window_sum_next;
    logic signed [11:0] window_limit;
    logic signed [5:0]  window_drift, window_drift_next;
    logic               window_end, balanced, quiet, quiet_last, dwell_done, gear_leave, timeout;
    logic [15:0]        dwell, dwell_last;
    logic [2:0]         restarts, restarts_next;
    logic               short, hop_go, refused, refused_next;

    // search bookkeeping
    logic [2:0]         bit_index, bit_index_next;
    logic [4:0]         votes, votes_next;
    logic [1:0]         tries, tries_next;
    logic               band_wait, band_wait_next;
    logic               search_start;
    logic               verify, verify_next;
    logic               have_slow, have_slow_next, have_fast, have_fast_next;
    logic [4:0]         slow_code, slow_code_next, fast_code, fast_code_next;
    logic [11:0]        slow_size, slow_size_next, fast_size, fast_size_next;
    logic [11:0]        error_size;
    logic [4:0]         coarse_trial;
    logic [3:0]         tail_trial;

    function automatic logic [3:0] gear_state(input logic [2:0] g);
        if (g == 3'd0)
            return ACQ;
        if (g == 3'd7)
            return TRACK;
        return GEAR;
    endfunction

    assign run        = state == ACQ || state == GEAR || state == TRACK;
    assign freeze     = state == HOLD || mode == MODE_HOLD;
    assign band_start = (state == BAND || state == HOP) && !band_wait && mode != MODE_HOLD
                        && mode != MODE_MANUAL;
    assign error_size = band_error < 0 ? 12'(-band_error) : 12'(band_error);

    // A window is quiet when e is balanced and the Johnson phase moved by one clock at most. A gear
    // is left at the end of its second quiet window in a row once its dwell is over, because a loop
    // still ringing after a large step balances the one window in which its phase crosses zero. The
    // compares are made against the registers before the increments, to keep the adders off the
    // path to the next state.
    assign window_count_next = window_count + 10'd1;
    assign window_sum_next   = window_sum + (early ? -11'sd1 : 11'sd1);
    assign window_drift_next = window_drift + 6'(band_step);
    assign window_limit      = {2'b00, lock_threshold};
    assign window_end        = lock_window == 10'd0 || window_count >= lock_window - 10'd1;
    assign balanced          = 12'(window_sum_next) < window_limit && 12'(window_sum_next) > -window_limit;
    assign quiet             = balanced && window_drift_next <= 6'sd1 && window_drift_next >= -6'sd1;
    assign dwell_done        = count >= dwell_last;
    always_comb begin
        if (gear == 3'd0)
            dwell = acq_dwell < ACQ_DWELL_MIN ? ACQ_DWELL_MIN : acq_dwell;
        else
            dwell = gear_dwell < GEAR_DWELL_MIN ? GEAR_DWELL_MIN : gear_dwell;
    end

    // The end code is short of the target unless the count shows the DCO clearly past it there.
    assign short  = hop_up ? band_error <= 0 : band_error >= 0;
    assign hop_go = state == HOP && band_wait && band_done && short
                    && (hop_up ? coarse != 5'd31 : coarse != 5'd0) && restarts < RESTART_LIMIT;

    // After a refused hop the integrator may stay at the end code while the phase catches up, as
    // long as the gear timeout allows. A divider restart there would only make DIV late again.

    always_comb begin
        load      = 1'b0;
        load_code = 9'd256;
        if (state == BIAS) begin
            load      = 1'b1;
            load_code = preset ? fine_set : 9'd256;
        end else if (state == BAND) begin
            load = 1'b1;
        end else if (hop_go && mode != MODE_HOLD && mode != MODE_MANUAL) begin
            load = 1'b1;
        end else if (state == MANUAL) begin
            load      = 1'b1;
            load_code = fine_set;
        end
    end

    always_comb begin
        state_next     = state;
        resume_next    = resume;
        coarse_next    = coarse;
        tail_next      = tail;
        gear_next      = gear;
        count_next     = count;
        pinned_next    = pinned;
        hop_up_next    = hop_up;
        bias_en_next   = bias_en;
        div_rst_next   = div_rst;
        bit_index_next = bit_index;
        votes_next     = votes;
        tries_next     = tries;
        band_wait_next = band_wait;
        verify_next    = verify;
        have_slow_next = have_slow;
        have_fast_next = have_fast;
        slow_code_next = slow_code;
        fast_code_next = fast_code;
        slow_size_next = slow_size;
        fast_size_next = fast_size;
        restarts_next  = lock ? 3'd0 : restarts;
        gear_leave     = 1'b0;
        timeout        = 1'b0;
        search_start   = 1'b0;
        refused_next   = (state == ACQ || state == HOP) ? refused : 1'b0;
        coarse_trial   = coarse;
        tail_trial     = tail;

        if (mode == MODE_MANUAL && state != MANUAL) begin
            state_next   = MANUAL;
            bias_en_next = 1'b1;
            div_rst_next = 1'b0;
        end else if (mode != MODE_MANUAL && state == MANUAL) begin
            state_next = BIAS;
            count_next = '0;
        end else if (mode == MODE_HOLD && state != HOLD) begin
            state_next  = HOLD;
            resume_next = state;
        end else if (mode != MODE_HOLD && state == HOLD) begin
            // a count window that ran on through HOLD is thrown away
            state_next     = resume;
            band_wait_next = 1'b0;
        end else begin
            if (run) begin
                if (int_high) begin
                    pinned_next = (hop_up && pinned != '0) ? pinned + 5'(pinned != 5'd31) : 5'd1;
                    hop_up_next = 1'b1;
                end else if (int_low) begin
                    pinned_next = (!hop_up && pinned != '0) ? pinned + 5'(pinned != 5'd31) : 5'd1;
                    hop_up_next = 1'b0;
                end else begin
                    pinned_next = '0;
                end
            end

            case (state)
                IDLE: begin
                    state_next   = BIAS;
                    bias_en_next = 1'b1;
                    count_next   = '0;
                end

                // The filter registers its gains, so the start gear is set while waiting and its
                // gains are in place for the first cycle of the loop.
                BIAS: begin
                    coarse_next = preset ? coarse_set : 5'd16;
                    tail_next   = tail_set;
                    gear_next   = preset ? start_gear : 3'd0;
                    count_next  = count + 16'd1;
                    restarts_next = '0;
                    if (count_next >= bias_wait) begin
                        div_rst_next = 1'b0;
                        count_next   = '0;
                        pinned_next  = '0;
                        if (preset) begin
                            state_next = gear_state(start_gear);
                        end else begin
                            tail_next      = 4'b1000;
                            bit_index_next = 3'd3;
                            state_next     = TRIM;
                        end
                    end
                end

                // largest tail code that keeps the amplitude under the comparator threshold
                TRIM: begin
                    count_next = count + 16'd1;
                    if (count_next >= trim_wait) begin
                        count_next = '0;
                        if (ahi)
                            tail_trial[bit_index[1:0]] = 1'b0;
                        if (bit_index == 3'd0) begin
                            tail_next  = tail_trial;
                            votes_next = '0;
                            tries_next = '0;
                            state_next = SEQCHK;
                        end else begin
                            tail_next      = tail_trial | (4'd1 << (bit_index - 3'd1));
                            bit_index_next = bit_index - 3'd1;
                        end
                    end
                end

                SEQCHK: begin
                    count_next = count + 16'd1;
                    votes_next = votes + 5'(qlag);
                    if (count_next >= CHECK_CYCLES) begin
                        count_next = '0;
                        if (votes_next >= CHECK_AGREE) begin
                            search_start = 1'b1;
                        end else if (tries + 2'd1 >= CHECK_TRIES) begin
                            state_next = FAIL;
                        end else begin
                            tries_next   = tries + 2'd1;
                            bias_en_next = 1'b0;
                            state_next   = RESTART;
                        end
                    end
                end

                // Q led: stop the cores, start again and let the amplitude settle
                RESTART: begin
                    count_next = count + 16'd1;
                    if (count_next == RESTART_OFF)
                        bias_en_next = 1'b1;
                    if (count_next >= RESTART_OFF + trim_wait) begin
                        count_next = '0;
                        votes_next = '0;
                        state_next = SEQCHK;
                    end
                end

                // binary search on coarse, a count window per code, then the nearer of the two
                // codes either side of the target and one more window to confirm it is in reach
                // A count window that REF stopped in is thrown away, because the Johnson state
                // moved an unknown number of clocks while no REF edge sampled it.
                BAND: begin
                    if (ref_gap) begin
                        band_wait_next = 1'b0;
                    end else if (!band_wait) begin
                        band_wait_next = 1'b1;
                    end else if (band_done) begin
                        band_wait_next = 1'b0;
                        if (verify) begin
                            if (error_size <= band_limit) begin
                                // a search after a timeout starts again in acquisition
                                gear_next    = restarts != '0 ? 3'd0 : start_gear;
                                div_rst_next = 1'b1;
                                state_next   = SYNC;
                            end else begin
                                state_next = FAIL;
                            end
                        end else begin
                            if (band_error > 0) begin
                                have_fast_next = 1'b1;
                                fast_code_next = coarse;
                                fast_size_next = error_size;
                                coarse_trial[bit_index] = 1'b0;
                            end else begin
                                have_slow_next = 1'b1;
                                slow_code_next = coarse;
                                slow_size_next = error_size;
                            end
                            if (bit_index == 3'd0) begin
                                coarse_next = coarse_trial;
                                if (have_slow_next && have_fast_next && slow_code_next == coarse_trial
                                        && fast_code_next == coarse_trial + 5'd1
                                        && fast_size_next < slow_size_next)
                                    coarse_next = fast_code_next;
                                verify_next = 1'b1;
                            end else begin
                                coarse_next    = coarse_trial | (5'd1 << (bit_index - 3'd1));
                                bit_index_next = bit_index - 3'd1;
                            end
                        end
                    end
                end

                // acquisition and gears 1 to 6
                ACQ, GEAR: begin
                    count_next = (count == 16'hffff) ? count : count + 16'd1;
                    if (pinned_next == '0)
                        refused_next = 1'b0;
                    if (pinned_next >= PINNED_LIMIT && !(state == ACQ && refused)) begin
                        if (state == ACQ) begin
                            state_next = HOP;
                        end else if (restarts >= RESTART_LIMIT) begin
                            state_next = FAIL;
                        end else begin
                            restarts_next = restarts + 3'd1;
                            gear_next     = 3'd0;
                            div_rst_next  = 1'b1;
                            state_next    = SYNC;
                        end
                    end else if (dwell_done && window_end && quiet && quiet_last) begin
                        gear_leave = 1'b1;
                        count_next = '0;
                        gear_next  = gear + 3'd1;
                        state_next = gear_state(gear_next);
                    end else if (count_next >= track_timeout) begin
                        timeout = 1'b1;
                    end
                end

                // The filter holds the end code while a band count tells whether the DCO there is
                // still short of the target. Only then do we hop; otherwise acquisition overshot
                // and starts again in this band.
                HOP: begin
                    if (ref_gap) begin
                        band_wait_next = 1'b0;
                    end else if (!band_wait) begin
                        band_wait_next = 1'b1;
                    end else if (band_done) begin
                        band_wait_next = 1'b0;
                        if (!short) begin
                            refused_next = 1'b1;
                            state_next   = ACQ;
                        end else if (restarts >= RESTART_LIMIT || (hop_up ? coarse == 5'd31 : coarse == 5'd0)) begin
                            state_next = FAIL;
                        end else begin
                            restarts_next = restarts + 3'd1;
                            coarse_next   = hop_up ? coarse + 5'd1 : coarse - 5'd1;
                            div_rst_next  = 1'b1;
                            state_next    = SYNC;
                        end
                    end
                end

                // One REF cycle of divider reset lines DIV up with REF again, so acquisition starts
                // near zero phase and e follows the frequency error from the first cycle.
                SYNC: begin
                    div_rst_next = 1'b0;
                    count_next   = '0;
                    pinned_next  = '0;
                    state_next   = gear_state(gear);
                end

                // A loop that cycle-slips can balance its windows of e and step down every gear,
                // yet it never passes the lock detector's phase check. After the timeout we search
                // the bands again, or report failure when relock is off.
                TRACK: begin
                    count_next = lock ? 16'd0 : count + 16'd1;
                    if (pinned_next >= PINNED_LIMIT || (relock_en && lol && !lol_last)) begin
                        if (restarts >= RESTART_LIMIT) begin
                            state_next = FAIL;
                        end else begin
                            restarts_next = restarts + 3'd1;
                            gear_next     = pinned_next >= PINNED_LIMIT ? 3'd0 : start_gear;
                            div_rst_next  = 1'b1;
                            state_next    = SYNC;
                        end
                    end else if (count_next >= track_timeout) begin
                        timeout = 1'b1;
                    end
                end

                default: ;
            endcase

            // a gear that never settles, or tracking that never locks
            if (timeout) begin
                if (!relock_en || restarts >= RESTART_LIMIT) begin
                    state_next = FAIL;
                end else begin
                    restarts_next = restarts + 3'd1;
                    search_start  = 1'b1;
                end
            end

            // band search from the middle code
            if (search_start) begin
                coarse_next    = 5'b10000;
                bit_index_next = 3'd4;
                band_wait_next = 1'b0;
                verify_next    = 1'b0;
                have_slow_next = 1'b0;
                have_fast_next = 1'b0;
                state_next     = BAND;
            end
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= IDLE;
            resume    <= IDLE;
            coarse    <= 5'd16;
            tail      <= 4'd8;
            gear      <= 3'd0;
            count     <= '0;
            pinned    <= '0;
            hop_up    <= 1'b0;
            bias_en   <= 1'b0;
            div_rst   <= 1'b1;
            track     <= 1'b0;
            fail      <= 1'b0;
            lol_last  <= 1'b0;
            restarts  <= '0;
            refused   <= 1'b0;
            window_count <= '0;
            window_sum   <= '0;
            window_drift <= '0;
            quiet_last   <= 1'b0;
            dwell_last   <= ACQ_DWELL_MIN - 16'd1;
            bit_index <= '0;
            votes     <= '0;
            tries     <= '0;
            band_wait <= 1'b0;
            verify    <= 1'b0;
            have_slow <= 1'b0;
            have_fast <= 1'b0;
            slow_code <= '0;
            fast_code <= '0;
            slow_size <= '0;
            fast_size <= '0;
            cal_pause <= 1'b0;
        end else begin
            state     <= state_next;
            resume    <= resume_next;
            coarse    <= coarse_next;
            tail      <= tail_next;
            gear      <= gear_next;
            count     <= count_next;
            pinned    <= pinned_next;
            hop_up    <= hop_up_next;
            bias_en   <= bias_en_next;
            div_rst   <= div_rst_next;
            track     <= state_next == TRACK || (state_next == HOLD && resume_next == TRACK);
            fail      <= state_next == FAIL;
            lol_last  <= lol;
            restarts  <= restarts_next;
            refused   <= refused_next;
            // The dwell follows the gear a cycle late, which is safe because a gear lasts 32
            // cycles at least.
            dwell_last <= dwell - 16'd1;
            if (!run || freeze || window_end || gear_leave) begin
                window_count <= '0;
                window_sum   <= '0;
                window_drift <= '0;
            end else begin
                window_count <= window_count_next;
                window_sum   <= window_sum_next;
                window_drift <= window_drift_next;
            end
            if (!run || freeze || gear_leave)
                quiet_last <= 1'b0;
            else if (window_end)
                quiet_last <= quiet;
            bit_index <= bit_index_next;
            votes     <= votes_next;
            tries     <= tries_next;
            band_wait <= band_wait_next;
            verify    <= verify_next;
            have_slow <= have_slow_next;
            have_fast <= have_fast_next;
            slow_code <= slow_code_next;
            fast_code <= fast_code_next;
            slow_size <= slow_size_next;
            fast_size <= fast_size_next;

            // The phase drifted while HOLD held the codes, and the calibration's count means nothing
            // while the loop slews it back, so windows are not judged until two quiet ones in a row.
            if (state == HOLD && state_next == TRACK)
                cal_pause <= 1'b1;
            else if (state_next != TRACK && state_next != HOLD)
                cal_pause <= 1'b0;
            else if (state == TRACK && !freeze && window_end && quiet && quiet_last)
                cal_pause <= 1'b0;
        end
    end

endmodule
