// aitq_logic closed around a bang-bang phase model, one scenario a run chosen by +case=NAME
`timescale 1ns/1ps

module tb_logic;

    logic        clk = 1'b0, rst_n = 1'b0;
    logic        early = 1'b0, qlag = 1'b1, ahi_i = 1'b0, ahi_q = 1'b0;
    logic [7:0]  ph = 8'h00;
    logic        we = 1'b0;
    logic [7:0]  addr = 8'h00;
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

    // REF stops low while ref_on is clear
    bit ref_on = 1'b1;
    always #4 clk = ref_on ? ~clk : 1'b0;

    // DCO in fine LSB with 230 LSB a coarse step and 105 kHz an LSB, phase wrapping once a DIV period
    localparam real COARSE_STEP = 230.0;
    localparam real PERIOD      = 38096.0;
    localparam real CLOCKS_LSB  = 4.2e-4;

    real target = 0.0;
    real phase  = 0.0;
    real noise  = 0.0;
    int  noise_seed = 1;
    bit  decided = 1'b0;
    real clocks = 0.0;
    real clock_offset = 0.0;
    bit  model  = 1'b1;
    int  trim_point = 11;
    bit  sequence_ok = 1'b1;
    bit  restart_fixes = 1'b0;

    function automatic real frequency();
        return fine + COARSE_STEP * coarse;
    endfunction

    // Bang-bang detector with white noise at its input, in fine-LSB cycles (one is about 0.21 ps).
    // Its retiming flop hands each decision to the logic one REF cycle after it was taken.
    always @(posedge clk) begin
        #1;
        if (div_rst || !model) begin
            phase = 0.0;
        end else begin
            phase = phase + frequency() - target;
            if (phase >= PERIOD / 2)
                phase = phase - PERIOD;
            if (phase < -PERIOD / 2)
                phase = phase + PERIOD;
            early   = decided;
            decided = phase + noise * $dist_normal(noise_seed, 0, 1000) / 1000.0 > 0.0;
        end
    end

    // Johnson state of the 2 GHz divider, 16 clocks a REF cycle on target
    always @(negedge clk) begin
        int state;
        if (div_rst)
            clocks = clock_offset;
        else
            clocks = clocks + 16.0 + CLOCKS_LSB * (frequency() - target);
        state = $rtoi($floor(clocks)) % 16;
        for (int i = 0; i < 8; i++)
            ph[i] = state > i && state <= i + 8;
    end

    // Half a DIV period on, every Johnson bit is inverted, so ph0 runs as DIV. Without REF the DCO
    // runs free and DIV goes on at its nominal period.
    always @(posedge clk)
        if (!div_rst)
            #2 ph = ~ph;

    always #4
        if (!ref_on && !div_rst)
            ph = ~ph;

    // amplitude comparators and sequence detector
    always @(negedge clk) begin
        ahi_i = bias_en && tail >= trim_point;
        ahi_q = ahi_i;
        if (!bias_en && restart_fixes)
            sequence_ok = 1'b1;
        qlag = bias_en && sequence_ok;
    end

    int errors = 0;

    task automatic check(input string what, input bit ok);
        $display("%0t  %-40s %s  (state %0d gear %0d coarse %0d fine %0d lock %b lol %b fail %b)",
                 $time, what, ok ? "ok" : "FAILED", dut.state, gear, coarse, fine, lock, lol, fail);
        if (!ok)
            errors++;
    endtask

    task automatic write(input logic [7:0] a, input logic [15:0] d);
        @(negedge clk);
        we    = 1'b1;
        addr  = a;
        wdata = d;
        @(negedge clk);
        we = 1'b0;
    endtask

    task automatic read(input logic [7:0] a, output logic [15:0] d);
        @(negedge clk);
        addr = a;
        #1 d = rdata;
    endtask

    task automatic cycles(input int n);
        repeat (n) @(posedge clk);
        #2;
    endtask

    // preset start: codes, start gear, short dwells
    task automatic preset_start(input int c, input int f, input int g, input logic [15:0] ctrl_bits,
                              input int acq_dwell = 96, input int gear_dwell = 32);
        rst_n = 1'b0;
        #21 rst_n = 1'b1;
        cycles(2);
        write(8'h00, 16'h000c | ctrl_bits);
        write(8'h01, 16'(c));
        write(8'h02, 16'(f));
        write(8'h03, 16'd9);
        write(8'h04, 16'(g));
        write(8'h05, 16'(acq_dwell));
        write(8'h06, 16'(gear_dwell));
        write(8'h07, 16'd2);
    endtask

    // tracking gear preset with detector noise, for the calibration cases
    task automatic calibration_start;
        noise  = 1.6;
        target = 14 * COARSE_STEP + 300.4;
        preset_start(14, 300, 7, 16'h0000);
    endtask

    // cold start from reset values
    task automatic cold_start;
        rst_n = 1'b0;
        #21 rst_n = 1'b1;
        cycles(3);
        check("bias on after reset", bias_en && div_rst);
    endtask

    // wait at most n cycles for lock, lol or fail
    localparam int LOCK = 0, LOL = 1, FAIL = 2;

    function automatic bit flag(input int which);
        if (which == LOCK)
            return lock;
        if (which == LOL)
            return lol;
        return fail;
    endfunction

    task automatic wait_for(input int n, input int which, output int taken);
        taken = 0;
        while (!flag(which) && taken < n) begin
            @(posedge clk);
            taken++;
        end
        #2;
    endtask

    // REF stopped for gap_ns after a rising edge, then back 3 ns late with the Johnson state moved
    bit  lock_seen = 1'b0;
    always @(posedge lock)
        lock_seen = 1'b1;

    task automatic ref_gap(input real gap_ns, input bit was_locked);
        realtime last;
        bit held;
        @(posedge clk);
        last   = $realtime;
        ref_on = 1'b0;
        fork
            wait (lol && !lock);
            #200;
        join_any
        disable fork;
        $display("lock %b lol %b %0.1f ns after the last REF edge", lock, lol, $realtime - last);
        check("lock low and lol high within 12 DIV periods", lol && !lock && $realtime - last <= 96.0);
        held = 1'b1;
        repeat ($rtoi(gap_ns / 8.0) - 13) begin
            #8;
            held = held && lol && !lock && !fail;
        end
        check("held through the gap", held);
        lock_seen = 1'b0;
        phase  = phase + 3.0 / 8.0 * PERIOD;
        clocks = clocks + 5.3;
        ref_on = 1'b1;
    endtask

    string name;
    int taken;
    logic [15:0] value, beta_held;
    real mean;
    logic [4:0] coarse_held;
    logic [8:0] fine_held;
    logic [3:0] tail_held;
    logic [2:0] gear_held;
    bit changed;

    initial begin
        $timeformat(-9, 0, " ns", 10);
        if (!$value$plusargs("case=%s", name))
            name = "lock";

        begin
            // lock in tracking gear, then a frequency step the tracking gear cannot follow
            if (name == "lock") begin
                target = 14 * COARSE_STEP + 300.4;
                preset_start(14, 296, 0, 16'h0000);
                wait_for(2000, LOCK, taken);
                check("lock asserted", lock && track && gear == 3'd7 && !lol && !fail);
                $display("lock after %0d cycles", taken);
                cycles(2000);
                check("lock held for 2000 cycles", lock && !lol && !sat && !fail);
                read(8'h10, value);
                check("status reads tracking and lock", value[3:0] == 4'd8 && value[4] && value[8]);
                // 60 LSB slips two 2 GHz clocks in 80 cycles at most, the window ends within 32 more,
                // and the synchroniser and decode add 3
                target = target + 60.0;
                wait_for(115, LOL, taken);
                $display("loss of lock %0d cycles after the step", taken);
                check("loss of lock after a 60 LSB step", lol && !lock);
                cycles(500);
                check("no relock while relock is off", lol && !lock && gear == 3'd7);
            end

            // the same step with relock on goes back to the start gear and locks again
            else if (name == "relock") begin
                target = 14 * COARSE_STEP + 300.4;
                preset_start(14, 296, 0, 16'h0010);
                wait_for(2000, LOCK, taken);
                check("lock asserted", lock);
                target = target + 60.0;
                wait_for(115, LOL, taken);
                check("loss of lock", lol && !lock);
                cycles(2);
                check("back to the start gear", gear == 3'd0);
                wait_for(3000, LOCK, taken);
                check("locked again", lock && !lol && track);
            end

            // HOLD freezes every code while e keeps moving
            else if (name == "hold") begin
                target = 14 * COARSE_STEP + 300.4;
                preset_start(14, 280, 0, 16'h0000);
                cycles(40);
                write(8'h00, 16'h000d);
                cycles(1);
                coarse_held = coarse;
                fine_held   = fine;
                tail_held   = tail;
                gear_held   = gear;
                model       = 1'b0;
                changed     = 1'b0;
                for (int n = 0; n < 400; n++) begin
                    early = $urandom(noise_seed) & 1;
                    @(posedge clk);
                    #1;
                    if (coarse != coarse_held || fine != fine_held || tail != tail_held || gear != gear_held)
                        changed = 1'b1;
                end
                check("codes frozen for 400 cycles of HOLD", !changed);
                read(8'h10, value);
                check("status reads HOLD", value[3:0] == 4'd9);
                model = 1'b1;
                write(8'h00, 16'h000c);
                wait_for(2000, LOCK, taken);
                check("AUTO again resumes and locks", lock && !fail);

                // HOLD in tracking gear holds the calibration too
                cycles(1000);
                write(8'h00, 16'h000d);
                read(8'h14, value);
                model = 1'b0;
                for (int n = 0; n < 5000; n++) begin
                    early = $urandom(noise_seed) & 1;
                    @(posedge clk);
                end
                read(8'h14, beta_held);
                check("beta frozen for 5000 cycles of HOLD", beta_held == value);

                // Back in AUTO the calibration waits for two quiet windows, then steps again. The
                // first window to end may still fall in the pause, so we wait for two.
                model = 1'b1;
                write(8'h00, 16'h000c);
                cycles(4);
                check("calibration paused after HOLD", dut.cal_pause);
                changed = 1'b0;
                for (int n = 0; n < 2 * 4096 + 8 && !changed; n++) begin
                    @(posedge clk);
                    changed = dut.beta != beta_held;
                end
                #1 check("calibration steps again after the pull-in", changed && !dut.cal_pause && lock);
            end

            // MANUAL drives the codes from the registers with the loop open
            else if (name == "manual") begin
                target = 14 * COARSE_STEP + 300.4;
                preset_start(14, 296, 0, 16'h0000);
                cycles(20);
                write(8'h01, 16'd7);
                write(8'h02, 16'd123);
                write(8'h03, 16'd5);
                write(8'h00, 16'h0006);
                cycles(2);
                check("codes from registers", coarse == 5'd7 && fine == 9'd123 && tail == 4'd5);
                check("bias on, divider running", bias_en && !div_rst);
                write(8'h02, 16'd400);
                cycles(1);
                check("a new fine register value shows on the next REF edge", fine == 9'd400);
                cycles(200);
                check("loop stays open", fine == 9'd400 && coarse == 5'd7 && !lock);
            end

            // fine code pinned at the top in acquisition hops one band up and locks there
            else if (name == "hop") begin
                target = 14 * COARSE_STEP + 600.0;
                preset_start(14, 470, 0, 16'h0000, 256);
                wait_for(4000, LOCK, taken);
                check("locked one band up", lock && coarse == 5'd15 && !fail);
                cycles(1000);
                check("lock held near fine code 370", lock && !lol && fine > 9'd366 && fine < 9'd374);
            end

            // a hop past the last band reports failure and never locks
            else if (name == "hop_end") begin
                target = 31 * COARSE_STEP + 700.0;
                preset_start(31, 470, 0, 16'h0000);
                wait_for(2000, FAIL, taken);
                check("failure at the top band", fail && !lock && coarse == 5'd31);
                cycles(2000);
                check("no lock after failure", fail && !lock);
                target = -200.0;
                preset_start(0, 40, 0, 16'h0000);
                wait_for(2000, FAIL, taken);
                check("failure at the bottom band", fail && !lock && coarse == 5'd0 && fine == 9'd0);
            end

            // cold start through trim, sequence check and band search
            else if (name == "cold") begin
                target = 14 * COARSE_STEP + 300.4;
                cold_start();
                wait_for(2500, LOCK, taken);
                $display("cold start locked after %0d cycles (%0.2f us)", taken, taken * 0.008);
                check("trim picked tail code 10", tail == 4'd10);
                check("band 14 and lock", lock && coarse == 5'd14 && !fail);
                cycles(1000);
                check("lock held near fine code 300", lock && !lol && fine > 9'd296 && fine < 9'd305);
            end

            // Q leads at first and one restart of the cores puts it right
            else if (name == "cold_restart") begin
                target = 20 * COARSE_STEP + 150.0;
                sequence_ok = 1'b0;
                restart_fixes = 1'b1;
                cold_start();
                wait_for(2500, LOCK, taken);
                check("locked after a restart", lock && !fail && frequency() - target < 8.0
                                                && target - frequency() < 8.0);
            end

            // Q keeps leading: failure after three checks, never lock
            else if (name == "cold_wrong_sequence") begin
                target = 14 * COARSE_STEP + 300.4;
                sequence_ok = 1'b0;
                cold_start();
                wait_for(2500, FAIL, taken);
                check("failure reported", fail && !lock);
                cycles(1000);
                check("no lock after failure", fail && !lock);
            end

            // reference 20 % high: no band reaches it, so the search fails and lock never comes
            else if (name == "cold_unreachable") begin
                target = 31 * COARSE_STEP + 511.0 + 0.2 * 4.0e9 / 105.0e3;
                cold_start();
                wait_for(2500, FAIL, taken);
                check("failure reported", fail && !lock && coarse == 5'd31);
                cycles(1000);
                check("no lock after failure", fail && !lock);
            end

            // targets across one coarse step, four 2 GHz clock phases against REF each
            else if (name == "cold_sweep") begin
                for (int k = 0; k <= 24; k++) begin
                    for (int p = 0; p < 4; p++) begin
                        target = 14 * COARSE_STEP + 256.0 - 115.0 + 9.6 * k;
                        clock_offset = 0.25 * p;
                        cold_start();
                        wait_for(2500, LOCK, taken);
                        if (!lock || fail || frequency() - target > 8.0 || target - frequency() > 8.0)
                            check($sformatf("cold start at target %0.1f, phase %0d", target, p), 1'b0);
                        else if (p == 0)
                            $display("target %7.1f: coarse %0d fine %0d, lock after %0d cycles",
                                     target, coarse, fine, taken);
                    end
                end
                check("every sweep point locked", errors == 0);
            end

            // Calibration over 0.44 ms of tracking with a wide clamp. The count of 90 in 4096
            // cycles wants a loop gain of 0.088 a cycle, which is a beta of about 0.11 sigma here.
            // Windows of 4096 cycles leave beta wandering by about 15 % rms, and more while it still
            // settles from 0.25 LSB, so the bounds are a factor of 2 either way.
            else if (name == "calibration") begin
                calibration_start();
                write(8'h18, 16'd1024);
                write(8'h19, 16'd16384);
                wait_for(2000, LOCK, taken);
                check("lock", lock);
                mean = 0.0;
                for (int w = 0; w < 12; w++) begin
                    cycles(4096);
                    read(8'h14, value);
                    if (w >= 4)
                        mean = mean + value / 16384.0 / 8.0;
                end
                $display("beta %0.4f LSB, mean of 8 readings from %0.2f to %0.2f ms into tracking gear", mean,
                         0.008 * (taken + 5 * 4096) / 1000.0, 0.008 * (taken + 12 * 4096) / 1000.0);
                check("lock held through the calibration", lock && !lol && !fail);
                check("beta within a factor of 2 of 0.11 sigma", mean > 0.055 * noise && mean < 0.22 * noise);
            end

            // A lag one cycle short sees none of the dither and drives beta to its clamp. From 0.25 LSB
            // the steps of beta/16 need 15 windows to reach 0.6 LSB. The count reads about 10 with a
            // spread of 70 against the target of 90, so about one window in six steps beta down, and
            // we wait 30.
            else if (name == "calibration_lag_short") begin
                calibration_start();
                write(8'h0f, 16'd2);
                wait_for(2000, LOCK, taken);
                cycles(30 * 4096);
                read(8'h14, value);
                $display("lag 2: beta %0d (%0.4f LSB)", value, value / 16384.0);
                check("beta at the top of its range", value == 16'd9830 && lock && !fail);
                changed = 1'b0;
                for (int w = 0; w < 8; w++) begin
                    cycles(4096);
                    read(8'h14, beta_held);
                    if (beta_held < 16'd9830 - 16'd9830 / 16)
                        changed = 1'b1;
                end
                check("beta within one step of the top for 8 more windows", !changed && lock && !fail);
            end

            // every gear lasts at least 2 beta/alpha cycles and ends on a balanced window
            else if (name == "gear_dwell") begin
                int entered, gear_was, balance;
                int history [$];
                target = 14 * COARSE_STEP + 300.4;
                preset_start(14, 250, 0, 16'h0000, 8, 16);
                entered  = 0;
                gear_was = gear;
                changed  = 1'b0;
                for (int n = 0; n < 3000 && gear_was != 7; n++) begin
                    @(negedge clk);
                    history.push_back(early ? -1 : 1);
                    @(posedge clk);
                    #2;
                    if (gear != gear_was) begin
                        balance = 0;
                        for (int k = history.size() - 32; k < history.size(); k++)
                            balance = balance + history[k];
                        $display("gear %0d lasted %0d cycles, last window %0d", gear_was, n + 1 - entered, balance);
                        if (n + 1 - entered < (gear_was == 0 ? 32 : 64) || balance >= 16 || balance <= -16)
                            changed = 1'b1;
                        entered  = n + 1;
                        gear_was = gear;
                    end
                end
                check("dwells of 32 and 64 cycles at least, balanced windows", !changed && gear == 3'd7);
                wait_for(2000, LOCK, taken);
                check("lock", lock && !fail);
            end

            // Target 50 LSB above the top of band 14 and a preset far below it. The loop slips
            // cycles, and the Johnson phase keeps it in acquisition until the integrator pins at
            // the top. The hop check then finds the DCO short there, and the loop locks in band 15.
            else if (name == "pinned_late") begin
                target = 14 * COARSE_STEP + 561.0;
                preset_start(14, 100, 0, 16'h0000);
                changed = 1'b0;
                for (int n = 0; n < 8000 && !(lock && coarse == 5'd15); n++) begin
                    @(posedge clk);
                    if (lock && coarse != 5'd15 || gear != 3'd0 && coarse == 5'd14)
                        changed = 1'b1;
                end
                #2 check("never past acquisition or locked in band 14", !changed);
                check("locked in band 15 near fine 331", lock && coarse == 5'd15 && fine > 9'd323 && fine < 9'd339);
                cycles(2000);
                check("lock held", lock && !lol && !fail);
            end

            // Tracking gear preset far from the target slips and never locks. With relock off the
            // timeout reports failure, and with relock on the band search runs again.
            else if (name == "tracking_timeout") begin
                target = 14 * COARSE_STEP + 561.0;
                preset_start(14, 341, 7, 16'h0000);
                wait_for(2100, FAIL, taken);
                $display("failure %0d cycles into tracking gear", taken);
                check("failure after the 2048-cycle timeout", fail && !lock && taken >= 2046 && taken <= 2050);
                cycles(2000);
                check("no lock after failure", fail && !lock);
                preset_start(14, 341, 7, 16'h0010);
                changed = 1'b0;
                for (int n = 0; n < 8000 && !(lock && coarse == 5'd15); n++) begin
                    @(posedge clk);
                    if (lock && coarse != 5'd15)
                        changed = 1'b1;
                end
                #2 check("relock on: never locked outside band 15", !changed);
                check("locked in band 15 after a new band search", lock && coarse == 5'd15 && !fail);
            end

            // From gear 3 the integrator pins at the top, the loop returns to acquisition, where a
            // band count confirms the DCO is short at the top code, and it hops to band 15.
            else if (name == "pinned_gear") begin
                target = 14 * COARSE_STEP + 561.0;
                preset_start(14, 480, 3, 16'h0000);
                wait (dut.state == 4'd5 && coarse == 5'd14);
                check("back in acquisition from gear 3", gear == 3'd0);
                wait_for(6000, LOCK, taken);
                check("locked in band 15", lock && coarse == 5'd15 && !fail);
            end

            // Target 3 LSB above the top code in tracking gear: the integrator creeps up to the top
            // and stays, which returns the loop to acquisition, and from there it hops. At beta/256 a
            // cycle with beta at 0.25 LSB the integrator needs 1024 cycles an LSB, so we start one LSB
            // below the top to pin it well inside TRACK_TIMEOUT.
            else if (name == "saturated_tracking") begin
                target = 14 * COARSE_STEP + 514.0;
                preset_start(14, 511, 7, 16'h0000);
                wait (dut.state == 4'd5);
                check("acquisition after the integrator pinned in tracking", coarse == 5'd14 && !lock);
                wait_for(6000, LOCK, taken);
                check("locked in band 15 near fine 284", lock && coarse == 5'd15 && fine > 9'd276 && fine < 9'd292);
            end

            // Acquisition overshoot: the phase starts far behind, so the integrator pins at the top
            // though the DCO there is fast. The band count refuses the hop, and the loop starts
            // again in band 14.
            else if (name == "hop_overshoot") begin
                target = 14 * COARSE_STEP + 460.0;
                preset_start(14, 511, 0, 16'h0000);
                wait (!div_rst);
                @(negedge clk);
                phase = -6000.0;
                wait (dut.state == 4'd6);
                check("hop check after the integrator pinned", coarse == 5'd14);
                wait_for(6000, LOCK, taken);
                check("locked in band 14 near fine 460", lock && coarse == 5'd14 && fine > 9'd452 && fine < 9'd468);
            end

            // reset values, then every writable field read back
            else if (name == "registers") begin
                logic [7:0]  address  [0:20];
                logic [15:0] expected [0:20];
                logic [15:0] written  [0:20];
                address  = '{8'h00, 8'h01, 8'h02, 8'h03, 8'h04, 8'h05, 8'h06, 8'h07, 8'h08, 8'h09,
                             8'h0a, 8'h0b, 8'h0c, 8'h0d, 8'h0e, 8'h0f, 8'h18, 8'h19, 8'h1a, 8'h1b,
                             8'h1c};
                expected = '{16'h0008, 16'd16, 16'd256, 16'd8, 16'd0, 16'd192, 16'd64, 16'd125,
                             16'd32, 16'd16, 16'd90, 16'd4096, 16'd64, 16'd40, 16'd6, 16'd4,
                             16'd1638, 16'd9830, 16'd0, 16'd4, 16'd2048};
                written  = '{16'h001f, 16'h001f, 16'h01ff, 16'h000f, 16'h0007, 16'hffff, 16'hffff,
                             16'hffff, 16'h03ff, 16'h03ff, 16'hffff, 16'hffff, 16'h00ff, 16'hffff,
                             16'h0fff, 16'h000f, 16'hffff, 16'hffff, 16'h00ff, 16'h000f, 16'hffff};
                rst_n = 1'b0;
                #21 rst_n = 1'b1;
                cycles(2);
                changed = 1'b0;
                for (int a = 0; a < 21; a++) begin
                    read(address[a], value);
                    if (value !== expected[a]) begin
                        $display("address %02h resets to %04h, expected %04h", address[a], value, expected[a]);
                        changed = 1'b1;
                    end
                end
                check("reset values", !changed);
                write(8'h00, 16'h0001);
                changed = 1'b0;
                for (int a = 1; a < 21; a++) begin
                    write(address[a], 16'hffff);
                    read(address[a], value);
                    if (value !== written[a]) begin
                        $display("address %02h reads %04h after writing ffff, expected %04h", address[a], value,
                                 written[a]);
                        changed = 1'b1;
                    end
                end
                write(8'h00, 16'h001f);
                read(8'h00, value);
                check("fields read back", !changed && value == 16'h001f);
                write(8'h0a, 16'hff80);
                read(8'h0a, value);
                check("calibration target is signed", value == 16'hff80 && $signed(dut.cal_target) == -128);
            end

            // REF stops after lock: lock falls and lol rises within 12 DIV periods of the last REF
            // edge and stay so for 50 us. REF comes back 3 ns late with the Johnson state moved, and
            // without relock the tracking timeout reports failure.
            else if (name == "ref_stop" || name == "ref_stop_relock") begin
                target = 14 * COARSE_STEP + 300.4;
                preset_start(14, 296, 0, name == "ref_stop" ? 16'h0000 : 16'h0010);
                wait_for(2000, LOCK, taken);
                check("lock asserted", lock && !lol);
                cycles(500);
                ref_gap(50000.0, 1'b1);
                if (name == "ref_stop") begin
                    wait_for(2100, FAIL, taken);
                    $display("failure %0d cycles after REF came back", taken);
                    check("failure after the tracking timeout, lock never again", fail && !lock && lol
                          && !lock_seen && taken >= 2040);
                end else begin
                    cycles(8);
                    check("back to the start gear", gear == 3'd0 || dut.state == 4'd12);
                    wait_for(3000, LOCK, taken);
                    $display("relock %0d cycles after REF came back", taken);
                    check("locked again, lol cleared", lock && !lol && !fail && coarse == 5'd14
                          && fine > 9'd294 && fine < 9'd307);
                end
            end

            // REF stops for 8 us in the band search. The window it stopped in is counted again, and the
            // search goes on to lock in band 14.
            else if (name == "ref_stop_search") begin
                target = 14 * COARSE_STEP + 300.4;
                cold_start();
                wait (dut.state == 4'd4);
                cycles(20);
                ref_gap(8000.0, 1'b0);
                wait_for(2500, LOCK, taken);
                $display("lock %0d cycles after REF came back", taken);
                check("band 14 and lock", lock && !lol && !fail && coarse == 5'd14
                      && fine > 9'd294 && fine < 9'd307);
            end

            // new fine code one REF cycle after the edge that samples e
            else if (name == "latency") begin
                target = 14 * COARSE_STEP + 300.4;
                preset_start(14, 296, 0, 16'h0000);
                cycles(10);
                model = 1'b0;
                early = 1'b1;
                cycles(4);
                @(negedge clk);
                fine_held = fine;
                early = 1'b0;
                @(posedge clk);
                #1 check("code still from the old e 1 ns after that edge", fine <= fine_held + 9'd2);
                #10 check("fine code moved 11 ns after the sampling edge", fine > fine_held + 9'd32);
            end

            else begin
                $display("FAIL: unknown case %s", name);
                errors++;
            end
        end

        if (errors == 0)
            $display("PASS");
        else
            $display("FAIL: %0d errors", errors);
        $finish;
    end

endmodule
